import math

import numpy as np
import pytest

from llano import measure, post


def write(folder, name, header, rows):
    with open(folder / name, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def response(peak, f0=20e3, q=2.0):
    freq = np.logspace(2, 6, 300)
    x = freq / f0
    return np.column_stack([freq, np.abs(peak * (1j * x / q) / (1 - x**2 + 1j * x / q))])


def loop_file(folder, name, currents):
    write(folder, name, ["index"] + [f"i{k}" for k in range(len(currents))], [[0.0] + list(currents)])


@pytest.mark.parametrize("gains", [(4.0e6, 4.4e6, 4.2e6), (4.4e6, 4.0e6, 4.2e6), (4.2e6, 4.2e6, 4.0e6)])
def test_background_spread_in_any_order(tmp_path, gains, capsys):
    for level, gain in zip((20, 100, 160), gains):
        write(tmp_path, f"bg_{level}.dat", ["frequency", "zt"], response(gain))
        loop_file(tmp_path, f"loop_{level}.dat", [1.7e-7, 2.0e-7])
    post.background(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 20 * math.log10(max(gains) / min(gains))
    assert float(lines["gain_spread_db"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("currents", [(3e-7, 1.2e-7, 2e-7), (1.2e-7, 3e-7, 2e-7)])
def test_min_current_takes_the_smallest(tmp_path, currents):
    loop_file(tmp_path, "loop.dat", currents)
    assert post.min_current(tmp_path) == pytest.approx(1.2e-7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.ac(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency zt\n1e3 2e3 3e3\n")
    with pytest.raises(measure.MeasureError):
        post.ac(tmp_path)


def test_channel_needs_a_release(tmp_path):
    time = np.linspace(0, 820e-6, 2000)
    rows = np.column_stack([time, np.full_like(time, 0.9), np.full_like(time, 1.8), np.full_like(time, 1.8)])
    write(tmp_path, "channel.dat", ["time", "out", "clamp", "vdd"], rows)
    with pytest.raises(measure.MeasureError):
        post.channel(tmp_path)


def test_channel_transimpedance_and_level(tmp_path, capsys):
    time = np.linspace(0, 820e-6, 40000)
    clamp = np.where(time < 530e-6, 1.8, 0.0)
    out = 0.9 + 0.02 + np.where(time > 530e-6, 5e6 * 10e-9 * np.sin(2 * math.pi * 20e3 * time), 0.0)
    rows = np.column_stack([time, out, clamp, np.full_like(time, 1.8)])
    write(tmp_path, "channel.dat", ["time", "out", "clamp", "vdd"], rows)
    post.channel(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["zt_mohm"]) == pytest.approx(5.0, rel=0.01)
    assert float(lines["mid_error_mv"]) == pytest.approx(20.0, abs=0.5)
    assert float(lines["release_us"]) == pytest.approx(530.0, abs=0.1)


def startup_rows(dip=0.03, dip_time=30e-6, ok_rise=40e-6, ok_gap=None, nut=0.04, y1_ratio=1.03, y2_ratio=1.5,
                 imbalance=0.02, bias=40e-9, c2=61.8e-12):
    time = np.linspace(0, 650e-6, 13001)
    vdd = np.minimum(time / 10e-6, 1.0) * 1.8
    en = np.where(time >= 20e-6, 1.8, 0.0)
    clamp = np.where(time < 535e-6, vdd, 0.0)
    out = vdd / 2 - dip * np.exp(-(((time - dip_time) / 2e-6) ** 2))
    ok = np.where(time >= ok_rise, 1.8, 0.0)
    if ok_gap is not None:
        ok = np.where((time >= ok_gap[0]) & (time < ok_gap[1]), 0.0, ok)
    iq = np.full_like(time, 0.79)
    c1 = iq + nut * math.log(y1_ratio)
    vlo = np.full_like(time, 0.37)
    n2 = vlo - nut * math.log(y2_ratio)
    y2 = 4 * bias * y2_ratio
    c2_node = 0.79 + imbalance * y2 / c2 * (time - 535e-6)
    cal = 0.41 + np.where(time > 600e-6, nut * math.log(1.05), 0.0)
    return np.column_stack([time, vdd, out, en, clamp, ok, c1, iq, c2_node, n2, vlo, cal])


def write_startup(folder, rows_40, rows_20):
    write(folder, "startup_40.dat", post.STARTUP_COLUMNS, rows_40)
    write(folder, "startup_20.dat", post.STARTUP_COLUMNS, rows_20)


def test_startup_known_answer(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(dip=0.01))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["enable_error_mv"]) == pytest.approx(30.0, abs=0.1)
    assert float(lines["ok_low_us_20na"]) == 0.0
    assert float(lines["nut_mv"]) == pytest.approx(40.0, rel=1e-3)
    assert float(lines["y1_error_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(lines["y2_na"]) == pytest.approx(240.0, rel=1e-3)
    assert float(lines["balance_pct"]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("dips", [(0.03, 0.045), (0.045, 0.03)])
def test_startup_takes_the_worse_enable_error(tmp_path, capsys, dips):
    write_startup(tmp_path, startup_rows(dip=dips[0]), startup_rows(dip=dips[1]))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["enable_error_mv"]) == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("y1_ratio", [1.04, 1 / 1.04])
def test_startup_error_is_positive_either_side(tmp_path, capsys, y1_ratio):
    write_startup(tmp_path, startup_rows(y1_ratio=y1_ratio, imbalance=-0.02), startup_rows())
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["y1_error_pct"]) == pytest.approx(100 * abs(y1_ratio - 1), rel=1e-3)
    assert float(lines["balance_pct"]) == pytest.approx(2.0, rel=1e-3)


def test_bias_ok_drop_is_timed(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(ok_gap=(300e-6, 312e-6)))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ok_low_us_20na"]) == pytest.approx(12.0, abs=0.1)


def test_bias_ok_that_never_rises_counts_from_enable(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(ok_rise=1.0))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ok_low_us_20na"]) == pytest.approx(630.0, abs=0.1)


def test_startup_missing_run_fails(tmp_path):
    write(tmp_path, "startup_40.dat", post.STARTUP_COLUMNS, startup_rows())
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_garbled_run_fails(tmp_path):
    write_startup(tmp_path, startup_rows(), startup_rows())
    (tmp_path / "startup_20.dat").write_text("time v(vdd)\n0 1.8\n1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_without_release_fails(tmp_path):
    rows = startup_rows()
    rows[:, 4] = rows[:, 1]
    write_startup(tmp_path, rows, startup_rows())
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)
