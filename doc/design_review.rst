Design review
=============

The plan was reviewed twice before the circuits were built, by reading the
specification and the plan and working each case through by hand. The first
round found R1 to R10 and the plan was fixed before design started. The second
round found S1 to S3, which were built into the first cut. A review of the
first cut, which read its netlists and benches and ran them at one corner
each, found R11 to R18. R19 was found in the mismatch run once the core was
drawn. A review of the complete channel, with short transients of the analog
channel at the corners, found R20 to R23, a reading of the model bench found
R29, and a mismatch run at two more corners R30. A review of the plan for the
two-channel version found R24 to R28 before it was designed. Every fix is in
the circuits and benches listed in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lossless state's DC (input DC plus offset less I_q/Q) went negative
       at low background and at Q = 0.5.
     - blocking
     - ioff is the damping share plus c0 and is summed with the photocurrent,
       so the lossless state sits at the background plus c0 at every Q and I_B.
     - ac, background and thd print min_current_na; fullscale prints the
       class-A margin.
   * - R2
     - The noise budget left out the referral of core noise by the state's
       DC over the integrator current, and mirror gain on bias copies.
     - blocking
     - I_int = 8 I_B with 62 pF per integrator, filtered bias line,
       1:1 damping mirror, charge currents taken through followers whose own
       noise is common to both terms of a node, 60 kHz output pole.
     - noise bench (in_noise_pa, dr_db).
   * - R3
     - At I_B = 20 nA or Q = 4 the output state was driven negative by a
       full-scale tone.
     - serious
     - Full scale is stated to scale with I_B/40 nA and with 2/Q above Q = 2.
     - fullscale bench at Q = 4 with a 60 nA p-p tone.
   * - R4
     - A full-scale tone at f0 at ss_cold did not fit a 0.6 V output window.
     - serious
     - tia_out swings 0.35 V to 1.35 V at ss_cold into 5 pF.
     - Swing run of tia_out at ss_cold (design notes); channel bench.
   * - R5
     - 128 clocks of release gap did not cover the settling at low I_B and
       high Q.
     - serious
     - Three phases: precharge for 256 clocks, 128 clocks at the Q = 0.5
       damping, 128 clocks at the selected Q, release at clock 512. The
       split was 192 and 64 clocks until the channel bench ran at 1.1 MHz
       (design notes, Tone envelope at release).
     - channel bench (release_step_mv, zt_release_mohm); controller bench
       checks each phase boundary (logic_bench row).
   * - R6
     - Enable high during power-up left the controller unreset.
     - serious
     - qbias_bank gives bias_ok once I_B flows; the controller clears
       asynchronously on en low or bias_ok low.
     - reset test with en high and bias_ok low at power-up (logic_reset
       row); the controller bench's power-up case (logic_bench row).
   * - R7
     - Nothing drove the output in power-down and early in the reset.
     - serious
     - An always-on res_high_po divider holds out at vdd/2 through a
       transmission gate while clamp is high.
     - channel bench (powerdown_error_mv, enable_error_mv).
   * - R8
     - Leakage of switched-off damping groups moved Q at ff_hot.
     - minor
     - The groups always conduct and are steered to their output or to vss,
       so an off group adds only the leakage of one steering switch.
     - make crossings (doc/crossings.rst), Q at each qsel at I_B = 20 nA and
       60 nA.
   * - R9
     - A booster sized at I_B = 40 nA left 57 degrees at I_B = 20 nA,
       160 nA background and 0 C.
     - minor
     - The booster is sized at I_B = 20 nA, 160 nA background and 0 C.
     - rgc_loop (worst over background and I_B).
   * - R10
     - The port table scaled the output from the core's current, which would
       give 10 MOhm.
     - minor
     - R_f is 2.5 MOhm, for 5 MOhm from the photocurrent at a peak current
       gain of 2.
     - channel_zt row.
   * - S1
     - With the bias filters active when the selected Q is applied, idamp and
       ioff stay near their Q = 0.5 values for milliseconds after release,
       and a qsel change never raises rst.
     - serious
     - The controller drives byp, which bypasses the bias filter from enable
       or a qsel change until clock 480; a qsel change restarts the sequence
       at clock 256. The damping groups are steered at their drains, so no
       discharged gate is switched onto the filtered line.
     - channel bench (zt_release_mohm, the transimpedance over the first two
       periods after release).
   * - S2
     - With c0 = 2 I_B a full-scale tone at f0 on the lowest background takes
       the lossless state below zero at Q = 2.4.
     - serious
     - c0 = 3 I_B, which leaves the lossless state above 20% of its
       quiescent current at Q = 2.4 and at Q = 4.
     - fullscale bench (class_a_q2_pct, class_a_q4_pct).
   * - S3
     - The clamp tied the op-amp's output to its own reference input, so
       offset moved the clamped level far from mid-supply.
     - serious
     - A second divider gives the clamp tap, apart from the one that feeds the
       op-amp's reference input.
     - clamp bench with 5 mV of offset of either sign (clamp_error_mv).
   * - R11
     - bias_ok needed 26 nA to 29 nA of I_B, so at I_B = 20 nA the output was
       never released, and ok_n floated in power-down.
     - blocking
     - Keeper and reference from one nmos unit, a threshold near 10 nA at
       every corner, ok_n held while bias_en is low.
     - bias_ok_threshold row (bias_ok bench); bias_ok_hold row (start-up
       bench at I_B = 20 nA).
   * - R12
     - Every enable pulled the clamped output about 260 mV below mid-supply.
     - serious
     - The second stage's gate is tied to the bias replica while clamped, so
       the output pmos comes up with its sink; the clamp tap and vmid are
       decoupled to both rails.
     - enable_level row (start-up bench, bias from zero).
   * - R13
     - Groups drawn with m = N were simulated with the mismatch of one unit.
     - serious
     - mult = N beside every m = N of a matched group.
     - f0_mismatch and q_mismatch rows; spreads before and after in the
       design notes.
   * - R14
     - The charge cascodes kept 83 mV and 92 mV at ss_cold, I_B = 60 nA and
       160 nA of background.
     - serious
     - The pmos charge mirrors are pfet_01v8_lvt, which lifts their diode
       node by about 0.3 V.
     - ac bench prints cascode_vds_mv; make crossings runs it and THD at
       I_B = 60 nA and 160 nA of background.
   * - R15
     - Start-up was not shown, and the ss_cold figures depended on .nodeset.
     - serious
     - A start-up bench from a supply ramp with no initial guesses; the
       operating-point benches take their guesses from a release transient
       and print y1 against I_q.
     - startup_y1 and startup_balance rows (start-up bench).
   * - R16
     - The whole channel never released at ss_cold and ff_hot.
     - blocking
     - The miscounts came from ngspice's step control through the clock
       edges, not from the circuit. The benches clock the controller with
       0.5 ns edges and five step breakpoints after each rising edge; the
       output is released after 514 clocks at every corner. The attempts
       are in the design notes.
     - channel_mid row at every corner; release_count row (channel bench).
   * - R17
     - Noise had 3.4% of margin before the core was drawn.
     - minor
     - Low-threshold charge mirrors in strong inversion; four attempts in the
       design notes. 137 pA on the extracted core, against 135 pA aimed at.
     - noise row; noise contributions by block (noise bench).
   * - R18
     - f0(60 nA)/f0(20 nA) was 2.79 against 2.7.
     - minor
     - The output pole is raised from 60 kHz to 75 kHz.
     - f0_ratio row (tune bench).
   * - R19
     - The lossless section has a second stable state with c2 near n2, its
       follower off and its sink in triode; Newton reached it from fixed
       guesses in 10 of 30 mismatch samples.
     - serious
     - Removed with R20. The benches still find their operating point from a
       release transient, as the controller releases the channel.
     - overload_y1 row and its planted fault; ``make guess-op`` records 30 of
       30 mismatch samples in the intended state from fixed guesses.
   * - R20
     - A photocurrent pulse to 620 nA for 25 us or 100 us on 20 nA (I_B =
       40 nA, Q = 2) left the lossless section in the second state of R19
       at tt and ss_cold, the output at 1.49 V until the next enable.
     - blocking
     - A 27 kOhm limiter in the source of each follower sink keeps the loop
       currents within reach of the pmos charge mirrors, so the second state
       no longer exists. Five other attempts are in the design notes.
     - overload_out and overload_y1 rows at every corner (overload bench);
       planted fault follower_sink_unlimited; make crossings.
   * - R21
     - vlo fell from 0.354 V to 0.044 V on a background step from 160 nA to
       20 nA in 1 us (I_B = 20 nA, Q = 4), since only a diode drives it.
     - serious
     - A source follower biased from a replica of the rail feeds vlo, and
       the limiters of R20 cut the current that vlo must source by ten.
     - overload_vlo row at every corner (overload bench).
   * - R22
     - The clamp bench measured inside a loop over two transients, so an
       aborted second run would print the first run's value.
     - minor
     - Every vector is destroyed before each run, and the figures are printed
       only when both runs gave values, so an aborted run leaves the row
       without a figure, which fails.
     - clamp bench (clamp_level row).
   * - R23
     - The start-up rows judged y1 and the lossless balance on the I_B =
       40 nA run only.
     - minor
     - Both figures are printed at I_B = 40 nA and 20 nA and the rows take
       the worse.
     - startup_y1 and startup_balance rows.
   * - R29
     - The model's f0, Q, peak and output pole were fitted to the channel's
       own ac sweep and then compared with that sweep, so model_agreement
       measured the residual of the fit.
     - minor
     - The model is assembled from the block benches at the same corner: f0,
       Q and the peak gain from the core bench, the input stage's current
       gain from the rgc bench, R_f's transimpedance and the output pole from
       the tia bench. The fitted model is kept as a record beside it.
     - model_agreement row on the assembled model (model bench, three
       corners).
   * - R30
     - f0 left 14 to 26 kHz over mismatch at ss, 1.7 V, 70 C and ff, 1.9 V,
       0 C.
     - blocking
     - Wide nmos reference pair; 34-unit pmos diode at 8 I_B.
     - f0_mismatch and q_mismatch (llano_ends).
   * - R24
     - With the tone far from f0 the Q trim followed the f trim's dither and
       missed by 3% to 7%, since the f trim moved the in-phase decision 87
       times more than the Q trim did.
     - blocking
     - The tone is f_clk/N, with N stepped up from 25 until A's lag from the
       tone's edge to its crossing is about 20 deg, which puts the tone within
       about 10% of A's f0 before the updates start.
     - llano_track's search and the logic bench's cases at 10, 20 and 30 kHz
       (logic_dual). The tracking bench's cases at I_B = 20, 40 and 60 nA and
       qsel 11 (make track) have not run to completion, and the model's record
       at the hot low-supply crossing is not built.
   * - R25
     - ready rose into the ringing that the tone leaves at Q = 4.
     - serious
     - After tracking the outputs are clamped again and the sequence reruns
       from clock 256 with the codes held; cal does the same.
     - llano_dual_ctrl and the logic bench's rerun, cal and qsel cases
       (logic_dual). The tracking bench's output step at release (make track)
       has not run to completion.
   * - R26
     - A gain difference between the channels reads as a Q difference, and the
       plan allowed 2% of gain difference in the compared path.
     - serious
     - R_f and the output copies of the two channels are to be drawn
       interleaved across both to 0.3% sigma; the schematics are identical.
     - the tracking bench prints the gain difference beside f0 and Q, but
       has not run to completion; the mismatch run over 30 samples and the
       drawn version are not built.
   * - R27
     - The f trim's range of 25% did not cover the f0 mismatch between two
       parts (36% for the worst pair of 30 samples).
     - serious
     - The f trim is 7 bits over -45% to +45% (0.70% steps), the Q trim
       6 bits over -25% to +25%. As built they reach -44.3% and +44.2%, and
       -24.8% and +24.1%.
     - trim bench (range, steps and monotonicity of both trims, llano_dual
       configuration); tracking from both rails is not built.
   * - R28
     - A photocurrent difference coherent with the tone biases Q like a gain
       error, and a full-scale signal on the tone clips at Q = 4.
     - serious
     - The tone is I_B/2 p-p at Q = 4 (half), tracking needs quiet inputs,
       and cal drops ready before it tracks again.
     - the tracking bench's recorded case with 0.25 nA of coherent difference
       (make track, not run yet).
