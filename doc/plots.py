"""Datasheet plots from a finished `signoff run signoff/llano_shaper.toml` (the core extracted, the other blocks schematic)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = Path("build/signoff/llano_shaper/spec")
OUT = Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")


def load(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}: run signoff first")
    return np.loadtxt(path, skiprows=1, ndmin=2)


def finish(fig, ax, xlabel, ylabel, title, name, **legend):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(**legend)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=100)


def transimpedance():
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = load(RUNS / "ac" / corner / "ac.dat")
        ax.semilogx(data[:, 0], data[:, 1] / 1e6, label=corner)
    ax.set_xlim(1e3, 2e5)
    finish(fig, ax, "frequency (Hz)", "transimpedance (MOhm)",
           "ac bench, I_B = 40 nA, Q setting 10, core extracted", "transimpedance.png")


def noise():
    density = load(RUNS / "noise" / "tt" / "noise.dat")
    response = load(RUNS / "noise" / "tt" / "ac.dat")
    zt = np.interp(density[:, 0], response[:, 0], response[:, 1])
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.loglog(density[:, 0], density[:, 1] / response[:, 1].max() * 1e15, label="output over peak transimpedance")
    ax.loglog(density[:, 0], density[:, 1] / zt * 1e15, "--", label="output over transimpedance")
    ax.axvspan(1e3, 1e5, color="0.9")
    finish(fig, ax, "frequency (Hz)", "input noise (fA/rtHz)",
           "noise bench, tt, 100 nA background, core extracted", "noise.png")


def channel():
    data = load(RUNS / "channel" / "tt" / "channel.dat")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(data[:, 0] * 1e6, data[:, 1], label="out")
    ax.plot(data[:, 0] * 1e6, data[:, 2] * 0.2 + 0.5, label="clamp (scaled)")
    finish(fig, ax, "time (us)", "voltage (V)",
           "channel bench, tt, core extracted", "channel.png",
           loc="lower left")


def main():
    for plot in (transimpedance, noise, channel):
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
