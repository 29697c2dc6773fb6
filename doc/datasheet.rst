llano-shaper datasheet
======================

llano-shaper is a current-mode log-domain bandpass shaper for a photodiode
channel on SKY130 at 1.8 V. It takes the photocurrent of a photodiode with
3 pF of junction capacitance on a background of 20 nA to 160 nA and hands a
bandpass-shaped voltage at mid-supply to the chip's ADC, with about 5 MOhm of
transimpedance at f0 = 20 kHz.

Figures come from three kinds of simulation, and every table marks which.
"extracted" figures are transistor-level runs of the whole analog channel with
the bandpass core, the input stage and the output stage extracted from their
layouts (capacitance only, by signoff's Magic extraction) and the bias bank as
its schematic, the hand-written SPICE with estimated wire loads. A block's own
figures name the block extracted (extracted core, input or output). "model" figures come from the Verilog-A model
(model/llano_shaper.va, compiled by OpenVAF) with parameters fitted to the
transistor runs of the same corner. The controller's figures come from Icarus
and from the kit's OpenROAD flow.

Every figure is from one clean-clone run of ``bash .ci/run``, which runs
``signoff run signoff/llano_shaper.toml`` and the other configurations (commit
0a0acde), or from ``make mismatch-ends`` and ``make crossings`` at the same
commit where the text says so. Each figure names its
bench, and ``make bench-NAME CORNER=...`` runs that bench alone. Unless a
table says otherwise the benches run at I_B = 40 nA, Q setting 10 and 100 nA
of background.

Operation
---------

The photocurrent enters rgc_input, a regulated-cascode input whose booster
holds the photodiode node at 0.42 V to 0.58 V. A pmos mirror copies the
photocurrent, together with the constant offset c0 = 48 I_B/17 that keeps the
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

with I_int = 128 I_B/17, I_q = 64 I_B/17 and C = 61.8 pF. Each charge current reaches
its capacitor through a pfet_01v8_lvt mirror held in strong inversion. The current from the input to
y1 is a bandpass of centre frequency 1/(2 pi tau) and peak gain Q. Q is
I_int/idamp, set by the damping current that the bias bank selects.

tia_out subtracts isub = I_q from y1 and converts the difference with a Miller
two-stage amplifier and R_f = 2.5 MOhm (res_high_po) in parallel with 0.84 pF,
a pole at 75 kHz. vmid comes from an always-on divider and a second divider
gives the tap that holds the output while clamped, both decoupled to both
rails. While clamped the second stage's gate is tied to its bias replica, so
the output stage comes up with its sink at enable.

qbias_bank derives every current from I_B. A pmos diode of 34 units, fed
with 8 I_B through wide nmos units (w=4 l=8) that keep the ratio's mismatch
low, sets one gate line for the pmos outputs, each a whole number of units at
4 I_B/17. The line is filtered at about 190 Hz by a 50 MOhm subthreshold
resistor and 16 pF, and the filter is bypassed while byp is high. bias_ok
compares the I_B copy with a keeper of the same unit device, copied from a
reference fed by 5 MOhm, and rises at about 10 nA.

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
     - vdd CMOS
     - asynchronous enable, active high; raised once vdd is within 1.7 V to
       1.9 V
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
       that below 40 nA and 2/Q times it at Q = 4; on 100 nA of background,
       the THD row's condition; on a lower background THD rises, and on
       60 nA, where 120 nA p-p just fits, it fails -34 dBc

The benches run at three corners: tt (tt, 1.8 V, 27 C, typical passives),
ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V,
70 C, resistors and capacitors low). The mismatch runs draw 30 fixed-seed
samples of every device's mismatch at tt, and at the two crossings where
temperature and capacitance move f0 the same way: ss_hot (ss, 1.7 V, 70 C,
resistors and capacitors high) and ff_cold (ff, 1.9 V, 0 C, resistors and
capacitors low).

Start-up sequence
-----------------

