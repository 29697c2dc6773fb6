# llano-shaper

llano-shaper is a current-mode bandpass shaper for the photodiode channel of an optical sensor on SKY130 at 1.8 V. It filters the photocurrent directly in the log domain, so the internal voltage swings are compressed logarithmically and the channel keeps its dynamic range at a low supply and on ambient light. A regulated-cascode input holds the photodiode node, a second-order log-domain bandpass of nfet_01v8 in deep n-well shapes the current, a ratioed mirror bank sets every bias current from the bench current I_B, and a Miller two-stage transimpedance amplifier hands a mid-supply voltage to the chip's ADC. A synthesised controller holds the output clamped and the filter in reset until the bias has settled after enable. The channel recovers by itself from an overload of its input, such as a flash of light or a fast change of background, within about 0.4 ms.

```
                                   ioff
 pd --+--[rgc_input]--iin--->+---->[lbp_core]--isig-->+--[tia_out]--+-- out (5 pF)
      |        ^   ^ imir    ^        ^  ^  ^   ^     ^   ^   ^     |
    3 pF     ibst  |        ioff  idamp iq vbp rst  isub itia clamp  vmid, clamp tap
 (bench)       |   |         |        |  |  |   |     |   |   |
               +---+--------[qbias_bank]----+---+-----+---+   |
                         ^ ib (bench)  ^ bias_en, byp, dsel    | bias_ok
                         |             |                       v
             clk, en, qsel[1:0] ---> [llano_ctrl] --> rst, clamp, byp, dsel, ready
```

## Results

Three of the four analog blocks are drawn by the gdstk scripts in `layout/` and signed off alone, each by its own configuration (`signoff run signoff/lbp_core.toml`, `signoff/tia_out.toml`, `signoff/rgc_input.toml`): zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, one planted layout fault that LVS catches, and the block's own row on its extracted netlist. In the channel's configuration the core, the input stage and the output stage are simulated from those extractions (capacitance only) and the bias bank from its schematic, with estimated wire loads. The figures below are from `signoff run` of the project's benches on that netlist, at the corners named (tt; ss_cold: ss, 1.7 V, 0 C, passives high; ff_hot: ff, 1.9 V, 70 C, passives low). The mismatch rows also run at ss_hot (ss, 1.7 V, 70 C, passives high) and ff_cold (ff, 1.9 V, 0 C, passives low), where temperature and capacitance move f0 the same way, in `signoff/llano_ends.toml`; `make mismatch-ends` runs the same bench over 100 samples there, a record: at 0a0acde it gave the same f0 extremes as the 30 samples and Q from 1.76 to 2.32.

