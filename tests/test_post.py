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


def test_core_centre_frequency_and_q(tmp_path, capsys):
    write(tmp_path, "ac.dat", ["frequency", "gain"], response(1.9, f0=19.5e3, q=2.0))
    post.core(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f0_khz"]) == pytest.approx(19.5, rel=0.01)
    assert float(lines["q"]) == pytest.approx(2.0, rel=0.02)
    assert float(lines["gain_peak"]) == pytest.approx(1.9, rel=0.01)


def test_core_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.core(tmp_path)
