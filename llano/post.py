"""Post-processing of the bench decks: reads what a deck wrote in its run folder, prints figures."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from llano import measure

TONE_PP = 120e-9


def read(folder, name, columns=None):
    path = Path(folder) / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0:
        raise measure.MeasureError(f"{path}: no rows")
    if columns is not None and data.shape[1] != columns:
        raise measure.MeasureError(f"{path}: expected {columns} columns, found {data.shape[1]}")
    return header, data


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name}: not finite")
    print(f"{name} = {value:.{digits}g}")


# translinear devices of the core: gate net, source net and width in loop units; the drawn core
# has no device names, so their currents are read from these voltages against the bench's
# calibration diodes of the loop size (cal0 at 160 nA, cal1 at 40 nA)
LOOP = {
    "in": ("xa.sum", "xa.xcore.vlo", 1),
    "fa1": ("xa.xcore.c1", "xa.xcore.n1", 1),
    "ch1": ("xa.sum", "xa.xcore.n1", 1),
    "x1": ("xa.xcore.c2", "xa.xcore.n1", 1),
    "out": ("xa.xcore.c1", "xa.xcore.vlo", 1),
    "fa2": ("xa.xcore.c2", "xa.xcore.n2", 1),
    "ch2": ("xa.xcore.c1", "xa.xcore.n2", 1),
    "q": ("xa.iq", "xa.xcore.vlo", 2.1),
    "y2": ("xa.iq", "xa.xcore.n2", 1),
}
CALIBRATION = (160e-9, 40e-9)
# I_q over I_B: 16 units of the bank's pmos unit at 4 I_B/17
IQ_PER_IB = 64 / 17


def voltages(folder, name, nets):
    """Columns of a data file by net name, v(net) or net."""
    header, data = read(folder, name)
    column = {label[2:-1] if label.startswith("v(") and label.endswith(")") else label: index
              for index, label in enumerate(header)}
    missing = sorted(set(nets) - column.keys())
    if missing:
        raise measure.MeasureError(f"{name}: no column for {', '.join(missing)}")
    return {net: data[:, column[net]] for net in nets}


def loop_currents(folder, name="loop.dat"):
    needed = {net for gate, source, _ in LOOP.values() for net in (gate, source)} | {"cal0", "cal1"}
    volts = voltages(folder, name, needed)
    slope = (volts["cal0"] - volts["cal1"]) / math.log(CALIBRATION[0] / CALIBRATION[1])
    if np.any(slope <= 0):
        raise measure.MeasureError(f"{name}: calibration diodes out of order")
    return {device: width * CALIBRATION[0] * np.exp((volts[gate] - volts[source] - volts["cal0"]) / slope)
            for device, (gate, source, width) in LOOP.items()}


def min_current(folder, name="loop.dat"):
    return float(min(current.min() for current in loop_currents(folder, name).values()))


def y1_ratio(currents):
    """Lossy state over I_q, from the output copy against the quiescent diode at twice I_q."""
    return currents["out"] / (currents["q"] / 2)


def y1_error_pct(folder, name="loop.dat"):
    """Lossy state over I_q, less one, at the first row in percent: the input of the lossless
    section, which balances at zero."""
    return 100 * abs(float(y1_ratio(loop_currents(folder, name))[0]) - 1)


def cascode_headroom(folder, name="loop.dat"):
    """Smaller drain-source voltage of the two charge cascodes at the first row."""
    volts = voltages(folder, name, ["xa.xcore.k1", "xa.xcore.h1", "xa.xcore.k2", "xa.xcore.h2"])
    return min(float(volts[f"xa.xcore.k{k}"][0] - volts[f"xa.xcore.h{k}"][0]) for k in (1, 2))


FALLBACK = "Transient op started"


def converged(folder, name="run.log"):
    """Fails where ngspice's operating point fell back to its transient op, which leaves the
    core off its equilibrium without an error."""
    path = Path(folder) / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    if FALLBACK in path.read_text(errors="replace"):
        raise measure.MeasureError(f"{path}: the operating point fell back to a transient op")


def ac(folder):
    converged(folder)
    _, data = read(folder, "ac.dat", 2)
    result = measure.bandpass(data[:, 0], data[:, 1])
    emit("f0_khz", result["f0"] / 1e3)
    emit("q", result["q"])
    emit("zt_peak_mohm", result["peak"] / 1e6)
    emit("min_current_na", min_current(folder) * 1e9)
    emit("y1_error_pct", y1_error_pct(folder))
    emit("cascode_vds_mv", cascode_headroom(folder) * 1e3)


def core(folder):
    converged(folder)
    _, data = read(folder, "ac.dat", 2)
    result = measure.bandpass(data[:, 0], data[:, 1])
    emit("f0_khz", result["f0"] / 1e3)
    emit("q", result["q"])
    emit("gain_peak", result["peak"])


def tune(folder):
    converged(folder)
    f0 = {}
    for bias in (20, 60):
        _, data = read(folder, f"tune_{bias}.dat", 2)
        f0[bias] = measure.bandpass(data[:, 0], data[:, 1])["f0"]
        emit(f"f0_{bias}_khz", f0[bias] / 1e3)
    emit("f0_ratio", f0[60] / f0[20])
    emit("y1_error_pct", max(y1_error_pct(folder, f"loop_{bias}.dat") for bias in (20, 60)))


def background(folder):
    converged(folder)
    gains = []
    for level in (20, 100, 160):
        _, data = read(folder, f"bg_{level}.dat", 2)
        gains.append(measure.bandpass(data[:, 0], data[:, 1])["peak"])
        emit(f"zt_{level}_mohm", gains[-1] / 1e6)
    emit("gain_spread_db", 20 * math.log10(max(gains) / min(gains)))
    emit("min_current_na", min(min_current(folder, f"loop_{level}.dat") for level in (20, 100, 160)) * 1e9)


def thd(folder, f=10e3):
    converged(folder)
    _, data = read(folder, "thd.dat", 2)
    emit("thd_dbc", measure.thd_dbc(data[:, 0], data[:, 1], f, periods=4))
    emit("min_current_na", min_current(folder) * 1e9)


BLOCKS = {"xcore": "core", "xrgc": "input", "xbank": "bank", "xtia": "output"}
CONTRIBUTION = re.compile(r"onoise_total(?:\.m\.|_[rd]\.)xa\.(x\w+)\.\S*?(?:\.m\w+|\.[rd][a-z0-9]+)\s*=\s*(\S+)$")


def contributions(folder, name="contributions.txt"):
    """Integrated output noise of each block, in volts rms, from the devices' totals."""
    path = Path(folder) / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    power = {block: 0.0 for block in BLOCKS.values()}
    for line in path.read_text().splitlines():
        match = CONTRIBUTION.match(line.strip())
        if match and match[1] in BLOCKS:
            power[BLOCKS[match[1]]] += float(match[2]) ** 2
    if not any(power.values()):
        raise measure.MeasureError(f"{name}: no device contributions")
    return {block: math.sqrt(value) for block, value in power.items()}


