Design notes
============

Each entry is a failure met while the channel was designed, with its cause
and the fix that was kept. Figures are from schematic simulations at tt unless
another corner is named or the core is said to be extracted.

Bandpass core
-------------

Followers in triode
   With the state devices' sources on vss, the follower that sets each
   dependent sink sat one gate-source drop below the capacitor node, about
   0 V, and its feedback sink had no headroom. The operating point collapsed
   to a state with every translinear current near zero. Every loop now
   returns to a common rail vlo, an nfet_01v8_lvt diode about 0.38 V above
   vss that carries the loop currents. Every loop crosses vlo once up and once
   down, and the integrating capacitors are tied to vlo, so its movement with
   the signal cancels.

Output DC from drain-bias mismatch
   The quiescent reference was a diode at 0.41 V of drain bias, while the
   matching input stage sat at 0.83 V. DIBL of the l = 2 um devices (about
   7 mV/V in weak inversion) set the lossy state 11% above I_q, which is 55 mV
   at the output after R_f. The lossless sink now compares the lossy state's
   gate voltage with the quiescent diode at matched drain bias, and the output
   copy and the diode both sit near 0.45 V of drain bias. The residual is 3%.

Noise of the first topology
   The first core took each charge current through an input stage of a
   diode, a follower and a current sink, as in the reference's Section 3.1.
   .noise gave 246 pA for the core and bias bank alone. The follower's and the
   sink's noise reached the input multiplied by the ratio of the input stage's
   DC (the photocurrent plus ioff) to I_int, and the 4:1 damping mirror
   multiplied its input noise by 16. Three changes brought the core and bank
   to 134 pA.

   - Every charge current is now taken through the follower of the node it
     charges, and turned into the node by a pmos mirror. The follower's own
     noise is then common to the charge and the coupling term of that node,
     whose DC difference is only the damping current.
   - I_int and C were doubled together (8 I_B and 62 pF), as the plan allows.
   - The damping current comes from the bias bank at its final value through
     a 1:1 mirror.

Drain movement of the charge devices
   THD of the core alone was -34.4 dBc. The charge devices' drains moved with
   the charge current through the pmos mirror diode, and DIBL turned that
   movement into second harmonic. Cascodes biased one gate-source drop above
   vlo hold those drains still, and the core alone reached -37.4 dBc.

Larger loop devices oscillated
   Loop devices of w = 60, l = 3 um, tried to cut flicker noise, put about
   4.5 pF on each follower source node. The follower loop rang and the
   transient showed a 200 nA limit cycle. The loop devices stay at w = 40,
   l = 2 um.

Charge cascodes without headroom at ss_cold
   At ss_cold with I_B = 60 nA and 160 nA of background the charge cascodes
   xm_cc1 and xm_cc2 kept 83 mV and 92 mV of drain-source voltage, below
   4 kT/q, because the pmos charge mirror's diode (w = 16, l = 1) dropped
   1.03 V from the 1.7 V supply. The charge mirrors are now pfet_01v8_lvt,
   which lifts the diode node by about 0.3 V. With the final mirrors (w = 2,
   l = 8, below) the cascodes keep 167 mV at the same condition on the
   extracted core, and the charge devices' own drain-source voltage stays
   near 175 mV.

Q spread from the charge mirrors
   The first low-threshold mirrors (w = 2, l = 4, 8 um2 each) spread Q over
   1.69 to 2.40 in 30 mismatch samples, against 1.83 to 2.11 with their
   mismatch taken out (mult = 100 on the four devices). Their current
   mismatch moves the balance of each integrator. At l = 8 (16 um2, deeper
   in strong inversion) Q spreads over 1.74 to 2.21 on the schematic and
   1.84 to 2.24 on the extracted core. The mirror pole stays near 2 MHz,
   100 times f0.

Mismatch of the groups drawn with m
   The kit scales mismatch by 1/sqrt(l w mult), and mult stays 1 under m = N,
   so every copy in the bias bank and the core's follower sources was
   simulated with the mismatch of one unit. Every matched group now carries
   mult beside m. Over 30 samples f0 spread over 16.2 to 23.5 kHz and Q over
   1.74 to 2.34 before, with the schematic core and the first-cut mirrors.
   After, with the extracted core, f0 spreads over 17.4 to 22.0 kHz and Q over
   1.84 to 2.24.

Noise with the core drawn
   The first cut left 3% of margin on the noise row (144.9 pA). The largest
   contributors were the loop devices (xm_in 14%, xm_out 10%, xm_ch1 9%, mostly
   shot noise that only a larger I_int lowers), the pmos charge mirrors (12%)
   and the c0 pre-bias pair of the input mirror (7.5%). The attempts, each at
   tt on the schematic unless noted:

   - Pre-bias pair at l = 20 instead of 15: 143.4 pA. The l = 20 nfet bin
     left a singular drain node in the ss_cold operating point, so this was
     taken back.
   - Charge mirrors as pfet_01v8_lvt w = 4, l = 4 (strong inversion, lower
     gm): 136.3 pA, with Q raised by 3.7% through the mirror pole.
   - Charge mirrors at w = 2, l = 4: 136.5 pA, 139.3 pA on the extracted
     core.
   - Charge mirrors at w = 2, l = 8, kept for matching (above): 140.1 pA on
     the schematic before Q was trimmed back to 2.0, 138.2 pA on the extracted
     core after.

   The 135 pA aimed at for the extracted core is not reached; the row
   (150 pA) holds with 7.9% of margin. The next step is the plan's own, I_int
   and C raised together towards 75 pF.

