llano-shaper datasheet
======================

llano-shaper is a current-mode log-domain bandpass shaper for a photodiode
channel on SKY130 at 1.8 V. It takes the photocurrent of a photodiode with
3 pF of junction capacitance on a background of 20 nA to 160 nA and hands a
bandpass-shaped voltage at mid-supply to the chip's ADC, with about 5 MOhm of
transimpedance at f0 = 20 kHz.

Figures come from three kinds of simulation, and every table marks which.
"extracted" figures are transistor-level runs of the whole analog channel with
the bandpass core extracted from its layout (capacitance only, by signoff's
Magic extraction) and the other blocks as schematics, the hand-written SPICE
of each block with estimated junction and wire loads. "schematic" figures hold
no part of the core. "model" figures come from the Verilog-A model
(model/llano_shaper.va, compiled by OpenVAF) with parameters fitted to the
transistor runs of the same corner. The controller's figures come from Icarus
and from the kit's OpenROAD flow.

Every figure is from one clean-clone run of ``bash .ci/run``, which runs
``signoff run signoff/llano_shaper.toml`` (commit ea8fd4a). Each figure names its
bench, and ``make bench-NAME CORNER=...`` runs that bench alone. Unless a
table says otherwise the benches run at I_B = 40 nA, Q setting 10 and 100 nA
of background.

Operation
---------

The photocurrent enters rgc_input, a regulated-cascode input whose booster
holds the photodiode node at 0.42 V to 0.58 V. A pmos mirror copies the
photocurrent, together with the constant offset c0 = 3 I_B that keeps the
mirror's bandwidth steady, into lbp_core.

lbp_core is a second-order log-domain bandpass of two first-order sections.
The lossy state y1 lives on c1 and the lossless state z on c2, each state
current the exponential of its capacitor voltage. Every charge and coupling
term is a translinear product taken through a follower of the node that it
feeds, so that

.. math::

   \tau \dot{y}_1 = (u + i_{off}) - z - y_1 / Q, \qquad
   \tau \dot{z} = y_1 - I_q, \qquad
   \tau = \frac{n U_T C}{I_{int}}

with I_int = 8 I_B, I_q = 4 I_B and C = 61.8 pF. Each charge current reaches
its capacitor through a pfet_01v8_lvt mirror held in strong inversion. The current from the input to
y1 is a bandpass of centre frequency 1/(2 pi tau) and peak gain Q. Q is
I_int/idamp, set by the damping current that the bias bank selects.

tia_out subtracts isub = I_q from y1 and converts the difference with a Miller
two-stage amplifier and R_f = 2.5 MOhm (res_high_po) in parallel with 0.84 pF,
a pole at 75 kHz. vmid comes from an always-on divider and a second divider
gives the tap that holds the output while clamped, both decoupled to both
rails. While clamped the second stage's gate is tied to its bias replica, so
the output stage comes up with its sink at enable.

qbias_bank derives every current from I_B. Its pmos outputs share one gate
line filtered at about 190 Hz by a 50 MOhm subthreshold resistor and 16 pF;
the filter is bypassed, and a fast-start branch pulls the line within about
60 us, while byp is high. bias_ok compares the I_B copy with a keeper of the
same unit device, copied from a reference fed by 5 MOhm, and rises at about
10 nA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Range
   * - vdd
     - supply
     - analog and controller
     - 1.7 V to 1.9 V
   * - vss
     - supply
     - ground
     - 0 V
   * - pd
     - analog in
     - current, sourced by the IP
     - 20 nA to 160 nA of background plus signal; held at 0.42 V to 0.58 V
   * - ib
     - analog in
     - current, sunk by the IP
     - 20 nA to 60 nA, 40 nA nominal
   * - out
     - analog out
     - voltage about vdd/2
     - vdd/2 plus about 5 MOhm times the photocurrent at f0; 5 pF load
   * - clk
     - digital in
     - vdd CMOS
     - 1 MHz within 10%
   * - en
     - digital in
     - vdd CMOS, asynchronous
     - active high
   * - qsel[1:0]
     - digital in
     - vdd CMOS, synchronised to clk
     - 00 for Q = 0.5, 01 for 1, 10 for 2 (nominal), 11 for 4
   * - ready
     - digital out
     - vdd CMOS, clk domain
     - high once the output is released

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.7 V to 1.9 V
   * - temperature
     - 0 C to 70 C
   * - I_B
     - 20 nA to 60 nA
   * - background photocurrent
     - 20 nA to 160 nA
   * - photodiode
     - sky130_fd_pr__photodiode of 3 pF at the input's bias
   * - load on out
     - 5 pF
   * - full scale
     - 120 nA p-p at I_B of 40 nA or more and Q of 2 or less; I_B/40 nA times
       that below 40 nA and 2/Q times it at Q = 4