def noise(folder):
    converged(folder)
    _, density = read(folder, "noise.dat", 2)
    _, response = read(folder, "ac.dat", 2)
    rms, f0 = measure.input_noise(density[:, 0], density[:, 1], response[:, 0], response[:, 1])
    emit("in_noise_pa", rms * 1e12)
    emit("dr_db", measure.dynamic_range_db(rms, TONE_PP))
    emit("y1_error_pct", y1_error_pct(folder))
    for block, volts in contributions(folder).items():
        emit(f"noise_{block}_pa", volts / f0["peak"] * 1e12)


def rising_edges(time, wave, level):
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level[index] - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def release_clocks(time, clock, bias_ok, release, half):
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(bias_ok))):
        raise measure.MeasureError("channel: clock or bias_ok not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("channel: time not increasing")

    # bias_ok low clears the synchroniser, so count from its last rise
    rises = rising_edges(time, bias_ok, half)
    rises = rises[rises < release]
    if rises.size == 0:
        raise measure.MeasureError("channel: bias_ok never rose before the release")
    start = rises[-1]
    edges = rising_edges(time, clock, half)
    if edges.size < 2 or edges[0] > start:
        raise measure.MeasureError("channel: no clock before bias_ok rose")
    return int(np.count_nonzero((edges > start) & (edges <= release)))


def channel(folder, f=20e3, tone_pp=20e-9, enable=5e-6):
    _, data = read(folder, "channel.dat", 6)
    time, out, clamp, vdd, clock, bias_ok = (data[:, k] for k in range(6))
    half = vdd / 2
    released = np.nonzero(clamp < half)[0]
    if released.size == 0 or released[0] == 0:
        raise measure.MeasureError("channel: the clamp never released")
    release = time[released[0]]
    if np.any(clamp[released[0]:] > half[released[0]:]):
        raise measure.MeasureError("channel: the clamp came back after release")
    emit("release_us", release * 1e6)
    print(f"release_clocks = {release_clocks(time, clock, bias_ok, release, half)}")

    before = (time > release - 2e-6) & (time < release)
    after = (time > release) & (time < release + 2e-6)
    emit("release_step_mv", (np.mean(out[after]) - np.mean(out[before])) * 1e3)

    idle = time < enable
    early = (time >= enable) & (time < enable + 50e-6)
    emit("powerdown_error_mv", np.max(np.abs(out[idle] - half[idle])) * 1e3)
    emit("enable_error_mv", np.max(np.abs(out[early] - half[early])) * 1e3)

    # two whole periods from the release sample to the first sample at or past their end
    end = release + 2 / f
    if time[-1] < end:
        raise measure.MeasureError("channel: less than two tone periods after the release")
    window = slice(released[0], int(np.searchsorted(time, end)) + 1)
    tone = measure.harmonics(time[window], out[window], f, periods=2)
    zt = tone["amplitudes"][0] / (tone_pp / 2) / 1e6
    emit("zt_mohm", zt)
    emit("mid_error_mv", (tone["dc"] - float(np.mean(half[window]))) * 1e3)
    emit("zt_release_mohm", zt)


STARTUP_COLUMNS = ("time", "v(vdd)", "v(out)", "v(en)", "v(clamp)", "v(bias_ok)", "v(xa.xcore.c1)", "v(xa.iq)",
                   "v(xa.xcore.c2)", "v(xa.xcore.n2)", "v(xa.xcore.vlo)", "v(cal)")


def startup_run(folder, bias):
    header, data = read(folder, f"startup_{bias}.dat", len(STARTUP_COLUMNS))
    if tuple(header) != STARTUP_COLUMNS:
        raise measure.MeasureError(f"startup_{bias}.dat: unexpected columns {header}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"startup_{bias}.dat: garbled time or values")
    run = {name: data[:, k] for k, name in enumerate(STARTUP_COLUMNS)}
    half = run["v(vdd)"] / 2
    enabled = np.nonzero(run["v(en)"] > half)[0]
    if enabled.size == 0:
        raise measure.MeasureError(f"startup_{bias}.dat: en never rose")
    start = enabled[0]
    clamped = run["v(clamp)"][start:] > half[start:]
    if clamped.all() or not clamped[0]:
        raise measure.MeasureError(f"startup_{bias}.dat: no release after enable")
    run["file"] = f"startup_{bias}.dat"
    run["enable"] = run["time"][start]
    run["release"] = run["time"][start + int(np.argmin(clamped))]
    return run


def enable_error(run):
    time = run["time"]
    window = (time >= run["enable"]) & (time < run["release"])
    return float(np.max(np.abs(run["v(out)"][window] - run["v(vdd)"][window] / 2)))


def low_time(run, name="v(bias_ok)"):
    """Time the signal spends below half the supply after it first rises; from enable if it never does."""
    time = run["time"]
    low = run[name] < run["v(vdd)"] / 2
    after = time >= run["enable"]
    risen = np.nonzero(after & ~low)[0]
    first = risen[0] if risen.size else np.nonzero(after)[0][0]
    steps = np.diff(time[first:])
    return float(np.sum(steps * low[first:-1]))


def steady_state(run, iq, c2, settle=25e-6, step=600e-6, calibration=1.05):
    """Lossy state over I_q and lossless charge balance after release, from node voltages.

    n U_T is the gate-source step of the bench device when its current rises by 5%. y1 / I_q is
    exp((v(c1) - v(iq)) / n U_T) times the density of xm_q over that of xm_out at y1 = I_q. The charge
    balance is C2 dv(c2)/dt over y2, with y2 from xm_y2 against xm_q in the same way.
    """
    time = run["time"]
    window = time >= run["release"] + settle
    before = window & (time < step - 2e-6)
    after = time > step + 2e-6
    if before.sum() < 5 or after.sum() < 5:
        raise measure.MeasureError(f"{run['file']}: too few points after release for the calibration")
    nut = (np.mean(run["v(cal)"][after]) - np.mean(run["v(cal)"][before])) / math.log(calibration)
    # n U_T is above U_T (23.5 mV at 0 C) at every corner, and a flat calibration would overflow exp()
    if not nut > 20e-3:
        raise measure.MeasureError(f"{run['file']}: calibration step gave n U_T = {nut * 1e3:.3g} mV")
    density = 2 / LOOP["q"][2]
    y1_ratio = density * math.exp(np.mean(run["v(xa.xcore.c1)"][window] - run["v(xa.iq)"][window]) / nut)
    y2 = density * iq * math.exp(np.mean(run["v(xa.xcore.vlo)"][window] - run["v(xa.xcore.n2)"][window]) / nut)
    slope = np.polyfit(time[window], run["v(xa.xcore.c2)"][window], 1)[0]
    return {"nut": nut, "y1_ratio": y1_ratio, "y2": y2, "slope": slope, "balance": c2 * slope / y2}


def startup(folder, c2=61.8e-12):
    runs = {level: startup_run(folder, level) for level in (40, 20)}
    for level, run in runs.items():
        emit(f"enable_error_{level}na_mv", enable_error(run) * 1e3)
    emit("enable_error_mv", max(enable_error(run) for run in runs.values()) * 1e3)
    emit("ok_low_us_20na", low_time(runs[20]) * 1e6)

    states = {level: steady_state(run, IQ_PER_IB * level * 1e-9, c2) for level, run in runs.items()}
    y1_error = {level: 100 * abs(state["y1_ratio"] - 1) for level, state in states.items()}
    balance = {level: 100 * abs(state["balance"]) for level, state in states.items()}
    for level, state in states.items():
        emit(f"nut_{level}na_mv", state["nut"] * 1e3)
        emit(f"y2_{level}na_na", state["y2"] * 1e9)
        emit(f"c2_slope_{level}na_mv_per_ms", state["slope"])
        emit(f"y1_error_{level}na_pct", y1_error[level])
        emit(f"balance_{level}na_pct", balance[level])
    emit("y1_error_pct", max(y1_error.values()))
    emit("balance_pct", max(balance.values()))


def fullscale(folder, tone=300e-6, settle=200e-6, quiet=20e-6):
    """Smallest translinear current over its quiescent value, from one transient whose tone starts
    at tone: quiescent over the quiet time before it, the tone's run after settle."""
    for setting in ("q2", "q4"):
        name = f"loop_{setting}.dat"
        _, data = read(folder, name)
        time = data[:, 0]
        before = (time >= tone - quiet) & (time < tone)
        after = time >= tone + settle
        if before.sum() < 3 or after.sum() < 3:
            raise measure.MeasureError(f"{name}: too few points before the tone or after it settled")
        currents = loop_currents(folder, name)
        ratio = min(float(currents[device][after].min() / np.mean(currents[device][before])) for device in LOOP)
        emit(f"class_a_{setting}_pct", 100 * ratio)


# overload cases: run file index, name, photocurrent before, during and after the event
OVERLOAD = {1: ("pulse_25us", 20e-9, 620e-9, 20e-9), 2: ("pulse_100us", 20e-9, 620e-9, 20e-9),
            3: ("step_down", 160e-9, 20e-9, 20e-9), 4: ("step_up", 20e-9, 160e-9, 160e-9)}
OVERLOAD_NETS = ("i(vph)", "out", "xa.xcore.vlo")


def overload_run(folder, index, recovery=1e-3, window=5e-6, settle_band=20e-3):
    """Output shift and y1 error a recovery time after the photocurrent has settled, vlo's largest
    excursion from the event on, each against the level before the event, and the time the output
    takes to come back within the settle band for good."""
    name, before, during, after = OVERLOAD[index]
    file = f"overload_{index}.dat"
    header, data = read(folder, file)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{file}: garbled time or values")
    time = data[:, 0]
    run = voltages(folder, file, OVERLOAD_NETS)
    photo = run["i(vph)"]
    span = abs(during - before)
    for level, value in ((before, photo[0]), (during, photo[np.argmax(np.abs(photo - before))]), (after, photo[-1])):
        if abs(value - level) > 0.01 * span:
            raise measure.MeasureError(f"{file}: photocurrent {value:.3g} A where the {name} case has {level:.3g} A")

    moving = np.nonzero(np.abs(photo - before) > 0.01 * span)[0]
    start = time[moving[0]]
    end = time[np.nonzero(np.abs(photo - after) > 0.01 * span)[0][-1] + 1]
    if time[-1] < end + recovery + window:
        raise measure.MeasureError(f"{file}: run ends {1e6 * (end + recovery + window - time[-1]):.0f} us early")
    quiet = (time >= start - 2 * window) & (time < start)
    late = np.abs(time - (end + recovery)) <= window
    if quiet.sum() < 3 or late.sum() < 3:
        raise measure.MeasureError(f"{file}: too few points before the event or after the recovery")

    ratio = y1_ratio(loop_currents(folder, file))[late]
    vlo = run["xa.xcore.vlo"]
    level = float(np.mean(run["out"][quiet]))
    away = np.nonzero((time >= end) & (np.abs(run["out"] - level) > settle_band))[0]
    return {"name": name,
            "settle": float(time[away[-1]] - end) if away.size else 0.0,
            "out_shift": abs(float(np.mean(run["out"][late])) - level),
            "y1_error": 100 * abs(float(np.mean(ratio)) - 1),
            "vlo_excursion": float(np.max(np.abs(vlo[time >= start] - np.mean(vlo[quiet]))))}


def overload(folder):
    runs = [overload_run(folder, index) for index in OVERLOAD]
    for run in runs:
        emit(f"out_shift_{run['name']}_mv", run["out_shift"] * 1e3)
        emit(f"y1_error_{run['name']}_pct", run["y1_error"])
        emit(f"vlo_excursion_{run['name']}_mv", run["vlo_excursion"] * 1e3)
        emit(f"settle_{run['name']}_us", run["settle"] * 1e6)
    emit("out_recovery_mv", max(run["out_shift"] for run in runs) * 1e3)
    emit("y1_recovery_pct", max(run["y1_error"] for run in runs))
    emit("settle_us", max(run["settle"] for run in runs) * 1e6)
    emit("vlo_step_mv", max(run["vlo_excursion"] for run in runs if run["name"].startswith("step")) * 1e3)


def forced(folder):
    """y1 against I_q at the end of every run started from a forced latched state."""
    files = sorted(Path(folder).glob("forced_*.dat"))
    if len(files) != 18:
        raise measure.MeasureError(f"forced: {len(files)} of 18 runs written")
    errors = {}
    for path in files:
        errors[path.stem] = 100 * abs(float(y1_ratio(loop_currents(folder, path.name))[-1]) - 1)
    worst = max(errors, key=errors.get)
    section, bias, setting = (int(part) for part in worst.removeprefix("forced_").split("_"))
    emit("y1_error_pct", errors[worst])
    print(f"worst_section = {section}")
    print(f"worst_bias_na = {bias}")
    print(f"worst_qsel = {setting}")


COMMANDS = {"ac": ac, "core": core, "tune": tune, "background": background, "thd": thd, "noise": noise, "channel": channel,
            "fullscale": fullscale, "startup": startup, "overload": overload,
            "forced": forced}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python3 -m llano.post {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        COMMANDS[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