| Block | Row | Figure, worst over corners | Limit | Bench, corners | Netlist | Run |
|---|---|---|---|---|---|---|
| channel | f0 at I_B = 40 nA | 18.44 kHz to 19.26 kHz | 14 to 26 kHz | ac, three corners | rgc, core, tia extracted | 0a0acde |
| channel | f0 over 30 mismatch samples | 18.46 kHz to 19.85 kHz at tt; 14.36 kHz to 15.31 kHz at ss_hot; 22.97 kHz to 24.87 kHz at ff_cold | 14 to 26 kHz | ac, tt (llano_shaper); ss_hot and ff_cold (llano_ends) | rgc, core, tia extracted | 0a0acde |
| channel | f0(60 nA) / f0(20 nA) | 2.798 to 2.837 | 2.7 to 3.3 | tune, three corners | rgc, core, tia extracted | 0a0acde |
| channel | Q at the nominal setting | 1.97 to 2.01 | 1.6 to 2.4 | ac, three corners | rgc, core, tia extracted | 0a0acde |
| channel | Q over 30 mismatch samples | 1.86 to 2.11 at tt; 1.83 to 2.06 at ss_hot; 1.89 to 2.16 at ff_cold | 1.6 to 2.4 | ac, tt (llano_shaper); ss_hot and ff_cold (llano_ends) | rgc, core, tia extracted | 0a0acde |
| channel | THD, 120 nA p-p at 10 kHz on 100 nA | -37.5 dBc | -34 dBc at most | thd, three corners | rgc, core, tia extracted | 0a0acde |
| channel | input-referred noise, 1 to 100 kHz | 135.0 pA | 150 pA at most | noise, tt | rgc, core, tia extracted | 0a0acde |
| channel | dynamic range | 49.9 dB | 49 dB at least | noise, tt | rgc, core, tia extracted | 0a0acde |
| channel | passband gain over 20 to 160 nA background | 0.013 dB | 1 dB at most | background, three corners | rgc, core, tia extracted | 0a0acde |
| channel | supply current, I_B excluded | 21.7 uA | 50 uA at most | supply, tt | rgc, core, tia extracted | 0a0acde |
| channel | passband transimpedance over the two tone periods after release | 4.26 MOhm | 4 to 6 MOhm | channel, tt | rgc, core, tia extracted | 0a0acde |
| channel | output level after release, less half the supply | 14.5 mV | -100 to 100 mV | channel, three corners | rgc, core, tia extracted | 0a0acde |
| channel | rising clock edges from bias_ok to release | 514 at every corner | 513 to 515 (own row) | channel, three corners | rgc, core, tia extracted | 0a0acde |
| channel | class-A margin, full scale at f0, Q = 2 and 4 | 24.6 % | 10 % at least (own row) | fullscale, three corners | rgc, core, tia extracted | 0a0acde |
| channel | clamped output from enable to release, less half the supply | 17.8 mV | 50 mV at most (own row) | startup, three corners | rgc, core, tia extracted | 0a0acde |
| channel | y1 after release, from I_q, I_B = 40 and 20 nA | 2.9 % | 5 % at most (own row) | startup, three corners | rgc, core, tia extracted | 0a0acde |
| channel | net charge current into C2 after release, over y2, I_B = 40 and 20 nA | 0.58 % | 5 % at most (own row) | startup, three corners | rgc, core, tia extracted | 0a0acde |
| channel | output 1 ms after an overload, from its level before | 1.19 mV | 20 mV at most (own row) | overload, three corners | rgc, core, tia extracted | 0a0acde |
| channel | y1 1 ms after an overload, from I_q | 2.6 % | 5 % at most (own row) | overload, three corners | rgc, core, tia extracted | 0a0acde |
| channel | vlo excursion on a background step of 1 us | 71.3 mV | 100 mV at most (own row) | overload, three corners | rgc, core, tia extracted | 0a0acde |
| lbp_core | f0 of the core alone | 18.68 kHz to 19.41 kHz | 14 to 26 kHz | core, three corners | core extracted | 0a0acde |
| tia_out | phase margin, released and clamped | 70.2 deg | 55 deg at least | tia_loop and tia, three corners | tia extracted | 0a0acde |
| tia_out | clamped level with 5 mV of offset | 17.4 mV | 50 mV at most (own row) | clamp, three corners | tia extracted | 0a0acde |
| rgc_input | phase margin of the input loop | 77.1 deg | 55 deg at least | rgc_loop and rgc, three corners | rgc extracted | 0a0acde |
| qbias_bank | I_B at which bias_ok rises | 7.9 nA to 12.4 nA | 5 to 15 nA (own row) | bias_ok, three corners | schematic | 0a0acde |
| qbias_bank | bias_ok low after it first rose, I_B = 20 nA | 0 us | 0 (own row) | startup, three corners | rgc, core, tia extracted | 0a0acde |
| model | model assembled from the block benches against the channel at 10 and 40 kHz | 0.11 dB | 1 dB at most | model, three corners | model; blocks and channel as above | 0a0acde |
| model | largest four-tone product, 30 nA p-p at 10, 20, 40, 80 kHz | -59.9 dBc on the model; -60.7 dBc on transistors at tt | record | model, three corners; transistors at tt | model; rgc, core, tia extracted | 0a0acde |
| llano_ctrl | failed checks of the controller bench | 0 | 0 | logic_tb | RTL and gates | 0a0acde |
| llano_ctrl | unknown outputs after power-up, en high, bias_ok low | 0 | 0 | logic_reset | RTL and gates | 0a0acde |
| llano_ctrl | worst setup / hold slack, slow and fast, 5% derate | 9.047 ns / 0.112 ns | 0 at least | logic_flow | routed | 0a0acde |
| llano_ctrl | routing and antenna violations | 0 | 0 | logic_flow | routed | 0a0acde |

