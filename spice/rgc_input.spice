.subckt rgc_input vdd vss pd iin ibst imir

* common-gate input
* 20 to 220 nA at gm/ID 23 to 24, minimum length keeps its gate load off the booster output
xcascode mirror boost pd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster
* 2 uA at I_B = 20 nA, gm/ID 23, gm/gds 20 at minimum length sets the gain of about 20
* w=30 keeps pd below 0.6 V at ss_cold with I_B = 60 nA
xbooster boost pd vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* booster load
* ten copies of the bias diode turn 10 I_B into 100 I_B, gm/ID 16
* l=0.2 keeps the booster output pole near 12 MHz at ss_cold, three times the loop crossover
xload boost ibst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias ibst ibst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* photocurrent mirror
* with c0 on top it carries 140 to 340 nA, vsg 0.86 to 0.92 V and gm/id 17.9 to 17.5/V; the cascode keeps
* 0.18 V of drain headroom at ss_cold and 20 nA of background
* l=1.5 holds the copy within 1.5% while its drain sits up to 0.5 V from the diode voltage
xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy iin mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror pre-bias: c0 = 48 i_b/17 runs through the mirror with the photocurrent, so its gm and
* bandwidth hardly move over the signal; a bandwidth that follows the photocurrent distorts
xprebias_diode imir imir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprebias mirror imir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends rgc_input