Second stable state of the lossless section
   A mismatch sample of the ac bench converged to a state with c2 at 0.26 V,
   n2 at 0.16 V, the follower xm_fa2 off, its sink xm_fb2 fully on and the
   lossless sink xm_y2 in triode carrying microamperes that the charge mirror
   supplies. A 100 nA input pulse applied in that state decays back to it,
   so the state is stable. Newton from fixed initial guesses reached it in 10
   of 30 mismatch samples, so the benches find their operating point the way
   the controller releases the channel. A transient holds rst and byp for
   20 us and settles for 280 us, and its final node voltages become the
   initial guesses of the operating point. The reset sequence precharges c1
   and c2 to the quiescent level, and from there every release that was
   checked reached the intended state.

   The overload bench then showed that operation reaches the state too. At
   I_B = 40 nA, Q = 2 and 20 nA of background, a photocurrent pulse to 620 nA
   for 25 us or 100 us left out at 1.49 V at tt and 1.43 V at ss_cold, with
   y1 at 2.5 times I_q, until the next enable. When the pulse ends y1 clips at
   zero, xm_y2 keeps discharging c2 and z runs through zero in a finite time.
   c2 falls to within 17 mV of n2, xm_fa2 loses its I_int, f2 goes to the
   supply and xm_fb2 pulls n2 to 0.09 V. xm_ch2 and xm_y2 then both ask for
   microamperes. The pmos charge mirror gives at most 11.4 uA (its diode at
   1.69 V of source-gate voltage), while xm_y2, in triode on c2, sinks all of
   it. With vlo held by an ideal source in the bench the pulse latched the
   section just the same, so the collapse of vlo is not the cause. The
   attempts, on the schematic core with the overload bench and with a run
   that starts from the latched state forced by initial conditions, at tt,
   ss_cold, ff_hot and the two crossings, I_B = 20, 40 and 60 nA and qsel 00,
   10 and 11:

   - Both follower sinks at w = 0.42, l = 4 um. No latch at tt or ss_cold,
     but f0 fell 4%, Q to 1.93 and noise rose to 140.5 pA (tt).
   - xm_fb2 alone at w = 0.42 um and l = 2, 3 and 4 um. At l = 2 the pulse
     still latched the section at ss_cold, and at l = 3 the forced start
     stayed latched at ss, 1.7 V, I_B = 60 nA, Q = 0.5. At l = 4 the lower
     state was gone, but a forced start with c1 low found a state with c2 at
     the supply and y1 clipped at ff_hot and at ff, 1.7 V. The weak sink held
     f2, and n2 with it, near 0.66 V, which is above what the gate of xm_y2
     (iq) allows it to conduct.
   - A limiter switched in only while f2 is near the supply, by a pmos
     detector on f2. The section left the lower state, but at ss_cold with
     I_B = 20 nA and Q = 4 it kept relaxing between the two states after
     release, because each return to the full sink found the charge mirror
     at its limit again.
   - A limiter of about 27 kOhm (nfet w = 0.42, l = 4 um, gate on vdd) in the
     source of the unchanged xm_fb2. The latch was gone in every case, but
     THD fell from -37.3 dBc to -36.3 dBc at tt, the follower loop being
     degenerated. A 1.4 kOhm limiter restored -37.2 dBc and no longer limits.

   Fix. The same limiter sits in the source of both follower sinks (xm_lim1,
   xm_lim2). Limiting xm_fb1 as well slows the collapse of c1 on an overload,
   which evens out the two sections and brings THD back to -37.0 dBc at tt on
   the schematic, -37.3 dBc to -37.8 dBc over the corners with the core
   extracted. Every forced start above left the latched state, the overload
   rows hold at every corner, and from the fixed initial guesses all 30
   mismatch samples now reach the intended state (13 of 30 with the previous
   core, extracted, in the same run, ``make guess-op``). Noise is 137.6 pA
   and f0 and Q moved by less than 1% (extracted, tt). ``make forced-state``
   starts the released channel with either capacitor forced down to its
   follower's source at tt, ss_cold, ff_hot and both crossings, I_B = 20, 40
   and 60 nA and qsel 00, 10 and 11. After 3 ms y1 is within 2.8% of I_q in
   every run with the core extracted. The previous core stayed latched (y1
   358% off at tt). A start far above the quiescent state takes longest,
   about 1.5 ms at ff_hot, I_B = 20 nA and Q = 4, since z comes down at the
   rate of I_q/tau while y1 is clipped.

Common rail on a background step
   vlo fell from 0.354 V to 0.048 V at tt when the background stepped from
   160 nA to 20 nA in 1 us at I_B = 20 nA and Q = 4. The diode xm_lo only
   sinks, and the integrating capacitors, returned to vlo, draw their
   displacement current from it while c1 collapses. With vlo held by an ideal
   source, that current peaked at 13.7 uA with the bare follower sinks and at
   1.3 uA with the limiters above. A source follower xm_ls (w = 12, l = 1 um)
   from vdd now feeds vlo. It is biased at about 240 nA by a replica of xm_lo
   and of itself (xm_lr1, xm_lr2) fed with I_B/2 from vbp, so that its
   quiescent current follows the loops' own. On the steps vlo now moves by
   58 mV to 70 mV over the corners (overload bench, core extracted), against
   100 mV allowed. The follower raises the supply current by about 0.3 uA and
   vlo by 12 mV.

Operating point at ff, 1.7 V, 70 C
   The crossing record's fullscale miss at ff, 1.7 V, 70 C (a class-A margin
   of 5e-6 % with the previous core, 1.6 % with the limiters) did not come
   from the circuit. The operating point from the guesses of the release
   transient failed there, gmin and source stepping failed as well, and
   ngspice's transient fallback ended with c1 on n1 and vlo at 0.16 V, away
   from equilibrium. The tone's own transient reached the intended state
   within 200 us, but the class-A ratio was taken against the false quiescent
   point. The overload bench, started the same way, stayed near the false
   state for 3.5 ms. Both benches now run one transient from the reset, with
   no operating point between the release and the tone or the event, and take
   the quiescent currents from the 20 us before it. The fullscale figures at
   the sign-off corners moved by less than a point of margin, and the
   crossing now reads 47 % at Q = 2 and 63 % at Q = 4.