Every figure is from one clean-clone run of `make test`, the command that `.ci/run` calls, at commit 0a0acde, which took 16 minutes on 8 cores, most of it the channel's configuration (15 minutes beside the others). In the Netlist column, "rgc, core, tia extracted" marks figures from the whole channel with rgc_input, lbp_core and tia_out from their layouts and qbias_bank from its schematic, and a single block named extracted marks that block's own bench on its extraction. "model" marks the Verilog-A model with its parameters taken from the block benches of the same corner. The controller's bench and reset test run in Icarus on the RTL and on the gate netlist, and its flow is the kit's OpenROAD flow for sky130hd.

The stretch goals are not met: THD is -38.0 dBc at tt against -46 dBc and the dynamic range 49.9 dB against 54 dB. The datasheet (doc/datasheet.rst) gives the figures at each corner, and doc/crossings.rst the block benches at the crossings of the specification's ranges (`make crossings`).

| Block | Size | Area | Wiring capacitance |
|---|---|---|---|
| lbp_core | 526 um x 362 um | 0.190 mm2 | 9387 fF |
| tia_out | 334 um x 150 um | 0.050 mm2 | 1497 fF |
| rgc_input | 50 um x 34 um | 0.0017 mm2 | 133 fF |
| llano_ctrl (routed) | 60 um x 60 um, 100 cells | 0.0036 mm2 | |

Most of the core is its two MIM arrays, and most of the output stage its decoupling capacitors and R_f.

![layout of the bandpass core](doc/lbp_core_layout.png)

![layout of the output stage](doc/tia_out_layout.png)

![layout of the input stage](doc/rgc_input_layout.png)

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints. Every row of the single channel's five configurations is met, and the two stretch goals, which gate nothing, are missed. The pending list holds the two-channel version's misses and unbuilt parts.

## Two-channel version (llano_dual), first cut

llano_dual puts two channels, A and B, on one I_B and one clock, for two photodiodes whose signals are compared, and trims B until its response matches A's. After the single channel's start-up sequence reaches the release, the outputs are unclamped internally and ready stays low. Both cores then take the same square-wave tone at their inputs. The tone's period N clocks is first stepped up from 25 until A's lag from the tone's edge to its output's crossing is about 20 deg, which puts the tone within about 10% of A's f0. Then 64 sign-sign updates follow, one every two tone periods. Each update samples out_a - out_b at B's crossings to step B's f trim and at B's peaks to step its Q trim, by 4, 2 and then 1 LSB. The outputs are then clamped again, the sequence reruns from clock 256 with the codes held, and ready rises. A qsel change or a rising edge on cal tracks again from the held codes. The inputs must be quiet while ready is low.

```
 pd_a --[llano_analog A, codes at mid-code]-------------------------------+-- out_a
             ^ ical_a                                  [zero_cross A] <---+
 ib --[ib_split]--> banks A and B, cal_source          [cal_compare] <- out_a, out_b
             v ical_b                                  [zero_cross B] <---+
 pd_b --[llano_analog B, f_code[6:0], q_code[5:0]]------------------------+-- out_b
 clk, en, qsel[1:0], cal --> [llano_dual_logic: llano_dual_ctrl + llano_track]
                               --> controls, tone, half, sample[1:0], latch, codes, ready, tracked
```