While en or bias_ok is low the controller holds rst, clamp and byp high and
selects the Q = 0.5 damping. bias_ok rises once I_B exceeds 9.8 nA at tt,
7.9 nA at ss_cold and 12.4 nA at ff_hot (bias_ok bench), and it is held low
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
   * - 256 to 383
     - low
     - Q = 0.5
     - high
     - high
   * - 384 to 479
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
conditions. The sequence does not watch the supply, so en must rise only once
vdd is within its range. With en tied high through a slow supply ramp, ready
can rise before the supply is in range while the output is still far from half
the supply, and that case fails.

Between enable and release the clamped output stays within 17.8 mV of half the
supply at tt, 9.2 mV at ss_cold and 16.0 mV at ff_hot, the worse of I_B = 40
nA and 20 nA, and at I_B = 20 nA bias_ok does not fall once it has risen.
bias_ok rises 17 to 19 us after en at I_B = 40 nA and 37 to 38 us after it at
20 nA. After release y1 is within 0.6%, 2.3% and 2.9% of I_q, and the net
charge current into C2 is below 0.6% of the lossless sink, the worse of I_B =
40 nA and 20 nA in each case.

Performance
-----------

Each row is at the three corners, with the core, the input stage and the
output stage extracted.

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
     - 19.17
     - 18.44
     - 19.26
     - 14 to 26
   * - Q at setting 10 (ac)
     - extracted
     - 1.99
     - 1.97
     - 2.01
     - 1.6 to 2.4
   * - peak transimpedance, MOhm (ac)
     - extracted
     - 4.60
     - 4.67
     - 4.47
     -
   * - f0(60 nA)/f0(20 nA) (tune)
     - extracted
     - 2.818
     - 2.798
     - 2.837
     - 2.7 to 3.3
   * - THD, 120 nA p-p at 10 kHz, dBc (thd)
     - extracted
     - -38.0
     - -38.4
     - -37.5
     - -34 at most
   * - gain spread over background, dB (background)
     - extracted
     - 0.005
     - 0.013
     - 0.006
     - 1 at most
   * - class-A margin at Q = 2 / Q = 4, % (fullscale)
     - extracted
     - 28.5 / 24.7
     - 31.7 / 30.7
     - 26.7 / 24.6
     - 10 at least
   * - output-stage phase margin, deg (tia_loop)
     - extracted output
     - 73.3
     - 76.0
     - 70.2
     - 55 at least
   * - input-loop phase margin, deg (rgc_loop)
     - extracted input
     - 82.5
     - 77.1
     - 89.9
     - 55 at least
   * - clamped level with 5 mV of offset, mV (clamp)
     - extracted output
     - 13.1
     - 10.0
     - 17.4
     - 50 at most
   * - f0 of the core alone, kHz (core)
     - extracted core
     - 19.37
     - 18.68
     - 19.41
     - 14 to 26

The stage rows come from the stage alone: tia_loop, rgc_loop and clamp run
the output or input stage's extracted netlist on its own, and core the core's.
The loop benches break the loop at the gate of the stage's amplifying input
(the only gate on isig or on pd), which the extracted netlist keeps as a net,
and inject a voltage and a current across the break. The clamp bench puts its
5 mV of offset in series with the same gate.

At tt only, with the three blocks extracted: input-referred noise 135.0 pA
over 1 kHz to 100 kHz (noise), which gives 49.9 dB of dynamic range for a
120 nA p-p tone, and a supply current of 21.7 uA with I_B excluded (supply).

Over 30 mismatch samples (ac, extracted) f0 and Q stay within their rows at
the three corners where the mismatch runs:

.. list-table::
   :header-rows: 1

   * - Corner (configuration)
     - f0 over 30 samples, kHz
     - Q over 30 samples
     - f0 over 100 samples, kHz (make mismatch-ends)
   * - tt (llano_shaper)
     - 18.46 to 19.85
     - 1.86 to 2.11
     - not run
   * - ss_hot: ss, 1.7 V, 70 C, passives high (llano_ends)
     - 14.36 to 15.31
     - 1.83 to 2.06
     - 14.36 to 15.31 (sigma 1.5%)
   * - ff_cold: ff, 1.9 V, 0 C, passives low (llano_ends)
     - 22.97 to 24.87
     - 1.89 to 2.16
     - 22.97 to 24.87 (sigma 1.8%)
   * - limit
     - 14 to 26
     - 1.6 to 2.4
     - 14 to 26