Operating point of the mismatch samples
   With the core extracted, the operating point from the release's guesses
   also failed in two of the model bench's ten mismatch samples (seed 2 at
   ss_cold, seed 3 at ff_hot), and ngspice's transient fallback ended off the
   equilibrium again (c1 on n1, vlo near 0.17 V, a response peaking at
   161 kHz), which put the model's f0 sigma at 106% and 130%. The release
   transient itself ended in the intended state, and the schematic core
   converged from the same guesses. Guesses at the limiter nodes s1 and s2
   and at the follower's vref and lr, with gmin lowered from 1 pS to 1 fS,
   cured seed 3 at ff_hot but not seed 2 at ss_cold. Guesses at the cascode
   nodes h1, h2 and vcb as well cured seed 2 but not seed 3. Both sets are
   kept, so seed 3 at ff_hot is the one sample left. The benches that take
   an operating point now fail when ngspice falls back to its transient op,
   and the model bench leaves such a sample out of its spread and prints
   how many it left out. The nominal runs at every corner, the 30 samples of
   the mismatch run at tt and every crossing converge. Not fixed further.

Lossy state above I_q after release
   With the reference diode xm_q at exactly twice the loop width, y1 settled
   5.5% above I_q at tt, 7.3% at ss_cold and 3.2% at ff_hot (start-up bench,
   extracted core), against the start-up row's 5%. The lossless section
   balances with c1 1 mV to 3 mV above iq because xm_ch2 and xm_y2, and the
   pmos mirror between them, work at different drain voltages, and xm_out
   sits at a higher drain voltage than xm_q. The start-up itself reached the
   operating point of the ac bench. xm_q is now drawn 5% wider than twice the
   loop width (w = 84 um), which centres y1 on I_q. y1 is 0.5%, 2.1% and 1.8%
   off after release. The output offset after release falls with it.

Device currents on the drawn core
   The benches read the core's translinear currents with @m probes, which
   name devices of the schematic. The extracted core names its fingers X0,
   X1 and so on, so every probe failed and the runs were void. The benches
   now write the core's net voltages and the post-processing takes each
   current from its device's gate-source voltage against two bench diodes of
   the loop size at 160 nA and 40 nA, which give n U_T at the corner.

Bias bank
---------

Filtered gate line set by leakage
   The first filter was a back-to-back pmos pseudo-resistor with the damping
   groups switched at their gates. In the operating point the filtered line
   sat 0.16 V to 0.33 V away from the diode, held there by junction leakage of
   the gate switches and of the pseudo-resistor itself against more than
   1 TOhm. In silicon it would drift there within seconds. The groups now
   always conduct and are steered at their drains, so the line carries gates
   only, and the filter resistor is a subthreshold nfet in deep n-well biased
   by a replica at I_B/80 (about 50 MOhm, 190 Hz with 16 pF). The line now
   sits within 20 uV of the diode.

bias_ok threshold over the corners
   The first keeper (pfet 0.42/20) copied a pfet 5/2 reference whose
   threshold differs from it by up to 0.19 V at ss_cold, so bias_ok needed 26
   to 29 nA of I_B and the output was never released at I_B = 20 nA. Its 1 MOhm
   reference branch drew about 1 uA, and ok_n floated in power-down. A
   one-unit keeper is now copied, through a matched pmos pair, from a 27-unit
   nmos diode fed by 5 MOhm of res_high_po. An nmos diode leaves more of the
   supply across the resistor than a pmos one, which narrows the spread. The
   threshold is 10.0 nA at tt, 8.1 nA at ss_cold and 12.7 nA at ff_hot, for
   0.23 uA to 0.34 uA, and ok_n is held high while bias_en is low.

f0 spread at the hot and cold crossings
   f0 = I_int/(2 pi n U_T C) follows 1/T and the MIM corner, and at ss, 1.7 V,
   70 C with high passives and at ff, 1.9 V, 0 C with low passives both act
   the same way, to about 15.3 kHz and 24.4 kHz. Over 30 mismatch samples at
   87683b4 the ac bench (configuration llano_ends) gave 13.59 kHz to 17.38 kHz and
   21.14 kHz to 28.50 kHz, with f0 sigma near 7%. Runs of the same bench at
   ff, 1.9 V, 0 C with chosen devices' mismatch turned off located the spread
   in the bank: 7.1% as drawn, 1.5% with the whole bank matched, 3.1% with
   only the I_B diode and the nmos that feeds the pmos diode matched, and 5.8%
   with only the pmos diode matched. Both nmos were of the narrow unit
   (0.42/8, two fingers), whose threshold mismatch the kit raises by about
   half for narrow width, and the pmos diode had four units, while every
   output of 8 to 64 units copies its gate voltage.

   Attempt 1 made the reference pair w=4 l=16 and fed a 32-unit pmos diode
   with 8 I_B. The sigma fell to 1.4% and 1.7% at the two corners, but the
   larger gate line slowed bias_ok to 43 us after enable, past the 17 us that
   the channel bench then allowed, and at ss_cold the operating point of the
   ac bench at Q setting 11 fell back to ngspice's transient op.

   Attempt 2, kept: the reference pair is w=4 l=8, the pmos diode takes 8 I_B
   across 34 units (4 I_B/17 a unit, which lowers f0 by 6% and centres it
   between the two crossings), and the booster and output-stage sinks take
   their 10 I_B from a diode of the narrow unit fed from vpf, since the wide
   unit's density no longer matches theirs. Over the same 30 samples f0 is
   14.36 kHz to 15.31 kHz (sigma 1.5%) and 22.97 kHz to 24.87 kHz (sigma
   1.8%) in the clean-clone run at 0a0acde, and ``make mismatch-ends`` at
   that commit gave the same extremes over 100 samples. The diode's 8 I_B
   slews the gate line, so the fast-start branch was removed; bias_ok now
   rises 17 to 19 us after enable at I_B = 40 nA (startup bench, same run).

   The bank's copies now come out about 4% above their ratio (313 nA of i_q
   against 301 nA in the ac bench at tt, read through series sources): the
   feed nmos sits at 0.88 V of drain against the I_B diode's 0.46 V. The core
   bench fed ideal currents at the ratio, and the model assembled from it
   missed the channel by up to 0.69 dB. The core bench now builds the bank's
   reference pair, diode and copies, and the model's error is 0.11 dB at
   most over the three corners.

