llano-shaper datasheet
======================

llano-shaper is a current-mode log-domain bandpass shaper for a photodiode
channel on SKY130 at 1.8 V. It takes the photocurrent of a photodiode with
3 pF of junction capacitance on a background of 20 nA to 160 nA and hands a
bandpass-shaped voltage at mid-supply to the chip's ADC, with about 5 MOhm of
transimpedance at f0 = 20 kHz.

Every figure in this document comes from simulation of the schematic: the
hand-written SPICE of each block with estimated junction and wire loads, the
controller as sky130_fd_sc_hd cells at transistor level. The core is not drawn
yet, so no figure is extracted, and no behavioural model exists yet. Each
figure names the bench that made it. Unless stated otherwise the benches ran
under ``signoff run signoff/llano_shaper.toml`` at the typical corner (tt,
1.8 V, 27 C), at I_B = 40 nA, Q setting 10 and 100 nA of background.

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

with I_int = 8 I_B, I_q = 4 I_B and C = 61.8 pF. The current from the input to
y1 is a bandpass of centre frequency 1/(2 pi tau) and peak gain Q. Q is
I_int/idamp, set by the damping current that the bias bank selects.

tia_out subtracts isub = I_q from y1 and converts the difference with a Miller
two-stage amplifier and R_f = 2.5 MOhm (res_high_po) in parallel with 1.06 pF,
a pole at 60 kHz. vmid comes from an always-on divider; a second divider gives
the tap that holds the output while clamped.

qbias_bank derives every current from I_B. Its pmos outputs share one gate
line filtered at about 190 Hz by a 50 MOhm subthreshold resistor and 16 pF;
the filter is bypassed, and a fast-start branch pulls the line within about
60 us, while byp is high.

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
14.2 mV of half the supply at tt, 26.3 mV at ss_cold and 18.6 mV at ff_hot,
the worse of I_B = 40 nA and 20 nA, and at I_B = 20 nA bias_ok does not fall
once it has risen.

Performance
-----------

Figures at the three corners of the specification (tt; ss_cold: ss, 1.7 V,
0 C, passives high; ff_hot: ff, 1.9 V, 70 C, passives low), schematic.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - f0, kHz (ac)
     - 20.1
     - 19.3
     - 20.2
     - 14 to 26
   * - Q at setting 10 (ac)
     - 2.00
     - 1.99
     - 2.02
     - 1.6 to 2.4
   * - peak transimpedance, MOhm (ac)
     - 4.48
     - 4.52
     - 4.38
     -
   * - f0(60 nA)/f0(20 nA) (tune)
     - 2.81
     - 2.79
     - 2.83
     - 2.7 to 3.3
   * - THD, 120 nA p-p at 10 kHz, dBc (thd)
     - -36.3
     - -36.6
     - -35.9
     - -34 at most
   * - gain spread over background, dB (background)
     - 0.05
     - 0.10
     - 0.06
     - 1 at most
   * - class-A margin at Q = 2 / Q = 4, % (fullscale)
     - 33 / 23
     - 38 / 36
     - 35 / 24
     - 10 at least
   * - output-stage phase margin, deg (tia_loop)
     - 75.6
     - 78.0
     - 68.6
     - 55 at least
   * - input-loop phase margin, deg (rgc_loop)
     - 85.4
     - 80.5
     - 92.0
     - 55 at least

At tt only: input-referred noise 144.9 pA over 1 kHz to 100 kHz (noise), which
gives 49.3 dB of dynamic range for a 120 nA p-p tone, and a supply current of
20.4 uA with I_B excluded (supply). Over 30 fixed-seed mismatch samples at tt
(ac) f0 ranges from 16.2 kHz to 23.5 kHz and Q from 1.74 to 2.34.

The stretch goals are not met: THD is -36 dBc against -46 dBc, and the dynamic
range 49.3 dB against 54 dB.

.. image:: transimpedance.png

Noise
-----

The noise bench is a .noise estimate of the released channel with the
photocurrent noiseless. Grouped by block, the input-referred contributions over
1 kHz to 100 kHz are (tt, schematic):

.. list-table::
   :header-rows: 1

   * - Block
     - pA rms
   * - lbp_core
     - 127.8
   * - rgc_input
     - 51.7
   * - qbias_bank
     - 41.3
   * - tia_out
     - 10.1
   * - total
     - 144.9

In the core the input diode, the output copy of y1, the charge devices and the
quiescent reference each contribute 35 pA to 55 pA, about a third of it flicker
noise. Note that noise is close to its limit of 150 pA, which leaves little
room for the extracted layout.

.. image:: noise.png

Whole channel
-------------

The channel bench runs the IP with its controller as kit cells: power-down
until en rises at 5 us, the start-up sequence, release, and a 20 nA p-p tone
at 20 kHz on 100 nA of background. At tt the output is released at 528.5 us.
From 100 us after release the transimpedance at 20 kHz is 4.46 MOhm and the
output sits 31 mV above half the supply; over the first two periods after
release the transimpedance is 4.30 MOhm, and the step at release is 14.4 mV.
In power-down the output stays within 0.2 mV of half the supply, and over the
first 50 us after enable within 15.2 mV.

At ss_cold and ff_hot the transistor-level controller did not release the
output within the 820 us of the run, although the bias came up and the counter
ran; the gate netlist releases at clock 512 in Icarus. This is an open item of
the sign-off, and the output level after release is not measured at those
corners.

.. image:: channel.png

Limitations
-----------

In power-down the booster of rgc_input has no bias, so its output floats and
the photocurrent still reaches the core's input. The output is held by the
clamp divider meanwhile.

After release the lossy state y1 sits about 7% above I_q at every corner (ac
operating point, device currents), which puts the output about 31 mV above
half the supply. The startup bench reads it from node voltages as 5.5% at tt,
8.1% at ss_cold and 2.1% at ff_hot.

The plots are written by ``doc/plots.py`` from the run folders of the last
``signoff run``.