The stretch goals are not met: THD is -38.0 dBc at tt against -46 dBc, and the
dynamic range 49.9 dB against 54 dB.

The transimpedance over I_B and the Q settings comes from the model bench's
transistor runs at tt (extracted), with the model's response dashed.

.. image:: transimpedance.png

Noise
-----

The noise bench is a .noise estimate of the released channel with the
photocurrent noiseless. Grouped by block, the input-referred contributions over
1 kHz to 100 kHz are (tt, three blocks extracted):

.. list-table::
   :header-rows: 1

   * - Block
     - pA rms
   * - lbp_core
     - 116.9
   * - rgc_input
     - 50.7
   * - qbias_bank
     - 39.8
   * - tia_out
     - 15.7
   * - total
     - 135.0

Most of the core's share is the shot noise of the loop devices, the input
diode and the output copy of y1 first, which only a larger integrator current
lowers.

.. image:: noise.png

Whole channel
-------------

The channel bench runs the IP with its controller as kit cells: power-down
until en rises at 5 us, the start-up sequence, release, and a 20 nA p-p tone
at 20 kHz on 100 nA of background, with a clock of 0.5 ns edges through
1 kOhm at 1.1 MHz, the top of its range, which leaves the least time to settle
before release. The run ends two tone periods after release, and the
transimpedance and the output level are taken over those two periods.

.. list-table::
   :header-rows: 1

   * - Figure (channel)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - release, us
     - 489.6
     - 490.5
     - 488.7
     -
   * - rising clock edges from bias_ok to release
     - 514
     - 514
     - 514
     - 513 to 515
   * - transimpedance at 20 kHz over the two periods after release, MOhm
     - 4.26
     - 4.21
     - 4.17
     - 4 to 6 at tt
   * - output after release, less half the supply, mV
     - 11.5
     - 6.1
     - 14.5
     - -100 to 100
   * - largest error over the first 50 us after enable, mV
     - 0.35
     - 0.17
     - 2.6
     -

The bench places step breakpoints in the 2 ns after each rising clock edge,
without which ngspice miscounted the kit cells' counter (see the design notes).

.. image:: channel.png

Overload recovery
-----------------

The channel recovers by itself from an overload of its input, with no
enable cycle. Each follower sink of the core has a 27 kOhm limiter in its
source, so that an overload which takes a state current through zero cannot
leave a section latched, and a source follower holds the loops' common rail
vlo when a fast change of background pulls on it.

The overload bench releases the analog channel from its reset state and then
applies one of four events. Two are photocurrent pulses from 20 nA to 620 nA,
ten times the full-scale amplitude, for 25 us and 100 us with 1 us edges at
I_B = 40 nA and Q = 2. Two are background steps in 1 us from 160 nA to 20 nA
and from 20 nA to 160 nA at I_B = 20 nA and Q = 4. Each figure is the worst of
the events it applies to (three blocks extracted).

.. list-table::
   :header-rows: 1

   * - Figure (overload)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - output 1 ms after the event, from its level before, mV
     - 1.10
     - 0.61
     - 1.19
     - 20 at most
   * - y1 1 ms after the event, from I_q, %
     - 0.65
     - 2.44
     - 2.60
     - 5 at most
   * - largest excursion of vlo on a background step, mV
     - 69.2
     - 61.3
     - 71.3
     - 100 at most
   * - time until the output stays within 20 mV of its level before, us
     - 392
     - 405
     - 393
     -

