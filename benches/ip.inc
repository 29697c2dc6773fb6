* whole IP at I_B = 40 nA and qsel = 10, enabled at 5 us, 20 nA p-p tone at 20 kHz on 100 nA
.include $ROOT/spice/llano_shaper.spice
.include $ROOT/spice/llano_analog.spice
.include $ROOT/build/ctrl/llano_ctrl.spice

vdd vdd 0 {vdd}
ib vdd ib dc 40n
xpd vss_pd pd sky130_fd_pr__photodiode area=42025 perim=820
vpd vss_pd 0 0
iph pd 0 dc 100n sin(100n 10n 20k)
xdut vdd 0 pd ib out clk en qsel1 qsel0 ready llano_shaper
cload out 0 5p

* clock at 1.1 MHz, the top of its range, for the shortest run
.param clock_period={1u/1.1}
.include $ROOT/benches/clock.inc

* pins through 1 kOhm
ven en_s 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_s en 1k
vq1 q1_s 0 {vdd}
rq1 q1_s qsel1 1k
vq0 q0_s 0 0
rq0 q0_s qsel0 1k