Input and output stages
-----------------------

Distortion from the input mirror's bandwidth
   THD of the whole channel was -33.4 dBc although the input mirror alone
   gave -49 dBc and the core alone -37.4 dBc. The test tone's second harmonic
   falls at f0, where the bandpass has three times the gain it has at 10 kHz,
   and the mirror's pole (100 kHz to 400 kHz) moved with the photocurrent over
   the cycle. A larger mirror made it worse. The constant part of the offset
   current, c0 = 3 I_B, now runs through the mirror with the photocurrent, so
   the mirror's bandwidth hardly moves. THD is -36.3 dBc.

Tuning ratio under the output pole
   f0(60 nA)/f0(20 nA) was 2.79 in the first cut and 2.83 with the drawn core,
   against 2.7 at least, because the 60 kHz pole across R_f pulls the peak at
   I_B = 60 nA (29 kHz) down. Raising the pole trades the ratio against
   noise (tt, extracted core):

   - 60 kHz (1.06 pF): ratio 2.832, noise 138.2 pA.
   - 75 kHz (0.84 pF, w = l = 20.5 um): ratio 2.849 (2.830 at ss_cold),
     noise 139.6 pA.
   - 97 kHz (0.65 pF, w = l = 18 um): ratio 2.863, noise 141.1 pA.

   The 75 kHz pole is kept. It reaches the 2.84 aimed at for tt and costs
   0.1 dB of dynamic range.

Output dip at enable
   Every enable pulled the clamped output about 260 mV below mid-supply. The
   output sink came on with the bias line while the second stage's gate was
   still high, and the clamp tap (about 450 kOhm) could not hold 5 pF. A slow
   RC on the sink gate made it worse, because the output stage needs its
   nominal gm for stability and the clamped loop limit-cycled (180 mV at tt).
   While clamped, a transmission gate now ties the second stage's gate d2 to
   the itia replica, which is the same unit as the output pmos at the same
   density, so the output pmos comes up with its sink. The clamp tap has 15 pF
   to vdd and 10 pF to vss, counting the 5 pF load in the lower half. The
   largest error from enable to release is 27 mV (start-up bench, ss_cold).
   The tie lowers the clamped loop gain, so the clamped level moved to 13 mV
   to 24 mV from mid-supply (clamp bench).

vmid behind its capacitor during a supply ramp
   With 20 pF to ground behind 450 kOhm, vmid was 180 mV low 10 us after the
   supply ramp and still 67 mV low 8 us later, and the clamped output
   followed it. The capacitor is split, 10 pF to each rail, so vmid stays at
   half the supply through the ramp with the same filtering.

Output leakage in power-down
   After a supply ramp d2 floated 0.8 V below vdd, and the output pmos leaked
   0.17 uA at tt and 0.42 uA at ff_hot, which put the output 79 mV and 172 mV
   above mid-supply before enable. In power-down itia and d2 are now parked at
   two thirds of the supply from the clamp divider, which cuts the leakage
   below 50 nA at ff_hot.

Booster gain too high
   With a booster and load of l = 0.5 um the booster gain was about 70, and
   the regulated-cascode loop had 34 degrees of margin at 160 nA background,
   I_B = 20 nA. A minimum-length booster and a 0.2 um load give a gain of
   about 20.

Photodiode node too high
   A 20/0.5 booster put pd at 0.615 V at ss_cold with I_B = 60 nA. Widening it
   into weak inversion (30/0.15) holds pd below 0.58 V.

Input mirror gain error
   At l = 1 the photocurrent copy was 2.15% low at ss_cold, because its drain
   sits 0.5 V from the diode's. l = 4 fixed the error but raised the diode's
   source-gate drop until the cascode ran in triode. l = 1.5 with w = 20 is
   the compromise (1.5% worst).

Booster pole too low
   The booster's output pole was 1.4 times the loop crossover, mostly from the
   booster's own capacitance. Narrowing the booster and shortening its load
   moved it to 2.95 times.

Clamp gate too resistive
   The gate that shorts R_f measured 57 kOhm at ss_cold, where both devices
   are barely on at mid-supply, and moved the clamped output 5.8 mV per 100 nA
   at isig. Tripling the width brought it to 13 kOhm.

Output stage polarity
   The second stage was first taken from the wrong side of the mirror load,
   which made isig the non-inverting input. The input gates were swapped.

