llano-shaper datasheet
======================

llano-shaper is a current-mode log-domain bandpass shaper for a photodiode
channel on SKY130 at 1.8 V. It takes the photocurrent of a photodiode with
3 pF of junction capacitance on a background of 20 nA to 160 nA and hands a
bandpass-shaped voltage at mid-supply to the chip's ADC, with about 5 MOhm of
transimpedance at f0 = 20 kHz.

Every figure in this document comes from simulation with the bandpass core
extracted from its layout (capacitance only, by signoff's Magic extraction)
and the other blocks as schematics: the hand-written SPICE of each block with
estimated junction and wire loads, the controller as sky130_fd_sc_hd cells at
transistor level. No behavioural model exists yet. Each figure names the bench
that made it, run with ``signoff sim signoff/llano_shaper.toml BENCH``, which
runs the same decks as ``signoff run``. Unless stated otherwise the benches ran
at the typical corner (tt, 1.8 V, 27 C), at I_B = 40 nA, Q setting 10 and
100 nA of background.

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
     - Function
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V
   * - pd
     - analog in
     - photodiode cathode; the IP sources the photocurrent
   * - ib
     - analog in
     - I_B sunk into the IP, 20 nA to 60 nA (40 nA nominal)
   * - out
     - analog out
     - vdd/2 plus the shaped signal, 5 pF load
   * - clk
     - digital in
     - 1 MHz within 10%
   * - en
     - digital in
     - asynchronous enable, active high
   * - qsel[1:0]
     - digital in
     - 00 for Q = 0.5, 01 for 1, 10 for 2 (nominal), 11 for 4
   * - ready
     - digital out
     - high once the output is released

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

Figures at the three corners of the specification (tt; ss_cold: ss, 1.7 V,
0 C, passives high; ff_hot: ff, 1.9 V, 70 C, passives low), core extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - f0, kHz (ac)
     - 19.78
     - 19.15
     - 19.69
     - 14 to 26
   * - Q at setting 10 (ac)
     - 2.00
     - 1.98
     - 2.02
     - 1.6 to 2.4
   * - peak transimpedance, MOhm (ac)
     - 4.59
     - 4.67
     - 4.45
     -
   * - f0(60 nA)/f0(20 nA) (tune)
     - 2.852
     - 2.834
     - 2.871
     - 2.7 to 3.3
   * - THD, 120 nA p-p at 10 kHz, dBc (thd)
     - -37.8
     - -38.1
     - -37.3
     - -34 at most
   * - gain spread over background, dB (background)
     - 0.016
     - 0.003
     - 0.017
     - 1 at most
   * - class-A margin at Q = 2 / Q = 4, % (fullscale)
     - 28.0 / 20.3
     - 30.3 / 24.7
     - 26.0 / 21.0
     - 10 at least
   * - output-stage phase margin, deg (tia_loop)
     - 75.4
     - 77.9
     - 68.6
     - 55 at least
   * - input-loop phase margin, deg (rgc_loop)
     - 85.4
     - 80.5
     - 92.0
     - 55 at least
   * - clamped level with 5 mV of offset, mV (clamp)
     - 13.0
     - 24.4
     - 6.7
     - 50 at most
   * - f0 of the core alone, kHz (core)
     - 19.92
     - 19.51
     - 19.67
     - 14 to 26

At tt only: input-referred noise 137.3 pA over 1 kHz to 100 kHz (noise), which
gives 49.8 dB of dynamic range for a 120 nA p-p tone, and a supply current of
20.6 uA with I_B excluded (supply). Over 30 fixed-seed mismatch samples at tt
(ac) f0 ranges from 16.79 kHz to 22.79 kHz and Q from 1.88 to 2.19.

The stretch goals are not met: THD is -37.3 dBc against -46 dBc, and the
dynamic range 49.8 dB against 54 dB.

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

The other blocks are not drawn. Their schematics carry estimated junction and
wire loads.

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