| Block | File | Ports | Function |
|---|---|---|---|
| qbias_trim | spice/qbias_trim.spice | qbias_bank's, plus fc6..fc0, qc5..qc0 | the bank with two trims. f trim: every current of the bank over -44% to +44% in 0.70% steps, bias_ok's threshold left in I_B; q trim: the damping current and its share of ioff over -25% to +24% in 0.78% steps; at mid-code (64, 32) every current is within 0.14% of qbias_bank's |
| ib_split | spice/ib_split.spice | vdd vss ib ib_a ib_b ib_cal | pmos copies of I_B into both banks and the tone source |
| cal_source | spice/cal_source.spice | vdd vss ib tone half ical_a ical_b | I_B into each core's input while tone is high (I_B/2 with half, at Q = 4), nothing while low |
| zero_cross | spice/zero_cross.spice | vdd vss out en edge | comparator of an output against its own 200 Hz average, with 2.8 mV of hysteresis; off and preset to the output while en is low |
| cal_compare | spice/cal_compare.spice | vdd vss out_a out_b sample1 sample0 latch decision | double sampling of out_a - out_b on sample0 and sample1, decided on latch |
| llano_dual_analog | spice/llano_dual.spice | both channels' pins and every logic net | the two channels and the tracking blocks |
| llano_dual_logic | rtl/llano_dual_logic.sv, llano_dual_ctrl.sv, llano_track.sv | clk en bias_ok qsel cal edge_a edge_b decision; controls, tone, strobes, codes, ready, tracked | sequence, tone search, strobes and sign-sign updates; 467 cells, llano_track 382 |

The single channel is unchanged. It keeps qbias_bank, because with the trimmed bank at mid-code its operating point failed at ss_cold, and its controller, netlist, bench, reset test and flow are the same as before.

| Block | Row | Figure at tt | Limit | Bench | Netlist | Run |
|---|---|---|---|---|---|---|
| qbias_trim | f trim at code 0 / code 127, from mid-code | -44.27 % / +44.20 % | -45 % at most (missed) / 44 % at least | trim | schematic | 89dce43 |
| qbias_trim | q trim at code 0 / code 63 | -24.82 % / +24.14 % | -25 % at most (missed) / 24 % at least | trim | schematic | 89dce43 |
| qbias_trim | largest f step, monotonic f and q | 0.71 %, yes, yes | 1 % at most, yes | trim | schematic | 89dce43 |
| qbias_trim | any current at mid-code against the bank without trims | 0.14 % | 0.5 % at most | trim | schematic | 89dce43 |
| zero_cross | delay on a 100 mV tone at 10 to 30 kHz | 0.91 us | 1 us at most | zero_cross | schematic | 89dce43 |
| zero_cross | offset on a tone / supply | -1.28 mV / 0.69 uA | 3 mV / 1 uA at most | zero_cross | schematic | 89dce43 |
| cal_source | high level over I_B, 20 to 60 nA / off current | 101.3 % / 0.002 nA | 98 to 102 % / 0.1 nA at most | cal_source | schematic | 89dce43 |
| cal_compare | residual offset, nominal devices / kT/C | 0.008 mV / 0.089 mV | 0.5 mV / 0.1 mV at most | cal_compare | schematic | 89dce43 |
| llano_dual_logic | failed checks of the tracking logic's bench | 0 | 0 | logic_dual | RTL and gates | 89dce43 |