Loop gain of a drawn stage
   The loop benches of the two stages read the loop at a split that the
   extracted netlist no longer has: tia_loop drove the op-amp half and the
   feedback half of the schematic apart, and rgc_loop read the booster's gm
   from a device probe. Magic's netlist is flat and its devices are
   renumbered. The loop is now broken at the gate of the stage's amplifying
   input, the only connection of isig (tia_out) or pd (rgc_input) that is a
   gate. The bench moves those gate terminals to a port of their own and
   measures the loop by voltage and current injection across the break.
   On the schematic the output stage reads the same margin as the split into
   halves to 0.001 deg at tt, ss_cold and ff_hot (75.5, 77.9 and 68.6 deg,
   the break being the same). The input stage reads 1.2 deg to 1.9 deg less
   than at the booster's gm (84.5 against 86.2 deg at tt, 80.2 against 81.5
   at ss_cold, 90.5 against 92.4 at ff_hot), since the gate break also counts
   the booster's gate-drain capacitance as part of the forward path
   (``make loop-check``).

Layout
------

Contact widths
   The first drawn contacts came out 0.165 um or 0.175 um wide (licon and mcon
   rules in both decks). Their centres were off the 5 nm grid and each edge
   was snapped on its own. The script now snaps the centre and places the
   edges about it.

Trunk ends
   The met3 trunks stopped 0.4 um past the centre via of a three-via column
   at 0.6 um pitch, leaving the outer vias uncovered (via3 and met3 rules).
   Each trunk now runs past the outer vias.

Extracted capacitance of the integrators
   Magic finds about 1.65 pF more from each integrating capacitor to vlo than
   the schematic, mostly from the met4 straps over the shared met3 bottom
   plate. The extracted core runs 2.6% below the schematic in f0 (19.7 kHz
   against 20.2 kHz in the core bench at tt), well inside the row.

Estimated loads refused by LVS
   The schematics of the two stages carried estimated wire and well loads
   (cboost, cmirror, ciin, cibst in rgc_input, cwell in tia_out), which LVS
   refuses as ideal elements. They were removed. Magic finds 10.5 fF on boost
   against 2 fF estimated and 19 fF from the input pair's p-well to the deep
   n-well against 60 fF.

Booster output in the first floorplan
   The first rgc_input floorplan put the pmos row on top and ran every net to
   trunks on the right, so the boost straps ran beside the source straps and
   boost carried 21.7 fF. Each femtofarad on boost costs about 0.44 deg of
   loop margin at ss_cold. The pmos row is now at the bottom with the loads
   under the booster, boost has a short trunk of its own over the booster's
   drain, and the sources are tied to the tap strip in li, which brought boost
   to 10.5 fF.

Spacing in the booster load row
   Breaks of 0.6 um in the load row left the psdm pieces 0.35 um apart, under
   the 0.38 um rule (KLayout psdm.1). The breaks are 0.65 um.

Contacts left without met1
   Tying the rgc_input sources in li removed their straps but not the mcons
   under them (met1.4 in both decks). The tie now removes those mcons too.

Width bins of the mirror fingers
   The photocurrent mirror is drawn as 5 um fingers, which the kit's models
   place in another width bin than the schematic's single 20 um device. The
   input stage's gain error over 20 nA to 220 nA reads 2.14% at ss_cold on
   the extracted netlist against 1.81% on the schematic, above the plan's 2%
   budget for this block. No row of the specification is on the block's gain
   alone, and the channel's background row (0.017 dB at ss_cold) holds. 10 um
   fingers would stay in the schematic's bin, but their end dummies would add
   about 54 fF on the mirror net, so the 5 um fingers are kept.

Via columns on the capacitor bars
   The met4 bars of tia_out reached 0.75 um either side of three-via columns
   at 0.6 um pitch, 0.05 um over the outer vias (KLayout m4.3, Magic met4.3).
   The bars are 1.0 um either side.

Top-plate straps over the MIM units
   With 15 um met4 straps over the MIM units, Magic counted each strap against
   the unit's bottom plate on top of the model's own area and edge terms.
   Wiring came to 2639 fF, with 94 fF from cz to out and 29.5 fF from isig to
   out. Straps of 1.2 um over one via column brought it to 1497 fF, 18 fF and
   11.4 fF. The bottom plates of the decoupling units now sit on the rails
   (xcmu and xctu written with vmid and ctap first), which keeps their
   substrate capacitance off vmid and the clamp tap.

R_f drawn in strips
   R_f is drawn as 32 straight strips of 78.25 um, four to each schematic
   segment, joined in li. The model adds an end resistance at each strip, so
   the extracted R_f is 0.9% above the schematic's (2.522 MOhm against
   2.499 MOhm in the tia bench at tt). The dividers' ratios do not move.

Channel with its stages extracted
   With the input and output stages drawn, every row of the channel still
   holds. Against the clean-clone run of 2039092, in which both stages were
   schematics with estimated loads and the core was already extracted, the
   run of d5ea80e gives (tt, ss_cold, ff_hot):

   - peak transimpedance 4.60, 4.66 and 4.46 MOhm against 4.56, 4.63 and
     4.42 MOhm, about 0.9% higher, which is R_f's strip ends;
   - f0 19.61, 18.98 and 19.53 kHz against 19.62, 18.98 and 19.54 kHz, and Q
     unchanged within 0.01;
   - THD -37.5, -37.7 and -37.2 dBc against -37.6, -37.8 and -37.3 dBc;
   - noise 137.6 pA at tt, unchanged;
   - output-stage margin 73.3, 76.0 and 70.2 deg against 75.4, 77.9 and
     68.6 deg, and input-loop margin 82.5, 77.1 and 89.9 deg against 85.4,
     80.5 and 92.0 deg, the input loss being the 10.5 fF on boost;
   - clamped level 13.1, 10.0 and 17.4 mV against 13.0, 24.4 and 6.7 mV;
   - transimpedance after release 4.43 MOhm at tt against 4.39 MOhm.

   The mismatch run draws new samples for the drawn devices, so its range
   moved (f0 17.22 to 22.67 kHz against 17.95 to 22.17 kHz).

Model
-----