The pulses settle within 190 us and the background steps within 410 us, the
longer time being the envelope of the Q = 4 setting at I_B = 20 nA.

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
models and netlists as the other benches, and takes the model's parameters
from the block benches at I_B = 40 nA: f0, Q and the peak current gain from the
core bench (lbp_core alone, with its bias currents made by a copy of the
bank's reference pair, pmos diode and output units, from its -3 dB edges), the input stage's current
gain from the rgc bench, and R_f's transimpedance and the output pole from the
tia bench. Z_T is the product of the three gains. alpha comes from the
channel's tune bench (f0 at I_B = 20 nA and 60 nA), the distortion terms from
the second and third harmonics of the thd bench, and the loop mismatch from
the core bench over ten fixed-seed samples, which draw the mismatch of its
copy of the bank's reference chain too. The bench then simulates the
compiled model and compares it with the channel's ac bench at 10 kHz and
40 kHz. The model fitted to the channel's own ac sweep, which the bench used
before the stages had benches of their own, is kept beside it as a record.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - f0, kHz (core alone)
     - extracted core
     - 19.37
     - 18.68
     - 19.41
   * - Q at setting 10 (core alone)
     - extracted core
     - 1.98
     - 1.96
     - 2.00
   * - peak current gain of the core
     - extracted core
     - 1.888
     - 1.798
     - 1.987
   * - current gain of the input stage
     - extracted input
     - 0.990
     - 0.981
     - 0.999
   * - transimpedance of the output stage, MOhm
     - extracted output
     - 2.522
     - 2.742
     - 2.278
   * - output pole f_p, kHz
     - extracted output
     - 75.3
     - 61.6
     - 94.7
   * - Z_T assembled, MOhm
     - extracted blocks
     - 4.71
     - 4.84
     - 4.52
   * - Q at settings 00, 01, 11 (channel ac)
     - extracted
     - 0.48, 0.97, 4.22
     - 0.48, 0.96, 4.12
     - 0.48, 0.97, 4.33
   * - alpha (channel tune)
     - extracted
     - 0.958
     - 0.956
     - 0.960
   * - sigma of f0 / of Q over ten core samples, %
     - extracted core
     - 1.6 / 4.4
     - 1.7 / 4.6
     - 1.5 / 4.0
   * - model against the channel at 10 and 40 kHz, dB
     - model
     - 0.08
     - 0.11
     - 0.07
   * - the same at I_B = 20 nA and 60 nA, dB
     - model
     - 0.14
     - 0.14
     - 0.16
   * - record: fitted f0, kHz
     - fit to extracted
     - 19.28
     - 18.60
     - 19.33
   * - record: fitted Q
     - fit to extracted
     - 1.99
     - 1.97
     - 2.01
   * - record: fitted Z_T, MOhm
     - fit to extracted
     - 4.74
     - 4.87
     - 4.55
   * - record: fitted f_p, kHz
     - fit to extracted
     - 78.3
     - 63.2
     - 99.8
   * - record: fitted model against the channel at 10 and 40 kHz, dB
     - fit to extracted
     - 0.002
     - 0.006
     - 0.005

The row model_agreement holds the error at 10 and 40 kHz to 1 dB at every
corner. The model's card for each corner is written to llano_shaper.model in
the bench's run folder. The planted damping fault (the nominal damping group
drawn with half its units) moves the model's Q: the model bench at tt on a
copy with that patch fitted Q = 4.27 and Z_T = 10.1 MOhm with the core before
its limiters and with the fitted model (not rerun since), and the q row fails
under it in every sign-off run.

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
   * - model assembled from the block benches, 2 ms
     - model
     - -60.9
     - -61.1
     - -59.9
   * - transistors, 200 us
     - extracted
     - -60.7
     - not run
     - not run

In the record made with the core before its limiters, the model gave the
largest product and most lines within 3 dB of the transistors, but put the
lines at 30 kHz and 60 kHz 17 dB and 19 dB low. The lines have not been
compared line by line since. Each of those two is a sum and a difference
product of opposite sign, which cancel in the model's input terms but not in
the input mirror, whose distortion depends on the current's recent past
(design notes, Model).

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
     - 9.047
     - 0 at least
   * - worst hold slack, slow and fast, 5% derate, ns (logic_flow)
     - 0.112
     - 0 at least
   * - routing and antenna violations (logic_flow)
     - 0
     - 0

The controller bench (tb/llano_ctrl_tb.sv) compares every output with its own
table of the sequence on both sides of clocks 256, 384, 480 and 512, at each
qsel setting, with a qsel change in each phase, en dropped at clock 300, en
high through power-up with bias_ok low, and the clock stopped at clock 470 for
200 us. It runs on the RTL and on the gate netlist with the kit's cell models.