The benches run at three corners: tt (tt, 1.8 V, 27 C, typical passives),
ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V,
70 C, resistors and capacitors low). The mismatch run draws 30 fixed-seed
samples of every device's mismatch at tt.

Start-up sequence
-----------------

While en or bias_ok is low the controller holds rst, clamp and byp high and
selects the Q = 0.5 damping. bias_ok rises once I_B exceeds 10.0 nA at tt,
8.1 nA at ss_cold and 12.7 nA at ff_hot (bias_ok bench), and it is held low
while en is low. After a two-flop synchroniser the counter runs from 0.

.. list-table::
   :header-rows: 1

   * - Clocks
     - rst
     - Damping
     - byp
     - clamp
   * - 0 to 255
     - high
     - Q = 0.5
     - high
     - high
   * - 256 to 447
     - low
     - Q = 0.5
     - high
     - high
   * - 448 to 479
     - low
     - qsel
     - high
     - high
   * - 480 to 511
     - low
     - qsel
     - low
     - high
   * - 512 on
     - low
     - qsel
     - low
     - low, ready high

A qsel change while running restarts the sequence at clock 256.

The startup bench ramps the supply from zero over 10 us with en low, raises en
at 20 us and drives the sequence above from the bench, with no initial
conditions. Between enable and release the clamped output stays within
14.5 mV of half the supply at tt, 26.8 mV at ss_cold and 18.6 mV at ff_hot,
the worse of I_B = 40 nA and 20 nA, and at I_B = 20 nA bias_ok does not fall
once it has risen. After release y1 is within 0.5%, 2.1% and 1.8% of I_q, and
the net charge current into C2 is below 0.05% of the lossless sink.

Performance
-----------

Each row is at the three corners, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Source
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - f0, kHz (ac)
     - extracted
     - 19.78
     - 19.15
     - 19.69
     - 14 to 26
   * - Q at setting 10 (ac)
     - extracted
     - 2.00
     - 1.98
     - 2.02
     - 1.6 to 2.4
   * - peak transimpedance, MOhm (ac)
     - extracted
     - 4.59
     - 4.67
     - 4.45
     -
   * - f0(60 nA)/f0(20 nA) (tune)
     - extracted
     - 2.852
     - 2.834
     - 2.871
     - 2.7 to 3.3
   * - THD, 120 nA p-p at 10 kHz, dBc (thd)
     - extracted
     - -37.8
     - -38.1
     - -37.3
     - -34 at most
   * - gain spread over background, dB (background)
     - extracted
     - 0.016
     - 0.003
     - 0.017
     - 1 at most
   * - class-A margin at Q = 2 / Q = 4, % (fullscale)
     - extracted
     - 28.0 / 20.3
     - 30.3 / 24.7
     - 26.0 / 21.0
     - 10 at least
   * - output-stage phase margin, deg (tia_loop)
     - schematic
     - 75.4
     - 77.9
     - 68.6
     - 55 at least
   * - input-loop phase margin, deg (rgc_loop)
     - schematic
     - 85.4
     - 80.5
     - 92.0
     - 55 at least
   * - clamped level with 5 mV of offset, mV (clamp)
     - schematic
     - 13.0
     - 24.4
     - 6.7
     - 50 at most
   * - f0 of the core alone, kHz (core)
     - extracted
     - 19.92
     - 19.51
     - 19.67
     - 14 to 26

At tt only, with the core extracted: input-referred noise 137.3 pA over 1 kHz
to 100 kHz (noise), which gives 49.8 dB of dynamic range for a 120 nA p-p tone,
and a supply current of 20.6 uA with I_B excluded (supply). Over the 30
mismatch samples (ac, extracted) f0 ranges from 16.79 kHz to 22.79 kHz and Q
from 1.88 to 2.19.

The stretch goals are not met: THD is -37.3 dBc against -46 dBc, and the
dynamic range 49.8 dB against 54 dB.

The transimpedance over I_B and the Q settings comes from the model bench's
transistor runs at tt (extracted), with the model's response dashed.

.. image:: transimpedance.png

Noise
-----

The noise bench is a .noise estimate of the released channel with the
photocurrent noiseless. Grouped by block, the input-referred contributions over
1 kHz to 100 kHz are (tt, core extracted):

.. list-table::
   :header-rows: 1

   * - Block
     - pA rms
   * - lbp_core
     - 118.7
   * - rgc_input
     - 51.6
   * - qbias_bank
     - 41.1
   * - tia_out
     - 15.7
   * - total
     - 137.3

Most of the core's share is the shot noise of the loop devices, the input
diode and the output copy of y1 first, which only a larger integrator current
lowers.

.. image:: noise.png

Whole channel
-------------

