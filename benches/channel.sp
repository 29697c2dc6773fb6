channel: whole IP with its controller, enable, release and a 20 kHz tone
.option num_threads=1
* KLU takes about 40% off the run time; with the edge breakpoints it counts as the default solver does
.option klu
.include $ROOT/benches/ip.inc

* bias_ok rises before 17 us at every corner and the output is released 514 clocks later, one
* either way. The run ends two tone periods after the latest such release.
.csparam tstop={17u + 515*clock_period + 2/20k}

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
