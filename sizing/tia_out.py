import sys
from math import pi
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from llano.sizing import report, width_for  # noqa: E402

bias_current = 40e-9
unit_current = 10 * bias_current
tail_current = 4 * unit_current
stage2_current = 14 * unit_current
load_capacitance = 5e-12
feedback_capacitance = 2e-15 * 23 * 23
miller_capacitance = 3 * 2e-15 * 22 * 22
null_resistance = 29.8e3


# The kit narrows a res_high_po body below 0.69 um of width, which adds 7% at w=0.35.
def poly_length(resistance, width=0.35):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = 345.8 / (effective + 0.1558)
    return (resistance - head) * effective / 325 - 0.247


print(f"itia {unit_current*1e9:.0f} nA, tail {tail_current*1e6:.2f} uA, "
      f"second stage {stage2_current*1e6:.2f} uA, "
      f"total {(2*unit_current + tail_current + stage2_current)*1e6:.2f} uA")

# unit devices
nmos_unit = width_for("nfet", unit_current, 20, 2, vds=0.3)
pmos_unit = width_for("pfet", unit_current, 15, 1)
input_width = width_for("nfet", tail_current / 2, 23, 1)
print(f"nmos unit W={nmos_unit:.2f}, pmos unit W={pmos_unit:.2f}, input W={input_width:.1f}")

# operating points as drawn
report("bias", "pfet", unit_current, 1.5, 1)
report("mirror", "nfet", unit_current, 1.54, 2, vds=0.6)
report("tail", "nfet", tail_current, 4 * 1.54, 2, vds=0.3)
inputs = report("input", "nfet", tail_current / 2, 11, 1, vds=0.4)
report("load", "pfet", tail_current / 2, 2 * 1.5, 1, vds=1.0)
stage2 = report("stage2", "pfet", stage2_current, 14 * 1.5, 1, vds=0.9)
report("sink", "nfet", stage2_current, 14 * 1.54, 2, vds=0.9)

# loop estimates, unity feedback
gbw = inputs["gm"] / (2 * pi * miller_capacitance)
second_pole = stage2["gm"] / (2 * pi * (load_capacitance + feedback_capacitance))
zero = 1 / (2 * pi * miller_capacitance * (null_resistance - 1 / stage2["gm"]))
print(f"gbw {gbw/1e6:.2f} MHz, second pole {second_pole/1e6:.2f} MHz, "
      f"lhp zero {zero/1e6:.2f} MHz")

# feedback and dividers
feedback_resistance = 2.5e6
print(f"feedback pole {1/(2*pi*feedback_resistance*feedback_capacitance)/1e3:.1f} kHz "
      f"with C_f {feedback_capacitance*1e12:.2f} pF")
print(f"R_f 8 x {poly_length(feedback_resistance/8):.0f} um, "
      f"divider 6 x {poly_length(300e3):.0f} um, "
      f"R_z {poly_length(null_resistance):.0f} um, all w=0.35")