The channel bench runs the IP with its controller as kit cells: power-down
until en rises at 5 us, the start-up sequence, release, and a 20 nA p-p tone
at 20 kHz on 100 nA of background, with a 1 MHz clock of 0.5 ns edges through
1 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure (channel)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - release, us
     - 528.5
     - 528.5
     - 527.5
     -
   * - rising clock edges from bias_ok to release
     - 514
     - 514
     - 514
     - 513 to 515
   * - transimpedance at 20 kHz, MOhm
     - 4.58
     - 4.62
     - 4.44
     - 4 to 6 at tt
   * - output after release, less half the supply, mV
     - 11.2
     - 5.5
     - 14.3
     - -100 to 100
   * - transimpedance over the first two periods, MOhm
     - 4.40
     - 4.36
     - 4.29
     - 4 to 6 at tt
   * - largest error over the first 50 us after enable, mV
     - 15.2
     - 33.1
     - 16.0
     -

The bench places step breakpoints in the 2 ns after each rising clock edge,
without which ngspice miscounted the kit cells' counter (see the design notes).

.. image:: channel.png

Behavioural model
-----------------

model/llano_shaper.va is the channel as its equations, from photocurrent to
output:

.. math::

   \frac{v_{out} - v_{dd}/2}{i_{ph}} = Z_T \,
   \frac{(\omega_0/Q)\, s}{s^2 + (\omega_0/Q)\, s + \omega_0^2} \,
   \frac{1}{1 + s/\omega_p}, \qquad
   \omega_0 = 2\pi f_0 (1 + \delta_{f0}) \left(\frac{I_B}{40\ \mathrm{nA}}\right)^{\alpha}

The loop mismatch of one part enters as relative offsets, delta_f0 above and
delta_Q, which multiplies Q by (1 + delta_Q). Both are zero unless set. The
photocurrent's signal part u (the input less its own average below 100 Hz)
drives the bandpass through
u + a2 u^2 + a3 u^3 + d(b2 u^2 + b3 u^3)/dt. The output is held within 0.35 V
of vss and 0.45 V of vdd by a soft limit, and at vdd/2 while the clamp input is
high. pd is held at 0.5 V through 1 kOhm and ib is a 10 MOhm resistor to vss,
from whose voltage I_B is read. The model is continuous in time, so the
controller's sequence is not in it: its clamp input takes the controller's
clamp.

The model bench (``python3 -m llano.model``) runs at each corner on the same
models and netlists as the other benches. It runs the ac, tune and thd benches
and the ac bench at the other Q settings and over ten fixed-seed mismatch
samples, fits f0, Q, Z_T and the pole to the ac sweep from 2 kHz to 200 kHz,
takes alpha from f0 at I_B = 20 nA and 60 nA, and the distortion terms from
the second and third harmonics of the thd bench. It then simulates the
compiled model with those parameters and compares the two responses.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - f0, kHz
     - fit to extracted
     - 19.86
     - 19.30
     - 19.72
   * - Q at setting 10
     - fit to extracted
     - 2.00
     - 1.97
     - 2.02
   * - Q at settings 00, 01, 11
     - fit to extracted
     - 0.48, 0.97, 4.24
     - 0.49, 0.97, 4.15
     - 0.48, 0.98, 4.34
   * - Z_T, MOhm
     - fit to extracted
     - 4.73
     - 4.87
     - 4.53
   * - output pole f_p, kHz
     - fit to extracted
     - 81.6
     - 66.1
     - 104.2
   * - largest error of the fit from 2 kHz to 200 kHz, dB
     - fit to extracted
     - 0.24
     - 0.26
     - 0.21
   * - alpha
     - fit to extracted
     - 0.970
     - 0.969
     - 0.971
   * - sigma of f0 / of Q over ten samples, %
     - extracted
     - 7.5 / 3.6
     - 7.7 / 4.0
     - 7.0 / 3.3
   * - model against transistors at 10 and 40 kHz, dB
     - model
     - 0.002
     - 0.010
     - 0.009
   * - the same at I_B = 20 nA and 60 nA, dB
     - model
     - 0.11
     - 0.11
     - 0.14

The row model_agreement holds the error at 10 and 40 kHz to 1 dB at every
corner. The model's card for each corner is written to
llano_shaper.model in the bench's run folder. The planted damping fault
(the nominal damping group drawn with half its units) moves the model's Q:
the model bench at tt on a copy with that patch fitted Q = 4.27 and
Z_T = 10.1 MOhm, and the q row fails under it in every sign-off run.

Four-tone record
----------------

Four tones of 30 nA p-p each at 10, 20, 40 and 80 kHz on 100 nA of background
run through the model for 2 ms after 1 ms of settling. Every product falls on
a multiple of 10 kHz, so the record reads the lines from 10 kHz to 200 kHz and
gives the largest line that is not a tone against the largest tone (20 kHz, at
f0). Products that coincide with a tone, such as 20 - 10 or 2 x 40, are not
separable from it. At tt the same record on the transistors over 200 us
checks the model's claim.

