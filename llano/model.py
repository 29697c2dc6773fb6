"""Behavioural model of the channel: its parameters from the block benches at one corner, its
agreement with the channel's ac bench, and the four-tone record."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from llano import loop, measure, post
from llano.spice import bench_deck, figures, mismatch_header, ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "llano_shaper.va"

IB_NOMINAL = 40e-9
BACKGROUND = 100e-9
THD_TONE = 60e-9
THD_FREQ = 10e3
CHECKED = (10e3, 40e3)
BASE = 10e3
TONES = (1, 2, 4, 8)
TONE = 15e-9
LINES = 20
SAMPLES = 10
FIT_BAND = (2e3, 200e3)


def response(freq, f0, q, zt, fp, polarity=1):
    """Bandpass of peak zt at f0, followed by the output stage's pole."""
    s = 1j * np.asarray(freq, dtype=float) / f0
    return polarity * zt * (s / q) / (s * s + s / q + 1) / (1 + 1j * np.asarray(freq) / fp)


def fitted(freq, fit, polarity=1):
    return response(freq, fit["f0"], fit["q"], fit["zt"], fit["fp"], polarity)


def fit_response(freq, mag):
    """f0, Q, zt and fp of the model fitted to a magnitude response over FIT_BAND, in dB."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(mag, dtype=float))
    start = measure.bandpass(freq, mag)
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if band.sum() < 20:
        raise measure.MeasureError("fit: too few points in the band")

    def error(p):
        model = np.abs(response(freq[band], *np.exp(p)))
        return 20 * np.log10(model / mag[band])

    guess = np.log([start["f0"], start["q"], start["peak"], 4 * start["f0"]])
    result = least_squares(error, guess)
    if not result.success:
        raise measure.MeasureError(f"fit: {result.message}")
    f0, q, zt, fp = np.exp(result.x)
    return {"f0": f0, "q": q, "zt": zt, "fp": fp, "residual_db": float(np.abs(result.fun).max())}


def polarity(first, amplitude, f, fit):
    """Sign of the output against a sine of photocurrent, from the fundamental's phasor."""
    ratio = first / (-1j * amplitude * fitted(f, fit))
    sign = 1 if ratio.real > 0 else -1
    if abs(np.angle(sign * ratio, deg=True)) > 30:
        raise measure.MeasureError("distortion: fundamental's phase is more than 30 deg off the model")
    return sign


def distortion_terms(lines, amplitude, f, fit, sign):
    """Input terms a2 u^2 + b2 d(u^2)/dt + a3 u^3 + b3 d(u^3)/dt that give the second and third
    harmonics of a sine of this amplitude (u in amperes).

    For u = A sin(wt) the square has the line -A^2/2 at 2w and the cube jA^3/4 at 3w; a time
    derivative multiplies a line at kw by jkw.
    """
    w = 2 * math.pi * f
    k2 = lines[1] / (-amplitude ** 2 / 2 * fitted(2 * f, fit, sign))
    k3 = lines[2] / (1j * amplitude ** 3 / 4 * fitted(3 * f, fit, sign))
    return {"a2": k2.real, "b2": k2.imag / (2 * w), "a3": k3.real, "b3": k3.imag / (3 * w)}


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise measure.MeasureError("spread: need at least three samples")
    return float(100 * values.std(ddof=1) / values.mean())


def errors_db(freq, model, transistor, at=CHECKED):
    return [20 * math.log10(measure.magnitude_at(freq, model, f) / measure.magnitude_at(freq, transistor, f))
            for f in at]


# simulation

def transistor_deck(bench, header, netlist, qsel=None):
    """A bench deck of benches/ on the corner's models and netlist, at another Q setting if given."""
    edit = (r"^\.control$", f".control\nalterparam qsel = {qsel}") if qsel is not None else None
    return bench_deck(bench, header, netlist, edit)


def stage_figures(folder, kind, header, netlist):
    """Figures of the loop deck of an input or output stage, run on the split netlist."""
    cell, net, _ = loop.BREAK[kind]
    text, _ = loop.split(Path(netlist).read_text(), cell, net)
    split = folder / f"{cell}_split.spice"
    split.parent.mkdir(parents=True, exist_ok=True)
    split.write_text(text)
    return figures(ngspice(folder / kind, kind, bench_deck(kind, header, split)))


