#!/usr/bin/env python3
"""Runs a controller bench in Icarus on the RTL and on the gate netlist, and prints the sum of their figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "llano_ctrl.sv"
SYNTH = ROOT / "rtl" / "synth.tcl"
NETLIST = ROOT / "build" / "ctrl" / "llano_ctrl.v"

BENCHES = {
    "tb": ("llano_ctrl_tb", "failures"),
    "reset": ("llano_ctrl_reset", "unknown_outputs"),
}


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return models


def gate_netlist(folder):
    """The built netlist if it is newer than its sources, else one synthesised afresh in the run folder."""
    sources = max(RTL.stat().st_mtime, SYNTH.stat().st_mtime)
    if NETLIST.is_file() and NETLIST.stat().st_mtime >= sources:
        return NETLIST
    print("gates: build/ctrl/llano_ctrl.v is missing or older than rtl/, synthesised in the run folder")
    # synth.tcl writes build/ctrl under the folder it runs in
    synth = folder / "synth"
    shutil.rmtree(synth, ignore_errors=True)
    (synth / "rtl").mkdir(parents=True)
    shutil.copy(RTL, synth / "rtl")
    shutil.copy(SYNTH, synth / "rtl")
    result = run([tool("yosys"), "-q", "-c", "rtl/synth.tcl"], synth, folder / "synth.log")
    netlist = synth / "build" / "ctrl" / "llano_ctrl.v"
    if result.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys failed, see {folder / 'synth.log'}")
    return netlist


def simulate(bench, view, design, folder):
    top, figure = BENCHES[bench]
    program = folder / f"{view}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(program), str(ROOT / "tb" / f"{top}.sv")]
    if view == "gates":
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command += [str(path) for path in design]
    compiled = run(command, folder, folder / f"{view}.compile.log")
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"{view}: iverilog failed")

    result = run([tool("vvp"), "-n", str(program)], folder, folder / f"{view}.log")
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    last = re.fullmatch(rf"{figure} = (\d+)", lines[-1]) if lines else None
    if result.returncode != 0 or last is None:
        sys.stderr.write("".join(f"{view}: {line}\n" for line in lines) + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{view}: vvp exited with {result.returncode}")
        raise BenchError(f"{view}: the bench did not print its final {figure} line")
    for line in lines[:-1]:
        print(f"{view}: {line}")
    count = int(last.group(1))
    print(f"{view}: {count} {figure.replace('_', ' ')}")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / args.bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        models = cell_models()
        total = simulate(args.bench, "rtl", [RTL], folder)
        total += simulate(args.bench, "gates", [gate_netlist(folder), *models], folder)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{BENCHES[args.bench][1]} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
