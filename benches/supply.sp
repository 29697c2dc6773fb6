supply: current from vdd of the released channel and its clocked controller, I_B excluded
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/build/ctrl/llano_ctrl.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} sin({iback} 10n 20k)

.param clock_period=1u
.include $ROOT/benches/clock.inc

* the controller runs from the same supply; its outputs see the wire load of the analog pins
rq1 hi_s qsel1 1k
rq0 lo_s qsel0 1k
xctrl vdd 0 clk en bias_ok qsel1 qsel0 c_bias_en c_rst c_rst_b c_clamp c_clamp_b c_byp c_byp_b
+ c_d3 c_d2 c_d1 c_d0 c_db3 c_db2 c_db1 c_db0 c_ready llano_ctrl
c1 c_rst 0 50f
c2 c_rst_b 0 50f
c3 c_clamp 0 50f
c4 c_clamp_b 0 50f
c5 c_byp 0 50f
c6 c_byp_b 0 50f
c7 c_d3 0 50f
c8 c_d2 0 50f
c9 c_d1 0 50f
c10 c_d0 0 50f
c11 c_db3 0 50f
c12 c_db2 0 50f
c13 c_db1 0 50f
c14 c_db0 0 50f

.control
save i(vdd)
* the controller's flops need steps of 0.2 us at most between clock edges; at 0.5 us a
* transistor-level run miscounted and released the output after 16 clocks
tran 0.1u 50u 0 0.2u
meas tran idd avg i(vdd) from=10u to=50u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
