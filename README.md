# llano-shaper

llano-shaper is a current-mode bandpass shaper for the photodiode channel of an optical sensor on SKY130 at 1.8 V. It filters the photocurrent directly in the log domain, so the internal voltage swings are compressed logarithmically and the channel keeps its dynamic range at a low supply and on ambient light. A regulated-cascode input holds the photodiode node, a second-order log-domain bandpass of nfet_01v8 in deep n-well shapes the current, a ratioed mirror bank sets every bias current from the bench current I_B, and a Miller two-stage transimpedance amplifier hands a mid-supply voltage to the chip's ADC. A synthesised controller holds the output clamped and the filter in reset until the bias has settled after enable.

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

The figures in the table below come from simulations of the schematic (hand-written SPICE of every block, the controller as kit standard cells) with estimated junction and wire loads, run before the core was drawn. Each figure names the bench that made it, run by `signoff run signoff/llano_shaper.toml`, at the named corner.

| Row of the specification | Figure, worst over corners | Limit | Bench, corners |
|---|---|---|---|
| f0 at I_B = 40 nA | 19.3 kHz to 20.2 kHz | 14 to 26 kHz | ac, tt ss_cold ff_hot |
| f0 over 30 mismatch samples | 16.2 kHz to 23.5 kHz | 14 to 26 kHz | ac, tt |
| f0(60 nA) / f0(20 nA) | 2.79 to 2.83 | 2.7 to 3.3 | tune, three corners |
| Q at the nominal setting | 1.99 to 2.02 | 1.6 to 2.4 | ac, three corners |
| Q over 30 mismatch samples | 1.74 to 2.34 | 1.6 to 2.4 | ac, tt |
| THD, 120 nA p-p at 10 kHz on 100 nA | -35.9 dBc | -34 dBc at most | thd, three corners |
| input-referred noise, 1 to 100 kHz | 144.9 pA | 150 pA at most | noise, tt |
| dynamic range | 49.3 dB | 49 dB at least | noise, tt |
| passband gain over 20 to 160 nA background | 0.10 dB | 1 dB at most | background, three corners |
| supply current, I_B excluded | 20.4 uA | 50 uA at most | supply, tt |
| passband transimpedance of the whole channel after release | 4.46 MOhm | 4 to 6 MOhm | channel, tt |
| output level after release, less half the supply | 31 mV at tt; not measured at ss_cold and ff_hot, where the controller did not release (open) | -100 to 100 mV | channel, three corners |
| output-stage phase margin | 68.6 deg | 55 deg at least | tia_loop, three corners |
| input-loop phase margin | 80.5 deg | 55 deg at least | rgc_loop, three corners |
| class-A margin, full scale at f0, Q = 2 and 4 | 22.9 % | 10 % at least (own row) | fullscale, three corners |
| clamped level with 5 mV of offset | 24.4 mV | 50 mV at most (own row) | clamp, three corners |
| I_B at which bias_ok rises | 8.1 nA to 12.7 nA | 5 to 15 nA (own row) | bias_ok, three corners |
| clamped output from enable to release, less half the supply | 26.3 mV | 50 mV at most (own row) | startup, three corners |
| bias_ok low after it first rose, I_B = 20 nA | 0 us | 0 (own row) | startup, three corners |
| y1 after release, from I_q | 5.5 % at tt, 8.1 % at ss_cold (open) | 5 % at most (own row) | startup, three corners |
| net charge current into C2 after release, over y2 | 0.05 % | 5 % at most (own row) | startup, three corners |

Every figure is from the schematic. The stretch goals are not met (THD -36 dBc against -46 dBc, dynamic range 49.3 dB against 54 dB). The datasheet (doc/datasheet.rst) gives the figures at each corner.

The bandpass core is drawn by `layout/lbp_core.py` and signed off alone by `signoff run signoff/lbp_core.toml`: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, and the core bench on the extracted netlist. The core occupies 446 um by 362 um, most of it the two MIM arrays.

| Core bench, extracted | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| f0 | 19.71 kHz | 19.26 kHz | 19.51 kHz | 14 to 26 kHz |
| Q | 2.00 | 1.97 | 2.02 | |

![layout of the bandpass core](doc/lbp_core_layout.png)

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| pd | analog in | photodiode cathode; the IP sources the photocurrent (20 nA to 160 nA background plus signal) |
| ib | analog in | bias current I_B sunk into the IP, 40 nA nominal, 20 nA to 60 nA |
| out | analog out | vdd/2 plus 5 MOhm times the photocurrent's component at f0, 5 pF load; vdd/2 while clamped or powered down |
| clk | digital in | 1 MHz within 10% |
| en | digital in | asynchronous enable, active high |
| qsel[1:0] | digital in | Q setting: 00 gives 0.5, 01 gives 1, 10 gives 2 (nominal), 11 gives 4 |
| ready | digital out | high once the output is released |

## Use

Set-up on a fresh machine and the main job, the whole channel with its controller at typical (enable, release, a 20 kHz tone):

    make channel

The tests, as CI runs them (Python tests, then `signoff run` on every configuration, then the pending list):

    make test

`make channel` and `make test` install the Python packages that the project imports into `build/venv` and build the sizing tables and the controller's netlist from source. The EDA tools come with the machine: ngspice 45, Yosys with read_slang, Icarus Verilog and the sky130A kit in `$PDK_ROOT`.

## Sign-off

The project needs `signoff`, which judges every row of the specification from the project's benches at the typical, slow-cold and fast-hot corners and over a fixed-seed mismatch run. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: rgc_input, lbp_core, qbias_bank, tia_out, and the levels llano_analog and llano_shaper |
| rtl/ | the controller llano_ctrl in SystemVerilog, its Yosys script and the script that turns the gate netlist into a SPICE subcircuit of kit cells |
| benches/ | ngspice decks, one a bench |
| sizing/ | the ngspice sweep behind the gm/ID tables and one sizing script a block |
| layout/ | the gdstk script that draws the bandpass core |
| llano/ | measurement code (f0, Q, THD, noise integration) and the table look-ups |
| tests/ | pytest cases of the measurement code, and the planted faults |
| signoff/ | the locked limits, the configurations of the channel and of the drawn core, and the pending list |
| doc/ | datasheet, design review and design notes |
