channel: whole IP with its controller, enable, release and a 20 kHz tone
.option num_threads=1
* KLU takes about 40% off the run time; with the edge breakpoints it counts as the default solver does
.option klu
.include $ROOT/benches/ip.inc

* en rises at 5 us and bias_ok 17 to 19 us later at the three corners; the output is released 514
* clocks after bias_ok, one either way. The run ends two tone periods after a release that follows
* bias_ok at 35 us.
.csparam tstop={35u + 515*clock_period + 2/20k}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.clamp) v(vdd) v(ready) v(clk) v(xdut.bias_ok)
* the controller's flops need steps of 0.2 us at most between clock edges; at 0.5 us a
* transistor-level run miscounted and released the output after 16 clocks
tran 0.1u $&tstop 0 0.2u
wrdata channel.dat v(out) v(xdut.clamp) v(vdd) v(clk) v(xdut.bias_ok)
.endc
.end