.. list-table::
   :header-rows: 1

   * - Largest product, dBc (model bench)
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - model, 2 ms
     - model
     - -61.1
     - -61.5
     - -60.1
   * - transistors, 200 us
     - extracted
     - -61.4
     - not run
     - not run

The model gives the largest product and most lines within 3 dB of the
transistors, but it puts the lines at 30 kHz and 60 kHz 17 dB and 19 dB low. Each is a
sum and a difference product of opposite sign, which cancel in the model's
input terms but not in the input mirror, whose distortion depends on the
current's recent past (design notes, Model).

.. image:: fourtone.png

Controller
----------

llano_ctrl is synthesised from rtl/llano_ctrl.sv by Yosys to
sky130_fd_sc_hd cells. The channel bench runs that netlist at transistor level.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Value
     - Limit
   * - failed checks of the controller bench, RTL and gates (logic_tb)
     - 0
     - 0
   * - unknown outputs after power-up with en high and bias_ok low, RTL and
       gates (logic_reset)
     - 0
     - 0
   * - worst setup slack, slow and fast, 5% derate, ns (logic_flow)
     - 9.054
     - 0 at least
   * - worst hold slack, slow and fast, 5% derate, ns (logic_flow)
     - 0.113
     - 0 at least
   * - routing and antenna violations (logic_flow)
     - 0
     - 0

The controller bench (tb/llano_ctrl_tb.sv) compares every output with its own
table of the sequence on both sides of clocks 256, 448, 480 and 512, at each
qsel setting, with a qsel change in each phase, en dropped at clock 300, en
high through power-up with bias_ok low, and the clock stopped at clock 470 for
200 us. It runs on the RTL and on the gate netlist with the kit's cell models.

The flow is the kit's OpenROAD flow for the sky130hd platform
(flow/config.mk, flow/llano_ctrl.sdc), timed after routing at the slow
(ss, 100 C, 1.60 V, maximum wiring) and fast (ff, -40 C, 1.95 V, minimum
wiring) corners, one at a time, with the clock at 1.1 MHz. en, bias_ok and
qsel are asynchronous and bounded to 10 ns. The worst setup slack is that
bound on en to bias_en; between registers it is 903.9 ns at slow. The worst hold
slack is between the qsel synchroniser's stages at the fast corner.

.. list-table::
   :header-rows: 1

   * - Routed controller (logic_flow)
     - Value
   * - die
     - 60 um by 60 um (core area 48.8 um by 49.0 um)
   * - standard cells, without taps and fill
     - 101 (77 after synthesis, with port buffers, clock buffers and hold delay cells added by the flow)
   * - cell area
     - 1206 um2
   * - setup slack slow / fast, ns
     - 9.054 / 9.643
   * - hold slack slow / fast, ns
     - 0.594 / 0.113

.. image:: llano_ctrl_layout.png

Layout
------

The bandpass core is drawn by ``layout/lbp_core.py`` (gdstk) and checked by
``signoff run signoff/lbp_core.toml``: zero DRC errors in Magic's full rules
and in the kit's KLayout deck, an LVS match in netgen, and the core bench on the
extracted netlist. The loop devices are 10 um fingers in pairs that share a
drain, mirrored about each island's centre with dummy fingers at the row ends.
One deep n-well holds five p-well islands, one for each source net (vlo, n1,
n2, h1, h2), each tied to its source. The two integrating capacitors are one
array of column-interleaved units inside a ring of dummies. The core occupies
522 um by 362 um (0.189 mm2). Area is reported only.

.. image:: lbp_core_layout.png

The other analog blocks are not drawn, and their schematics carry estimated
junction and wire loads. The routed controller is a block of its own and is not
placed beside the core.

Crossings
---------

``make crossings`` runs each block's shortest bench at slow and cold with low
passives, at fast and hot at 1.7 V with high passives, and at ff_hot, with the
ac bench at each Q setting, I_B of 20 nA and 60 nA and backgrounds of 20 nA and
160 nA. The figures are in the crossings record (doc/crossings.rst), misses
included.

Limitations
-----------

In power-down the booster of rgc_input has no bias, so its output floats and
the photocurrent still reaches the core's input. The output is held by the
clamp divider meanwhile.

The lossless section has a second stable state, with c2 near the follower's
source n2 and the lossless sink in triode. The reset sequence precharges both
capacitors to the quiescent level, and the release reached the intended state
in every run that was checked, but a disturbance that drives c2 down to n2
would hold the filter there until the next enable. The design notes give the
details.

The plots are written by ``doc/plots.py`` from the run folders of the last
``signoff run``.