Bandpass alone against the transistors
   A model of the bandpass alone, with f0, Q and the peak taken from the
   ac bench's -3 dB edges, was 0.61 dB high at 40 kHz at tt and 0.88 dB at
   ss_cold, inside the model_agreement row but with little margin. The output
   stage's pole (R_f with its capacitor, 66 kHz to 104 kHz over the corners)
   is missing from it, and the edges then read a lower f0 than the bandpass
   has. The model now carries the pole, and the bench fits f0, Q, the peak and
   the pole together to the ac sweep from 2 kHz to 200 kHz. The errors at 10
   and 40 kHz fell below 0.01 dB at every corner, and the fit's largest error
   over the band is 0.21 dB to 0.26 dB.

Distortion terms
   The thd bench's second and third harmonics are not in phase with a
   polynomial of the input current: the second harmonic stands about 120 deg
   from it at every corner, which is the input mirror's pole moving with the
   current (see Distortion from the input mirror's bandwidth). The model adds
   a time derivative of the square and of the cube beside each power, which
   the two harmonics fit exactly. On the four-tone record at tt (model bench,
   core extracted) the model gives the largest product within 0.3 dB of the
   transistors (-61.1 dBc against -61.4 dBc) and the lines at 50, 70, 90, 100,
   120 and 160 kHz within 3 dB.
   It misses the lines at 30 kHz and 60 kHz by 17 dB and 19 dB. Each of them
   is a sum and a difference product (10 + 20 and 40 - 10, 20 + 40 and 80 -
   20) of opposite sign, which cancel in any function of the present input
   current and its derivative. The transistors' distortion depends on the
   input's past over the mirror's time constant, which a single tone can't
   tell apart from these terms. This limit is stated with the record and
   has not been fixed.

Agreement that was the fit's own residual
   The model's f0, Q, peak and pole were fitted to the channel's ac sweep and
   then compared with the same sweep at 10 and 40 kHz, so model_agreement
   (0.001 dB to 0.005 dB) showed only that the fit matched its data. The
   model is now assembled from the block benches: f0, Q and the peak current
   gain of the core alone, the input stage's current gain (rgc bench) and the
   output stage's transimpedance and pole (tia bench). Against the channel's
   ac bench it is 0.08 dB, 0.18 dB and 0.13 dB off at tt, ss_cold and ff_hot
   (clean-clone run of d5ea80e). At ss_cold the core alone reads f0 0.9%
   above the channel's fitted f0 (19.34 kHz against 19.16 kHz), which alone
   accounts for 0.13 dB of the 0.18 dB at 10 kHz. The fitted model is kept beside it as
   a record, and the four-tone record runs on the assembled model (-60.7 dBc
   at tt against -60.8 dBc on the transistors).

Controller
----------

Miscount at transistor level
   The controller's gate netlist simulated correctly in Icarus, but in the
   channel bench at transistor level it released the output after 16 clocks
   when the transient's largest step was 0.5 us. The kit cells' internal nodes
   hold femtofarads, and with long steps between clock edges a flop settled on
   the wrong side of an edge. The channel and supply benches limit the step to
   0.2 us. With KLU the same run miscounted; see "Release at the slow and fast
   corners" for the step control that cured both.

Clock buffer
   A clock buffer inserted at synthesis, meant to sharpen the clock edge from
   the pin, made the transistor-level counter stall after 256 clocks in the
   channel bench, so the output was never released. The flops take the clock
   pin directly again (71 cells), which released the output at 542.5 us in the
   channel bench at tt.

Bias start-up slower than the sequence
   With I_B = 40 nA alone charging the filtered gate line of the bias bank
   (16 pF and the gates of about 280 pmos units), the line took about 300 us
   to settle after enable, longer than the 256 clocks of precharge. A
   fast-start branch at ten times the diode current and the same current
   density drove the line while byp was high, and the line settled within
   about 60 us. The diode is now fed with 8 I_B (see "f0 spread at the hot
   and cold crossings"), which drives the line itself, and the branch is gone.

Operating point at ss_cold
   At ss_cold the operating point of the whole channel failed with the default
   100 Newton iterations, and gmin and source stepping settled on a latched
   state with microamperes in the lossless charge mirror. ngspice then fell back
   to a transient operating point, after which the small-signal analysis gave
   wrong results. The analog benches give more iterations, and their initial
   guesses now come from a release transient (see "Second stable state of the
   lossless section").

Release at the slow and fast corners
   In the channel bench the transistor-level controller released the output at
   tt but never at ss_cold and ff_hot in the first cut. Inside the channel at
   ss_cold count[7] rose at clock 78 and then toggled every 128 clocks, and at
   ff_hot the synchroniser's output fell at falling clock edges while its
   clear stayed high. The gate netlist counts correctly in Icarus, and the
   controller alone, as the same kit cells, counted correctly at tt and
   ss_cold. With the core drawn and the enable fix in place, the same bench
   released at tt only after about 770 clocks (780.5 us), again a miscount.
   The attempts:

   - a 0.2 us step limit (0.5 us miscounted after 16 clocks), first cut;
   - the default sparse solver rather than KLU, first cut;
   - the flops on the clock pin with no clock buffer, first cut;
   - 0.5 ns clock edges at the pin instead of 5 ns, through the same 1 kOhm:
     the output is released at 528.5 us at tt and 527.5 us at ff_hot, with
     514 clocks from bias_ok at ff_hot, but at 496.5 us at ss_cold, about 32
     clocks early. The 0.5 ns edges are kept.

   The channel bench now prints the clock count from bias_ok to release as
   its own row (release_count, 513 to 515).

   Cause. With the counter's bits and one flop's internal nodes saved, the
   ss_cold run went from 14 to 31 at clock 482 instead of 15. count[4]
   rose about 2 ns after the clock edge, after its next-state input had
   changed, as if its master latch were still open. ngspice had taken the
   clock edge in steps of 50, 100 and 200 ps and the flops' switching in
   steps of 160 to 250 ps, and the count outputs rang by 45 mV for more
   than 100 ns afterwards, the trapezoidal rule's ringing after an
   under-resolved step. Static timing of the same gate netlist in OpenSTA
   gives a hold slack between flops of at least 0.69 ns with the kit's ss
   library (-40 C, 1.60 V), 0.33 ns at tt and 0.22 ns at ff (100 C, 1.95 V),
   so the netlist itself has no race. Further attempts:

   - a tighter truncation error (trtol 1 for 7): 514 clocks at ss_cold, but
     49 minutes for one run;
   - breakpoints every 0.25 ns for 3 ns after each rising edge, with the
     default solver: 514 clocks at all three corners, 53 minutes a run; the
     same with gear integration, or with KLU (32 minutes), 514 at ss_cold.

   Fix. benches/clock.inc puts five breakpoints after each rising clock edge
   (0.25, 0.75, 1, 1.5 and 2 ns). At each, ngspice restarts at first order
   with a step of a tenth of the gap, so the flops switch in steps of 25 to
   100 ps. The channel bench uses KLU, which with the breakpoints counts as
   the default solver does, and ends at 750 us, two tone periods after the
   release has settled. In a clean-clone run of .ci/run on 8 cores the three
   channel runs took about 24 minutes and the whole sign-off 26 minutes, and
   the output was released after 514 clocks at every corner.

Tone envelope at release
   With the clock at 1.1 MHz, the top of its range, and the channel bench
   ending two tone periods after release, the transimpedance over those two
   periods read 3.49 MOhm at tt against 4 MOhm at least (schematic core).
   The selected damping took over at clock 448, 58 us before release at
   1.1 MHz, and the 20 kHz tone's envelope at Q = 2 (2Q/w0, about 33 us) had
   not caught up. The first period after release measured 2.81 MOhm and the
   second 4.17 MOhm. At 1 MHz the same two periods gave 4.10 MOhm. The
   earlier post-processing fitted only the second period after release, which
   hid the shortfall. The selected damping now takes over at clock 384, so it
   has 128 clocks before release and the Q = 0.5 phase keeps 128. That still
   settles the states' DC at the slowest f0, 7.8 kHz at ff, 1.7 V and
   I_B = 20 nA, where 116 us at 1.1 MHz are 5.7 envelope time constants at
   Q = 0.5. The two periods after release now give 4.39 MOhm at tt (core extracted).

Hold at the fast corner after routing
   With no hold margin in the flow, the routed controller timed alone at the
   fast corner on extracted wiring missed hold by 1 ps, on the removal check
   from arm[1] to the reset pin of qsel_meta[0]. The flow's own repair had
   seen no violation on its estimated parasitics. HOLD_SLACK_MARGIN = 0.1 ns
   makes the flow add delay cells on that net, and the worst hold slack is
   0.113 ns (between the qsel synchroniser's stages).

A constraint that names nothing
   An SDC port name that matched no port passed through the whole flow with
   only a warning, which leaves its paths untimed. flow/run.py now fails on
   any STA warning in its timing runs.

Channel bench time
   Three clean-clone runs of the complete project took 35, 30.5 and 34
   minutes, with the channel bench at 26 to 33 minutes at each corner,
   against 22 to 24 minutes and 26 minutes in all at commit 6973f67 with the
   same channel deck. Every other bench ran about 1.35 times as long too in
   the slowest run, so the machine was slower, not the bench. Runs of the
   first 60 us of the tt deck show where the time goes: 169 s as it is, 158 s
   with three breakpoints after each rising edge instead of five, 142 s with
   none, 169 s with a 0.5 us step limit instead of 0.2 us, and 55 s with the
   clock held low, of which 50 s is the initial operating point. Gear
   integration, trtol 14 and reltol 2e-3 took as long as the deck as it is
   (175 s to 182 s in a later set), because the breakpoints and the clock
   edges set the steps, not the truncation error. The kit cells' clock edges
   take most of the run, and the breakpoints that end the miscount cost about
   16% of it.

   The bench now clocks the controller at 1.1 MHz, the top of the clock's
   range, and ends two tone periods after the latest release that the count
   allows (585 us instead of 750 us), which leaves about 640 clock periods
   to simulate instead of 750. On the schematic core at tt it took 16.6
   minutes against 17.1 minutes for the old deck, both on a loaded machine,
   so the saving was not measured cleanly. In the clean-clone run of commit
   1963133 the channel runs took 17.8 minutes at tt, 18.6 minutes at ss_cold
   and 17.1 minutes at ff_hot, and the whole of ``.ci/run`` 20.6 minutes on
   8 cores.

Two-channel version
-------------------

Figures are from schematic runs of each block at tt unless said otherwise.

Tone source settling
   An 80 mV drain step between the dump and the output charged the triode
   nodes inside the cal_source stacks, a 7% overshoot that took microseconds
   to decay. Wide-swing cascodes on every stack hold the drains, and the
   output settles in 8 ns.

Tone source matching
   Copies of 160 um2 a half gave 0.56% sigma between A's and B's tone.
   800 um2 a half gives 0.26% (28 of 30 samples). The kit's fets have no model
   above l = 20.2 um, so the long devices are stacks of l = 20.

Crossing detector's reference
   A pmos diode with its header left 0.15 V across the reference resistor and
   24 nA instead of 100 nA. The resistor now sits straight on the nmos diode.

Crossing detector's loads
   Long strong-inversion loads put 430 fF on each node and gave 3 us of delay,
   and diode loads with cross-coupled devices railed beyond 14 mV. Resistor
   loads bound the swing. Moved from res_xhigh_po to res_high_po, 3.3 MOhm of
   poly pushed the falling delay at 10 kHz to 1.16 us, so the loads are
   1.65 MOhm on tails of 200 nA with the same gain.

Crossing detector's average at enable
   The average follows the output with a 0.8 ms time constant and was left
   wherever it was while the detector was off, so the tone search would have
   started on a wrong average. A transmission gate joins the average to the
   clamped output while en is low, and 50 us after en rises with a 100 mV
   tone the offset is 0.9 mV.

Comparator offset over mismatch
   cal_compare's residual offset is 0.008 mV with nominal devices but 0.8 mV
   to beyond 2 mV over mismatch. The preamplifier is biased only during the
   latch pulse and its second stage (about 1 us through its 1 pF kickback
   capacitor) is still settling when the offset is stored, which also drags
   the reset level by 21 mV. A stiffer reset level (2 x 40 kOhm) and a longer
   storage phase gave -0.48, -1.98 and -0.14 mV in three samples, no better,
   and were taken out. The preamplifier must settle before storage ends (bias
   it for longer than the latch pulse, or store with each input pair shorted
   to itself). This is open.

Trimmed bank at mid-code
   The first f trim put mid-code 2.6% high, because its input device's drain
   sits 0.45 V above xm_ib's and an nmos of l = 8 gains about 5.4% a volt. A
   41st unit on the pmos line and the divider's dummy step take it out, and
   mid-code is within 0.15% at tt. ngspice's default gmin of 1 pS a junction
   had put 1.2 pA a divider unit into the master diode, so the trim bench
   runs at a gmin of 1 fS. The q dividers, with their gates on vss, left
   their sources within 0.1 V of ioff's node; their gates now sit on vq
   (about 0.45 V) with each body on its source, and the units that are not
   passed go into a diode near the outputs' level instead of vss. Sharing
   the trim parts between the damping groups cut the added supply from
   0.63 uA to 0.27 uA. With the amplifier's sink on the filtered line the
   clamped output's error at enable doubled (27.7 mV against 15.3 mV), so
   itia comes from the master diode.

Steps of the trims over mismatch
   With one unit a step, one sample in 30 had a step at code 64 go backwards
   (-0.39%), and with two units one sample at -0.12%. With four units a step
   both trims are monotonic in 30 of 30 samples.

Trimmed bank in the single channel
   With the trimmed bank at mid-code the single channel met its rows at tt,
   but at ss_cold ngspice's operating point after the release transient fell
   back to its transient op in the ac, tune, thd, background and model
   benches (clean-clone run of ece68bb), and the damping fault could no
   longer be told from a clean run. The trim dividers' nodes have no guesses.
   The trimmed bank is qbias_trim, used by llano_dual alone, and the single
   channel keeps qbias_bank until those nodes get guesses.

f trim behind the gate filter
   The f trim scales the master current ahead of the bank's 200 Hz gate
   filter, so a step of eight codes settles 63% in 0.9 ms and 99% in 4 ms
   with byp low (6 us to 20 us with byp high). llano_track updates every two
   tone periods (100 us at 20 kHz), far faster. Two runs of the tracking deck
   of 2.4 ms (I_B = 40 nA, two mismatch samples) showed it: the search found
   N = 54, and over the first five updates f_code ran 4 LSB a step in one
   direction (to 84 and to 44) while the filter held B's f0 back, and q_code
   ran down to 12 in both. byp must be held high while tracking, or the f
   updates spaced by 2 to 4 ms. Neither is built.

I_B splitter's matching
   Subthreshold units gave 2.4% sigma between the two banks' copies. Stacks
   of eight strong-inversion devices give 0.33% over 30 samples. A copy for
   the tone source of two in series read 2.8% high from body effect, and
   four in series read 1.05%.

Trim range
   The f trim reaches -44.27% and +44.20% and the q trim -24.82% and +24.14%
   at their end codes, against -45% and -25% of the plan at code 0. The
   smallest steps fall at the bottom of each range.

Tracking logic's size
   The first llano_track came to 453 to 458 cells against 400. Steps taken as
   carries, one timer comparator, one shared code chain that skips a step
   which would cross a rail, and low-bit references for the stability window
   brought it to 382. A step that would cross a rail is skipped rather than
   clamped, which leaves a code up to 3 LSB below the top rail during the
   steps of 4 and 2, until the steps of 1 take it there.

Tracking logic at both ends of tracking
   The outputs were unclamped for one clock with no tone at the start and at
   the end of tracking. The tracker now starts from the controller's next
   state and its done is combinational, so clamp, track_en and tone switch on
   the same clock edge.

Stability window missing the last step
   tracked was judged before the last step, so a move on the final update
   went unseen. The window is also checked when tracked is judged.

Co-simulation of the logic
   ngspice's Icarus shim hands each Verilog port over as one 32-bit word, so
   the 36 outputs of one vector hung the run. The logic's wrapper has two
   output vectors (22 controls, 13 code bits and tracked).
   The Icarus shim reports every analog time point that ngspice rejects and
   takes again as a time reversal. The logic samples its comparator inputs on
   the clock, long after such a point, so the tracking bench does not take
   those lines as errors.

Run time of the tracking bench
   With the 1 MHz clock as an analog pulse source every clock edge set the
   time step of both channels. The clock is digital (d_osc) in the bench, and
   the tracking run stops 300 us after ready rises, through ready delayed on
   a matched line. One millisecond of both channels with their tracking blocks
   still takes about 3 minutes: 50 s for the two channels alone, about 1 min
   more for the tone source and about 1 min for the crossing detectors and the
   comparator. The tracking rows therefore run outside CI.

