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


SLOPE = 0.036
NETS = ["xa.sum", "xa.xcore.vlo", "xa.xcore.n1", "xa.xcore.n2", "xa.xcore.c1", "xa.xcore.c2", "xa.iq", "cal0", "cal1"]


def loop_file(folder, name, rows):
    """Node voltages whose loop devices carry the given currents; each row names the current of
    the unit devices on the gates sum, c1, c2 and iq, with every source at zero."""
    table = []
    for index, (on_sum, on_c1, on_c2, on_iq) in enumerate(rows):
        gate = [0.5 + SLOPE * math.log(current / 160e-9) for current in (on_sum, on_c1, on_c2, on_iq)]
        table.append([index, gate[0], 0.0, 0.0, 0.0, gate[1], gate[2], gate[3], 0.5, 0.5 - SLOPE * math.log(4)])
    write(folder, name, ["index"] + [f"v({net})" for net in NETS], table)


def converged_log(folder, text="Note: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(text)


def test_operating_point_that_converged_passes(tmp_path):
    converged_log(tmp_path)
    post.converged(tmp_path)


@pytest.mark.parametrize("text", [None, "Warning: source stepping failed\nNote: Transient op started\n"])
def test_operating_point_fallback_or_missing_log_fails(tmp_path, text):
    if text is not None:
        converged_log(tmp_path, text)
    with pytest.raises(measure.MeasureError):
        post.converged(tmp_path)


@pytest.mark.parametrize("gains", [(4.0e6, 4.4e6, 4.2e6), (4.4e6, 4.0e6, 4.2e6), (4.2e6, 4.2e6, 4.0e6)])
def test_background_spread_in_any_order(tmp_path, gains, capsys):
    converged_log(tmp_path)
    for level, gain in zip((20, 100, 160), gains):
        write(tmp_path, f"bg_{level}.dat", ["frequency", "zt"], response(gain))
        loop_file(tmp_path, f"loop_{level}.dat", [(3e-7, 1.7e-7, 2e-7, 1.6e-7)])
    post.background(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 20 * math.log10(max(gains) / min(gains))
    assert float(lines["gain_spread_db"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("currents", [(3e-7, 1.2e-7, 2e-7, 1.7e-7), (1.2e-7, 3e-7, 2e-7, 1.7e-7)])
def test_min_current_takes_the_smallest(tmp_path, currents):
    loop_file(tmp_path, "loop.dat", [currents])
    assert post.min_current(tmp_path) == pytest.approx(1.2e-7, rel=1e-6)


def test_loop_currents_from_gate_voltages(tmp_path):
    loop_file(tmp_path, "loop.dat", [(3e-7, 1.2e-7, 2e-7, 1.7e-7)])
    currents = post.loop_currents(tmp_path)
    assert currents["ch1"][0] == pytest.approx(3e-7, rel=1e-6)
    assert currents["ch2"][0] == pytest.approx(1.2e-7, rel=1e-6)
    assert currents["x1"][0] == pytest.approx(2e-7, rel=1e-6)
    assert currents["q"][0] == pytest.approx(2.1 * 1.7e-7, rel=1e-6)
    assert post.y1_error_pct(tmp_path) == pytest.approx(100 * (1 - 1.2 / (1.7 * 1.05)), rel=1e-6)


@pytest.mark.parametrize("drains", [(0.30, 0.12), (0.12, 0.30)])
def test_cascode_headroom_takes_the_smaller(tmp_path, drains):
    nets = ["xa.xcore.k1", "xa.xcore.h1", "xa.xcore.k2", "xa.xcore.h2"]
    write(tmp_path, "loop.dat", ["index"] + [f"v({net})" for net in nets],
          [[0, 1.0, 1.0 - drains[0], 1.1, 1.1 - drains[1]]])
    assert post.cascode_headroom(tmp_path) == pytest.approx(0.12)


def test_loop_currents_need_every_net(tmp_path):
    write(tmp_path, "loop.dat", ["index", "v(xa.sum)", "v(cal0)", "v(cal1)"], [[0, 0.5, 0.5, 0.45]])
    with pytest.raises(measure.MeasureError):
        post.loop_currents(tmp_path)


def test_loop_currents_refuse_swapped_calibration(tmp_path):
    loop_file(tmp_path, "loop.dat", [(3e-7, 1.2e-7, 2e-7, 1.7e-7)])
    text = (tmp_path / "loop.dat").read_text().splitlines()
    header = text[0].split()
    header[-2], header[-1] = header[-1], header[-2]
    (tmp_path / "loop.dat").write_text(" ".join(header) + "\n" + "\n".join(text[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.loop_currents(tmp_path)


def tone_file(folder, name, quiescent, dip):
    """A fullscale run sampled every 5 us: quiescent until the tone at 300 us, a deeper dip
    during the tone's first 200 us that must be left out, then dip."""
    early = tuple(0.5 * value for value in dip)
    loop_file(folder, name, [quiescent] * 60 + [early] * 40 + [quiescent, dip] * 3)
    text = (folder / name).read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    (folder / name).write_text("\n".join([text[0]] + [" ".join([f"{5e-6 * k:.6e}"] + row[1:])
                                                          for k, row in enumerate(rows)]) + "\n")


@pytest.mark.parametrize("low", [(1.6e-7, 0.4e-7), (0.4e-7, 1.6e-7)])
def test_class_a_takes_the_deepest_dip(tmp_path, capsys, low):
    quiescent = (3e-7, 1.6e-7, 1.6e-7, 1.6e-7)
    for setting in ("q2", "q4"):
        tone_file(tmp_path, f"loop_{setting}.dat", quiescent, (3e-7, low[0], low[1], 1.6e-7))
    post.fullscale(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["class_a_q2_pct"]) == pytest.approx(25.0, rel=1e-3)
    assert float(lines["class_a_q4_pct"]) == pytest.approx(25.0, rel=1e-3)


def test_class_a_needs_the_quiet_time(tmp_path):
    for setting in ("q2", "q4"):
        loop_file(tmp_path, f"loop_{setting}.dat", [(3e-7, 1.6e-7, 1.6e-7, 1.6e-7)] * 3)
    with pytest.raises(measure.MeasureError, match="too few"):
        post.fullscale(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.ac(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency zt\n1e3 2e3 3e3\n")
    with pytest.raises(measure.MeasureError):
        post.ac(tmp_path)


CHANNEL_HEADER = ["time", "out", "clamp", "vdd", "clk", "bias_ok"]


def clock(time, period=1e-6, delay=0.5e-6, edge=5e-9):
    phase = np.mod(time - delay, period)
    ramp = np.clip(phase / edge, 0, 1) * np.clip((period / 2 + edge - phase) / edge, 0, 1)
    return np.where(time < delay, 0.0, 1.8 * ramp)


def channel_rows(time, out, clamp, bias_ok):
    return np.column_stack([time, out, clamp, np.full_like(time, 1.8), clock(time), bias_ok])


def released_channel(folder, time, out):
    """A channel run with bias_ok rising at 16.3 us and the clamp released at 530 us."""
    clamp = np.where(time < 530e-6, 1.8, 0.0)
    bias_ok = np.where(time < 16.3e-6, 0.0, 1.8)
    write(folder, "channel.dat", CHANNEL_HEADER, channel_rows(time, out, clamp, bias_ok))


def test_channel_needs_a_release(tmp_path):
    time = np.linspace(0, 820e-6, 2000)
    rows = channel_rows(time, np.full_like(time, 0.9), np.full_like(time, 1.8), np.full_like(time, 1.8))
    write(tmp_path, "channel.dat", CHANNEL_HEADER, rows)
    with pytest.raises(measure.MeasureError):
        post.channel(tmp_path)


def test_channel_transimpedance_and_level(tmp_path, capsys):
    time = np.linspace(0, 634e-6, 40000)
    out = 0.9 + 0.02 + np.where(time > 530e-6, 5e6 * 10e-9 * np.sin(2 * math.pi * 20e3 * time), 0.0)
    released_channel(tmp_path, time, out)
    post.channel(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["zt_mohm"]) == pytest.approx(5.0, rel=0.01)
    assert float(lines["zt_release_mohm"]) == pytest.approx(5.0, rel=0.01)
    assert float(lines["mid_error_mv"]) == pytest.approx(20.0, abs=0.5)
    assert float(lines["release_us"]) == pytest.approx(530.0, abs=0.1)
    assert lines["release_clocks"] == "514"


def test_channel_takes_the_two_periods_after_release(tmp_path, capsys):
    time = np.linspace(0, 750e-6, 40000)
    # 4 MOhm in the first period, 6 MOhm in the second, then 3 MOhm 40 mV higher
    zt = np.select([time <= 530e-6, time < 580e-6, time < 630e-6], [0.0, 4e6, 6e6], 3e6)
    out = 0.9 + 0.02 + np.where(time >= 630e-6, 0.04, 0.0) + zt * 10e-9 * np.sin(2 * math.pi * 20e3 * time)
    released_channel(tmp_path, time, out)
    post.channel(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["zt_mohm"]) == pytest.approx(5.0, rel=0.01)
    assert float(lines["zt_release_mohm"]) == pytest.approx(5.0, rel=0.01)
    assert float(lines["mid_error_mv"]) == pytest.approx(20.0, abs=0.5)


def test_channel_needs_two_periods_after_release(tmp_path):
    time = np.linspace(0, 625e-6, 40000)
    out = 0.9 + np.where(time > 530e-6, 5e6 * 10e-9 * np.sin(2 * math.pi * 20e3 * time), 0.0)
    released_channel(tmp_path, time, out)
    with pytest.raises(measure.MeasureError):
        post.channel(tmp_path)


def test_core_centre_frequency_and_q(tmp_path, capsys):
    converged_log(tmp_path)
    write(tmp_path, "ac.dat", ["frequency", "gain"], response(1.9, f0=19.5e3, q=2.0))
    post.core(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f0_khz"]) == pytest.approx(19.5, rel=0.01)
    assert float(lines["q"]) == pytest.approx(2.0, rel=0.02)
    assert float(lines["gain_peak"]) == pytest.approx(1.9, rel=0.01)


def test_core_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.core(tmp_path)


def test_noise_contributions_by_block(tmp_path):
    lines = [
        "onoise_total = 5.0e-04",
        "onoise_total.m.xa.xcore.x12.msky130_fd_pr__nfet_01v8 = 3.0e-04",
        "onoise_total.m.xa.xcore.x12.msky130_fd_pr__nfet_01v8.1overf = 2.0e-04",
        "onoise_total.m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8 = 4.0e-04",
        "onoise_total_r.xa.xtia.xnet.xrf1.rbody = 1.0e-04",
        "onoise_total_r.xa.xtia.xnet.xrf1.rbody_thermal = 1.0e-04",
        "onoise_total.m.xa.xrgc.xcopy.msky130_fd_pr__pfet_01v8 = 2.0e-04",
        "onoise_total_d.xpd.dsky130_fd_pr__photodiode = 9.0e-04",
    ]
    (tmp_path / "contributions.txt").write_text("\n".join(lines) + "\n")
    blocks = post.contributions(tmp_path)
    assert blocks["core"] == pytest.approx(5.0e-4)
    assert blocks["output"] == pytest.approx(1.0e-4)
    assert blocks["input"] == pytest.approx(2.0e-4)
    assert blocks["bank"] == 0.0


def test_noise_contributions_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.contributions(tmp_path)
    (tmp_path / "contributions.txt").write_text("onoise_total = 5.0e-04\n")
    with pytest.raises(measure.MeasureError):
        post.contributions(tmp_path)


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
    # xm_q is 2.1 loop units wide at twice I_q
    density = 2 / 2.1
    iq = np.full_like(time, 0.79)
    c1 = iq + nut * math.log(y1_ratio / density)
    vlo = np.full_like(time, 0.37)
    n2 = vlo - nut * math.log(y2_ratio / density)
    # I_q is 16 bank units of 4 I_B/17
    y2 = 64 / 17 * bias * y2_ratio
    c2_node = 0.79 + imbalance * y2 / c2 * (time - 535e-6)
    cal = 0.41 + np.where(time > 600e-6, nut * math.log(1.05), 0.0)
    return np.column_stack([time, vdd, out, en, clamp, ok, c1, iq, c2_node, n2, vlo, cal])


def write_startup(folder, rows_40, rows_20):
    write(folder, "startup_40.dat", post.STARTUP_COLUMNS, rows_40)
    write(folder, "startup_20.dat", post.STARTUP_COLUMNS, rows_20)


def test_startup_known_answer(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(dip=0.01, y1_ratio=1.01, imbalance=0.01, bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["enable_error_mv"]) == pytest.approx(30.0, abs=0.1)
    assert float(lines["ok_low_us_20na"]) == 0.0
    assert float(lines["nut_40na_mv"]) == pytest.approx(40.0, rel=1e-3)
    assert float(lines["nut_20na_mv"]) == pytest.approx(40.0, rel=1e-3)
    assert float(lines["y2_40na_na"]) == pytest.approx(64 / 17 * 40 * 1.5, rel=1e-3)
    assert float(lines["y2_20na_na"]) == pytest.approx(64 / 17 * 20 * 1.5, rel=1e-3)
    assert float(lines["y1_error_40na_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(lines["y1_error_20na_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(lines["balance_40na_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines["balance_20na_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(lines["y1_error_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(lines["balance_pct"]) == pytest.approx(2.0, rel=1e-3)


# y1 worse at one current and the balance at the other, in both orders
@pytest.mark.parametrize("ratios, imbalances", [((1.03, 1.045), (0.035, 0.02)), ((1.045, 1.03), (0.02, 0.035))])
def test_startup_takes_the_worse_current(tmp_path, capsys, ratios, imbalances):
    write_startup(tmp_path, startup_rows(y1_ratio=ratios[0], imbalance=imbalances[0]),
                  startup_rows(y1_ratio=ratios[1], imbalance=imbalances[1], bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["y1_error_pct"]) == pytest.approx(4.5, rel=1e-3)
    assert float(lines["balance_pct"]) == pytest.approx(3.5, rel=1e-3)


@pytest.mark.parametrize("dips", [(0.03, 0.045), (0.045, 0.03)])
def test_startup_takes_the_worse_enable_error(tmp_path, capsys, dips):
    write_startup(tmp_path, startup_rows(dip=dips[0]), startup_rows(dip=dips[1], bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["enable_error_mv"]) == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("y1_ratio", [1.04, 1 / 1.04])
def test_startup_error_is_positive_either_side(tmp_path, capsys, y1_ratio):
    write_startup(tmp_path, startup_rows(y1_ratio=y1_ratio, imbalance=-0.02), startup_rows(bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["y1_error_pct"]) == pytest.approx(100 * abs(y1_ratio - 1), rel=1e-3)
    assert float(lines["balance_pct"]) == pytest.approx(2.0, rel=1e-3)


def test_bias_ok_drop_is_timed(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(ok_gap=(300e-6, 312e-6), bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ok_low_us_20na"]) == pytest.approx(12.0, abs=0.1)


def test_bias_ok_that_never_rises_counts_from_enable(tmp_path, capsys):
    write_startup(tmp_path, startup_rows(), startup_rows(ok_rise=1.0, bias=20e-9))
    post.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ok_low_us_20na"]) == pytest.approx(630.0, abs=0.1)


def test_startup_missing_run_fails(tmp_path):
    write(tmp_path, "startup_40.dat", post.STARTUP_COLUMNS, startup_rows())
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_garbled_run_fails(tmp_path):
    write_startup(tmp_path, startup_rows(), startup_rows(bias=20e-9))
    (tmp_path / "startup_20.dat").write_text("time v(vdd)\n0 1.8\n1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_20na_run_cut_before_the_calibration_fails(tmp_path):
    rows = startup_rows(bias=20e-9)
    write_startup(tmp_path, startup_rows(), rows[rows[:, 0] < 590e-6])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_20na_run_without_calibration_step_fails(tmp_path):
    rows = startup_rows(bias=20e-9)
    rows[:, 11] = 0.41
    write_startup(tmp_path, startup_rows(), rows)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_without_release_fails(tmp_path):
    rows = startup_rows()
    rows[:, 4] = rows[:, 1]
    write_startup(tmp_path, rows, startup_rows(bias=20e-9))
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def edge_times(start, stop):
    # samples on both sides of every clock edge, as the simulator's steps are
    edges = np.arange(0.5e-6, stop, 0.5e-6)
    return np.unique(np.concatenate([np.linspace(start, stop, 8001), edges - 1e-9, edges + 2.5e-9, edges + 6e-9]))


@pytest.mark.parametrize("ok_at", [12.3e-6, 12.55e-6, 13.2e-6])
def test_release_clocks_known_answer(ok_at):
    time = edge_times(0, 560e-6)
    bias_ok = np.where(time < ok_at, 0.0, 1.8)
    first = math.ceil((ok_at - 0.5e-6) / 1e-6) * 1e-6 + 0.5e-6
    release = first + 513e-6 + 20e-9
    half = np.full_like(time, 0.9)
    assert post.release_clocks(time, clock(time), bias_ok, release, half) == 514


def test_release_clocks_from_the_last_rise(tmp_path):
    time = edge_times(0, 560e-6)
    bias_ok = np.where((time < 10.2e-6) | ((time > 11.7e-6) & (time < 12.3e-6)), 0.0, 1.8)
    half = np.full_like(time, 0.9)
    assert post.release_clocks(time, clock(time), bias_ok, 525.52e-6, half) == 514


def test_release_clocks_needs_bias_ok(tmp_path):
    time = edge_times(0, 560e-6)
    half = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        post.release_clocks(time, clock(time), np.zeros_like(time), 525.52e-6, half)


def test_release_clocks_needs_a_clock(tmp_path):
    time = edge_times(0, 560e-6)
    half = np.full_like(time, 0.9)
    bias_ok = np.where(time < 12.3e-6, 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        post.release_clocks(time, np.full_like(time, 1.8), bias_ok, 525.52e-6, half)
    garbled = clock(time)
    garbled[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        post.release_clocks(time, garbled, bias_ok, 525.52e-6, half)


def test_channel_without_clock_columns_fails(tmp_path):
    time = np.linspace(0, 820e-6, 2000)
    clamp = np.where(time < 530e-6, 1.8, 0.0)
    rows = np.column_stack([time, np.full_like(time, 0.9), clamp, np.full_like(time, 1.8)])
    write(tmp_path, "channel.dat", ["time", "out", "clamp", "vdd"], rows)
    with pytest.raises(measure.MeasureError):
        post.channel(tmp_path)


def overload_file(folder, index, shift=0.0, y1_ratio=1.0, dip=0.0, stop=1.2e-3):
    """An overload run: the case's photocurrent, the output 0.3 V away during the event and back
    to shift from its level 100 us later, y1 at y1_ratio of I_q, vlo dipping by dip at the event."""
    _, before, during, after = post.OVERLOAD[index]
    time = np.arange(0, stop, 1e-6)
    event, end = 20e-6, 46e-6
    photo = np.where(time < event, before, np.where(time < end - 1e-6, during, after))
    settled = time[np.nonzero(photo != after)[0][-1] + 1]
    out = np.where(time < event, 0.9, np.where(time < settled + 100e-6, 1.2, 0.9 + shift))
    vlo = np.where((time >= event) & (time < end), 0.35 - dip, 0.35)
    gate = {net: 0.5 + SLOPE * math.log(ratio) for net, ratio in (("c1", 1.05 * y1_ratio), ("iq", 1.0))}
    rows = [[t, i, o, 0.8, v, 0.0, 0.0, v + gate["c1"], 0.8, v + gate["iq"], 0.5, 0.5 - SLOPE * math.log(4)]
            for t, i, o, v in zip(time, photo, out, vlo)]
    header = ["time", "i(vph)", "v(out)", "v(xa.sum)", "v(xa.xcore.vlo)", "v(xa.xcore.n1)", "v(xa.xcore.n2)",
              "v(xa.xcore.c1)", "v(xa.xcore.c2)", "v(xa.iq)", "v(cal0)", "v(cal1)"]
    write(folder, f"overload_{index}.dat", header, rows)


def overload_figures(folder, capsys):
    post.overload(folder)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_overload_known_answer(tmp_path, capsys):
    for index in post.OVERLOAD:
        overload_file(tmp_path, index, shift=-0.005, y1_ratio=1.03, dip=0.04)
    figures = overload_figures(tmp_path, capsys)
    assert figures["out_recovery_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["y1_recovery_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vlo_step_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(100.0, abs=1.5)


@pytest.mark.parametrize("worst", [1, 4])
def test_overload_takes_the_worst_case(tmp_path, capsys, worst):
    for index in post.OVERLOAD:
        overload_file(tmp_path, index, shift=0.012 if index == worst else 0.002,
                      y1_ratio=0.96 if index == worst else 1.01, dip=0.07 if index == worst else 0.02)
    figures = overload_figures(tmp_path, capsys)
    assert figures["out_recovery_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["y1_recovery_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vlo_step_mv"] == pytest.approx(70.0 if worst == 4 else 20.0, rel=1e-3)


def test_overload_refuses_another_case(tmp_path):
    for index in post.OVERLOAD:
        overload_file(tmp_path, index)
    overload_file(tmp_path, 3)
    (tmp_path / "overload_4.dat").write_text((tmp_path / "overload_3.dat").read_text())
    with pytest.raises(measure.MeasureError, match="step_up"):
        post.overload(tmp_path)


def test_overload_needs_the_recovery_time(tmp_path):
    for index in post.OVERLOAD:
        overload_file(tmp_path, index, stop=0.9e-3)
    with pytest.raises(measure.MeasureError, match="early"):
        post.overload(tmp_path)


def test_overload_missing_run_fails(tmp_path):
    for index in (1, 2, 3):
        overload_file(tmp_path, index)
    with pytest.raises(measure.MeasureError, match="missing"):
        post.overload(tmp_path)


def forced_files(folder, worst=None):
    for section in (1, 2):
        for bias in (20, 40, 60):
            for setting in (0, 2, 3):
                ratio = 1.08 if (section, bias, setting) == worst else 1.01
                loop_file(folder, f"forced_{section}_{bias}_{setting}.dat", [(3e-7, 1.05 * ratio * 1.6e-7, 2e-7, 1.6e-7)])


@pytest.mark.parametrize("worst", [(1, 20, 0), (2, 60, 3)])
def test_forced_names_the_worst_run(tmp_path, capsys, worst):
    forced_files(tmp_path, worst)
    post.forced(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["y1_error_pct"]) == pytest.approx(8.0, rel=1e-3)
    assert (int(lines["worst_section"]), int(lines["worst_bias_na"]), int(lines["worst_qsel"])) == worst


def test_forced_needs_every_run(tmp_path):
    forced_files(tmp_path)
    (tmp_path / "forced_2_40_2.dat").unlink()
    with pytest.raises(measure.MeasureError, match="17 of 18"):
        post.forced(tmp_path)
