import sys
from math import pi
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from llano.sizing import operating_point, report  # noqa: E402

bias_current = 40e-9
integrator_current = 8 * bias_current
quiescent_current = 4 * bias_current
offset_current = 3 * bias_current
background = 100e-9
q_nominal = 2.0
damping_current = integrator_current / q_nominal
capacitance = 34 * 2e-15 * (30 + 0.15) ** 2

# loop devices at their quiescent currents
input_current = background + offset_current + damping_current * quiescent_current / integrator_current
lossless_dc = background + offset_current
charge_current = integrator_current * input_current / quiescent_current
loop = {
    "in": input_current,
    "fa1, fa2": integrator_current,
    "ch1": charge_current,
    "x1": integrator_current * lossless_dc / quiescent_current,
    "out, q": quiescent_current,
    "ch2, y2": integrator_current * quiescent_current / lossless_dc,
}
for name, current in loop.items():
    report(name, "nfet", current, 40, 2, vds=0.4)

# largest loop current of the full-scale tone at f0 (y1 down to 10% of i_q)
report("ch1 peak", "nfet", integrator_current * (input_current + 60e-9) / (0.1 * quiescent_current), 40, 2, vds=0.4)

# charge mirrors and follower sinks
report("pk1", "pfet", charge_current, 16, 1, vds=1.0)
report("damping", "nfet", damping_current, 0.42, 8, vds=0.5)

# centre frequency, with n U_T from the followers' gm/ID, and the node budget for excess phase
follower = operating_point("nfet", integrator_current, 40, 2, vds=0.4)
gm = follower["gm"]
n_ut = 1 / follower["gm_id"]
f0 = integrator_current / (2 * pi * n_ut * capacitance)
print(f"C = {capacitance*1e12:.1f} pF, f0 = i_int / (2 pi n U_T C) = {f0/1e3:.1f} kHz at n U_T = {n_ut*1e3:.1f} mV, "
      f"follower gm {gm*1e6:.1f} uS, non-integrating nodes below {capacitance/50*1e15:.0f} fF")