The flow is the kit's OpenROAD flow for the sky130hd platform
(flow/config.mk, flow/llano_ctrl.sdc), timed after routing at the slow
(ss, 100 C, 1.60 V, maximum wiring) and fast (ff, -40 C, 1.95 V, minimum
wiring) corners, one at a time, with the clock at 1.1 MHz. en, bias_ok and
qsel are asynchronous and bounded to 10 ns. The worst setup slack is that
bound on en to bias_en. The worst hold slack is at the fast corner.

.. list-table::
   :header-rows: 1

   * - Routed controller (logic_flow)
     - Value
   * - die
     - 60 um by 60 um (core area 48.8 um by 49.0 um)
   * - standard cells, without taps and fill
     - 100 (72 after synthesis, with port buffers, clock buffers and hold delay cells added by the flow)
   * - cell area
     - 1190 um2
   * - setup slack slow / fast, ns
     - 9.047 / 9.641
   * - hold slack slow / fast, ns
     - 0.591 / 0.112

.. image:: llano_ctrl_layout.png

Layout
------

Three of the four analog blocks are drawn by gdstk scripts (``layout/``) and
checked alone by their own configurations (``signoff run
signoff/CELL.toml``): zero DRC errors in Magic's full rules and in the kit's
KLayout deck, an LVS match in netgen, and the block's own bench on the
extracted netlist. The bias bank is not drawn yet and keeps its estimated wire
loads. Area is reported only.

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - Area, mm2
     - Wiring capacitance, fF
     - Own bench on the extracted netlist
   * - lbp_core
     - 526 x 362
     - 0.190
     - 9387
     - core: f0 of the core alone, 18.68 to 19.41 kHz
   * - tia_out
     - 334 x 150
     - 0.050
     - 1497
     - tia: phase margin, 70.2 to 76.0 deg
   * - rgc_input
     - 50 x 34
     - 0.0017
     - 133
     - rgc: phase margin, 77.1 to 89.9 deg

In the core the loop devices are 10 um fingers in pairs that share a drain,
mirrored about each island's centre with dummy fingers at the row ends. One
deep n-well holds five p-well islands, one for each source net (vlo, n1, n2,
h1, h2), each tied to its source. The two integrating capacitors are one array
of column-interleaved units inside a ring of dummies. The follower sinks with
their limiters, the vlo follower and its replica sit in the substrate row
beside xm_lo.

.. image:: lbp_core_layout.png

In the output stage the input pair sits in a p-well island of its own, tied to
the tail, in AABBBBAA order, and the mirror load in ABBA order at the output
device's finger width. R_f is a serpentine of 32 straight res_high_po strips,
and the vmid and clamp-tap dividers are interleaved and folded so that the
halves of each divider share a centroid, with dummy strips at the array's
ends. The decoupling capacitors have their bottom plates on the rails, and
the Miller and feedback capacitors share a plate on out.

.. image:: tia_out_layout.png

In the input stage the photocurrent mirror is drawn ABBA in 5 um fingers with
dummies, the booster's ten load units sit five either side of the bias diode,
and boost runs on a short trunk of its own over the booster, since each
femtofarad there costs about 0.4 deg of loop margin.

.. image:: rgc_input_layout.png

Each block's configuration plants one layout fault that LVS must catch: the n2
island's taps on the n1 track (lbp_core), one R_f segment of four strips left
out (tia_out), and the mirror's finger pattern with three pairs on the copy
(rgc_input). The routed controller is a block of its own and is not placed
beside the analog blocks.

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

The input stage's incremental current gain over 20 nA to 220 nA is 2.1% from
unity at ss_cold on its extracted netlist (rgc bench), against 1.8% on the
schematic, because the mirror's 5 um fingers fall in another width bin of the
kit's models. The channel's gain over background, which the specification
bounds, moves by 0.013 dB.

The plots are written by ``doc/plots.py`` from the run folders of the last
``signoff run``.
