"""gm/ID tables of nfet_01v8 and pfet_01v8 from the ngspice sweep in sizing/."""

import pickle
import re
from pathlib import Path

import numpy as np
from pygmid import Lookup

WIDTH = 5.0
COLUMNS = ["ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "VT"]
NAME = re.compile(r"(nfet|pfet)_([0-9.]+)_([0-9.]+)\.dat$")


def read_sweep(path):
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 1 + len(COLUMNS):
        raise ValueError(f"{path}: expected {1 + len(COLUMNS)} columns")
    return rows


def build(folder):
    """Collect the sweep files in folder into one pygmid table a device."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob("*.dat")):
        match = NAME.search(path.name)
        if not match:
            raise ValueError(f"{path}: unexpected sweep file")
        kind, length, vsb = match.group(1), float(match.group(2)), float(match.group(3))
        found.setdefault(kind, {})[(length, vsb)] = read_sweep(path)
    if set(found) != {"nfet", "pfet"}:
        raise ValueError(f"{folder}: sweeps of both nfet and pfet are needed")

    written = []
    for kind, sweeps in found.items():
        lengths = sorted({key[0] for key in sweeps})
        biases = sorted({key[1] for key in sweeps})
        first = sweeps[(lengths[0], biases[0])]
        vgs = np.unique(np.abs(first[:, 0]))
        nvgs = len(vgs)
        nvds = first.shape[0] // nvgs
        if nvgs * nvds != first.shape[0]:
            raise ValueError(f"{kind}: sweep is not a full grid")
        vds = (np.arange(nvds) + 1) * 0.05
        table = {key: np.zeros((len(lengths), nvgs, nvds, len(biases))) for key in COLUMNS}
        for i, length in enumerate(lengths):
            for k, vsb in enumerate(biases):
                rows = sweeps.get((length, vsb))
                if rows is None or rows.shape != first.shape:
                    raise ValueError(f"{kind}: sweep at L={length}, VSB={vsb} missing or short")
                for c, key in enumerate(COLUMNS):
                    grid = rows[:, c + 1].reshape(nvds, nvgs).T
                    table[key][i, :, :, k] = grid if key in ("VT",) else np.abs(grid)
        table.update(
            L=np.array(lengths), VGS=vgs, VDS=vds, VSB=np.array(biases),
            W=WIDTH, NFING=1, TEMP=300.15, INFO=f"sky130 {kind}_01v8 tt 27 C, W = {WIDTH} um",
        )
        out = folder / f"{kind}_01v8.pkl"
        with open(out, "wb") as handle:
            pickle.dump(table, handle)
        written.append(out)
    return written


def load(kind, folder="build/gmid"):
    return Lookup(str(Path(folder) / f"{kind}_01v8.pkl"))


if __name__ == "__main__":
    import sys

    for path in build(sys.argv[1] if len(sys.argv) > 1 else "build/gmid"):
        print(f"wrote {path}")
