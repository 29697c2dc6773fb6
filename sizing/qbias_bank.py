import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from llano.sizing import report  # noqa: E402

bias_current = 40e-9

# input diode and the nmos sinks, unit i_b / 2
report("nmos unit", "nfet", bias_current / 2, 0.42, 8, vds=0.6)

# pmos unit i_b / 4 on the filtered line
report("pmos unit", "pfet", bias_current / 4, 0.42, 8, vds=0.8)

# filter resistor: subthreshold nfet biased at i_b / 80, r = U_T / i
replica = bias_current / 80
resistance = 0.02585 / replica
capacitance = 9 * 2e-15 * 30.15 ** 2
print(f"filter: {resistance/1e6:.0f} Mohm, {capacitance*1e12:.1f} pF, corner {1/(2*3.14159*resistance*capacitance):.0f} Hz")
