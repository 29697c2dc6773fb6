import sys
from math import pi
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from llano.sizing import operating_point, report  # noqa: E402

bias_current = 20e-9
booster_current = 100 * bias_current
photodiode_capacitance = 3e-12
backgrounds = (20e-9, 160e-9, 220e-9)

# common-gate input
for current in backgrounds:
    report("cascode", "nfet", current, 2, 0.15, vds=0.3)

# booster and its load at I_B = 20 and 60 nA
booster = report("booster", "nfet", booster_current, 30, 0.15, vds=0.7)
report("booster", "nfet", 3 * booster_current, 30, 0.15, vds=0.7)
report("load", "pfet", booster_current / 10, 0.5, 0.2, vds=0.7)

# photocurrent mirror
for current in (20e-9, 220e-9):
    report("mirror", "pfet", current, 20, 1.5, vds=0.8)

# loop estimate at 160 nA background, booster gain taken as its own gm/gds
gain = booster["gm"] / booster["gds"]
cascode = operating_point("nfet", 160e-9, 2, 0.15, vds=0.3)
for temperature in (27, 0):
    gm = cascode["gm"] * (273.15 + 27) / (273.15 + temperature)
    crossover = gain * gm / (2 * pi * photodiode_capacitance)
    print(f"{temperature} C: booster gain {gain:.0f}, crossover {crossover/1e6:.1f} MHz, "
          f"booster pole for 2.5 times crossover {2.5*crossover/1e6:.1f} MHz")