def assembled(core, input_gain, output):
    """The channel's response from its blocks: the core's bandpass between the input stage's
    current gain and the output stage's transimpedance and pole."""
    return {"f0": core["f0"], "q": core["q"], "zt": input_gain * core["peak"] * output["zt"], "fp": output["fp"]}


def model_card(fit, alpha, terms, sign):
    values = {"f0": fit["f0"], "q": fit["q"], "zt": fit["zt"], "fp": fit["fp"], "polarity": sign,
              "ib_nom": IB_NOMINAL, "alpha": alpha, **terms}
    return ".model shaper llano_shaper_model " + " ".join(f"{key}={value:.6g}" for key, value in values.items())


def model_deck(osdi, card, vdd, analysis):
    tones = "\n".join(f"i{k} pd 0 dc 0 sin(0 {{tone}} {k * BASE:g})" for k in TONES)
    return f"""model of the channel
.control
pre_osdi {osdi}
.endc
.param ibias={IB_NOMINAL} iback={BACKGROUND} tone={TONE}
vdd vdd 0 {vdd}
ib vdd ib dc {{ibias}}
iph pd 0 dc {{iback}} ac 1
{tones}
vclamp clamp 0 0
n1 vdd 0 pd ib out clamp shaper
{card}
cload out 0 5p
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


MODEL_AC = """ac dec 40 200 1meg
let zt = mag(v(out))
wrdata model_ac.dat zt
alterparam ibias = 20n
reset
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata model_ac_20n.dat zt
alterparam ibias = 60n
reset
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata model_ac_60n.dat zt
"""

MODEL_FOURTONE = """tran 0.5u 3m 1m 0.5u
wrdata model_fourtone.dat v(out)
"""


def read_record(path):
    _, data = post.read(path.parent, path.name, 2)
    return data[:, 0], data[:, 1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    # blocks at the corner, at I_B = 40 nA
    ngspice(folder / "core", "core", transistor_deck("core", header, netlist), ["ac.dat"])
    core = measure.bandpass(*read_record(folder / "core" / "ac.dat"))
    input_stage = stage_figures(folder, "rgc", header, netlist)
    output_stage = stage_figures(folder, "tia", header, netlist)
    output = {"zt": output_stage["zt_mohm_ib40"] * 1e6, "fp": output_stage["pole_khz_ib40"] * 1e3}
    if output["fp"] <= 0:
        raise measure.MeasureError("tia: no output pole in the sweep")
    parameters = assembled(core, input_stage["gain_ib40"], output)

    # the channel at the corner
    for bench, outputs in (("ac", ["ac.dat"]), ("tune", ["tune_20.dat", "tune_60.dat"]), ("thd", ["thd.dat"])):
        ngspice(folder / bench, bench, transistor_deck(bench, header, netlist), outputs)
    freq, transistor = read_record(folder / "ac" / "ac.dat")
    fit = fit_response(freq, transistor)
    f0_at = {bias: fit_response(*read_record(folder / "tune" / f"tune_{bias}.dat"))["f0"] for bias in (20, 60)}
    alpha = math.log(f0_at[60] / f0_at[20]) / math.log(3)

    _, lines = measure.phasors(*read_record(folder / "thd" / "thd.dat"), THD_FREQ, 3, periods=4)
    sign = polarity(lines[0], THD_TONE, THD_FREQ, parameters)
    terms = distortion_terms(lines, THD_TONE, THD_FREQ, parameters, sign)

    # the other Q settings
    q_setting = {}
    for qsel in (0, 1, 3):
        ngspice(folder / f"ac_q{qsel}", "ac", transistor_deck("ac", header, netlist, qsel), ["ac.dat"])
        q_setting[qsel] = fit_response(*read_record(folder / f"ac_q{qsel}" / "ac.dat"))["q"]

    # mismatch of the core and of the bench's copy of the bank's reference chain over fixed seeds
    # a sample whose operating point fell back to ngspice's transient op is off its equilibrium,
    # so it is counted and left out of the spread
    spread = {"f0": [], "q": []}
    fallbacks = 0
    for seed in range(1, SAMPLES + 1):
        sample = folder / f"core_seed_{seed}"
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(mismatch_header(header, seed))
        ngspice(sample, "core", transistor_deck("core", sample / "header.spice", netlist), ["ac.dat"],
                fallback_allowed=True)
        if post.FALLBACK in (sample / "core.log").read_text():
            fallbacks += 1
            continue
        result = measure.bandpass(*read_record(sample / "ac.dat"))
        spread["f0"].append(result["f0"])
        spread["q"].append(result["q"])

    # the model
    osdi = folder / "llano_shaper.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise measure.MeasureError(f"openvaf: {compiled.stdout}{compiled.stderr}")
    card = model_card(parameters, alpha, terms, sign)
    (folder / "llano_shaper.model").write_text(card + "\n")
    ngspice(folder / "model", "ac", model_deck(osdi, card, vdd, MODEL_AC),
            ["model_ac.dat", "model_ac_20n.dat", "model_ac_60n.dat"])
    model_freq, model = read_record(folder / "model" / "model_ac.dat")
    if not np.allclose(model_freq, freq, rtol=1e-9):
        raise measure.MeasureError("model and transistor sweeps differ")
    errors = errors_db(freq, model, transistor)
    fit_errors = errors_db(freq, np.abs(fitted(freq, fit)), transistor)
    bias_errors = [error for bias in (20, 60) for error in
                   errors_db(freq, read_record(folder / "model" / f"model_ac_{bias}n.dat")[1],
                             read_record(folder / "tune" / f"tune_{bias}.dat")[1])]

    ngspice(folder / "model", "fourtone", model_deck(osdi, card, vdd, MODEL_FOURTONE), ["model_fourtone.dat"])
    imd = measure.intermodulation_dbc(*read_record(folder / "model" / "model_fourtone.dat"), BASE, TONES, LINES)

    post.emit("core_f0_khz", core["f0"] / 1e3)
    post.emit("core_q", core["q"])
    post.emit("core_gain", core["peak"])
    post.emit("input_gain", input_stage["gain_ib40"])
    post.emit("output_zt_mohm", output["zt"] / 1e6)
    post.emit("output_pole_khz", output["fp"] / 1e3)
    post.emit("f0_khz", parameters["f0"] / 1e3)
    post.emit("q", parameters["q"])
    post.emit("zt_mohm", parameters["zt"] / 1e6)
    post.emit("fp_khz", parameters["fp"] / 1e3)
    post.emit("ib_exponent", alpha)
    for qsel, value in q_setting.items():
        post.emit(f"q_{qsel:02b}", value)
    print(f"spread_samples = {len(spread['f0'])}")
    print(f"spread_fallbacks = {fallbacks}")
    post.emit("f0_sigma_pct", spread_pct(spread["f0"]))
    post.emit("q_sigma_pct", spread_pct(spread["q"]))
    post.emit("error_10k_db", errors[0])
    post.emit("error_40k_db", errors[1])
    post.emit("max_error_db", max(abs(error) for error in errors))
    post.emit("error_ib_db", max(abs(error) for error in bias_errors))
    post.emit("imd_dbc", imd)

    # the model fitted to the channel's own sweep, a record beside the assembled one
    post.emit("fit_f0_khz", fit["f0"] / 1e3)
    post.emit("fit_q", fit["q"])
    post.emit("fit_zt_mohm", fit["zt"] / 1e6)
    post.emit("fit_fp_khz", fit["fp"] / 1e3)
    post.emit("fit_residual_db", fit["residual_db"])
    post.emit("fit_max_error_db", max(abs(error) for error in fit_errors))

    # the model's claim on the transistors, at typical over a shorter record
    if corner == "tt":
        ngspice(folder / "fourtone", "fourtone", transistor_deck("fourtone", header, netlist), ["fourtone.dat"])
        record = read_record(folder / "fourtone" / "fourtone.dat")
        post.emit("imd_transistor_dbc", measure.intermodulation_dbc(*record, BASE, TONES, LINES))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