These rows are in `signoff/llano_dual.toml`, at tt only. A clean-clone run of `.ci/run` at 89dce43, with this configuration beside the others, took 15 minutes on 8 cores. It gave SIGNOFF PASS on the four configurations of the single channel and SIGNOFF OPEN on llano_dual, whose only failures are the two trim rows listed in `signoff/pending`. The tracking rows themselves (B's f0 and Q within 2% of A's at I_B = 20, 40 and 60 nA with qsel 10 and at 40 nA with qsel 11, codes off their rails, the output step at release and the supply current) are in `benches/track.toml` and run by `make track`. That bench runs both channels at transistor level with the logic's gate netlist in Icarus through ngspice's d_cosim, and then sweeps both channels with B's codes held. Its run is too long for CI (see `signoff/pending`). No tracking run has reached ready yet. Two runs of 2.4 ms at I_B = 40 nA (two mismatch samples, both channels as in the tracking bench) show the search and the first updates. The tone's period stepped 25, 29, ... 57 us and back to 54 us (18.5 kHz, against A's f0 of about 19.6 kHz) and the updates began at 1.87 ms. Over the first five updates f_code stepped 4 LSB each time in one direction (to 84 in one sample, to 44 in the other) and q_code 4 LSB down each time in both (to 12). The f steps act through the bank's 200 Hz gate filter, which settles in 1 to 4 ms, so the quadrature decision keeps seeing the old f0 and the code runs on (see `signoff/pending`). The supply current of both channels while tracking, tracking blocks on, I_B and photocurrents included, was 47.3 uA and 48.0 uA.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| pd | analog in | photodiode cathode; the IP sources the photocurrent (20 nA to 160 nA background plus signal) |
| ib | analog in | bias current I_B sunk into the IP, 40 nA nominal, 20 nA to 60 nA |
| out | analog out | vdd/2 plus 5 MOhm times the photocurrent's component at f0, 5 pF load; vdd/2 while clamped or powered down |
| clk | digital in | 1 MHz within 10% |
| en | digital in | asynchronous enable, active high; raised once vdd is within 1.7 V to 1.9 V |
| qsel[1:0] | digital in | Q setting: 00 gives 0.5, 01 gives 1, 10 gives 2 (nominal), 11 gives 4 |
| ready | digital out | high once the output is released |

## Use

Set-up on a fresh machine and the main job, the whole channel with its controller at typical (enable, release, a 20 kHz tone):

    make channel

The tests, as CI runs them (Python tests, then `signoff run` on every configuration side by side, then the pending list):

    make test

One bench at one corner, the mismatch run of the ac bench, the same over 100 samples at ss_hot and ff_cold, the crossings, two records of the second state that the core no longer has (the operating point from fixed initial guesses over the mismatch samples, and starts from either section's latched state at five corners), the stages' loop benches against the loops opened in the schematic as before the stages were drawn, and the datasheet plots (the last from the run folders of a finished `signoff run`):

    make bench-thd CORNER=ss_cold
    make mismatch
    make mismatch-ends
    make crossings
    make guess-op
    make forced-state
    make loop-check
    make plots

The Verilog-A model compiled for ngspice (`build/model/llano_shaper.osdi`), and its parameters at one corner (the model bench writes `llano_shaper.model` in its run folder); the controller's bench and reset test; the controller through the OpenROAD flow; the two-channel logic's gate netlist and its Icarus program for d_cosim, its bench, and the two-channel tracking bench at tt (hours):

    make model
    make bench-model CORNER=ff_hot
    make logic
    make flow
    make dual
    python3 tb/run.py dual
    make track

Every target installs the Python packages that the project imports into `build/venv` and builds the sizing tables, both controllers' netlists and the three layouts from source. The EDA tools come with the machine: ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, and the sky130A kit in `$PDK_ROOT`.

## Sign-off

The project needs `signoff`, which judges every row of the specification from the project's benches at the typical, slow-cold and fast-hot corners and over a fixed-seed mismatch run. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: rgc_input, lbp_core, qbias_bank, tia_out, ib_split, cal_source, zero_cross, cal_compare, and the levels llano_analog, llano_shaper and llano_dual |
| rtl/ | the controller llano_ctrl in SystemVerilog, its Yosys script and the script that turns the gate netlist into a SPICE subcircuit of kit cells; the two-channel logic (llano_dual_ctrl, llano_track, llano_dual_logic), its Yosys script and its wrapper for ngspice's d_cosim |
| tb/ | the controllers' self-checking benches and the reset test, and their runner |
| flow/ | the controller's OpenROAD flow configuration, constraints and timing scripts |
| model/ | the Verilog-A model of the channel |
| benches/ | ngspice decks, one a bench |
| sizing/ | the ngspice sweep behind the gm/ID tables and one sizing script a block |
| layout/ | the gdstk scripts that draw the bandpass core, the output stage and the input stage, and their shared drawing helpers |
| llano/ | measurement code (f0, Q, THD, noise integration, intermodulation), the model bench and the table look-ups |
| tests/ | pytest cases of the measurement, model and loop-split code, and the planted faults (one in a schematic, two in layouts with their schematics, three in layouts alone, one in the controller) |
| signoff/ | the locked limits, the configurations of the channel, of its mismatch rows at ss_hot and ff_cold, and of the three drawn blocks, and the pending list |
| doc/ | datasheet, design review, design notes, crossings record and the plots (`make plots`) |
