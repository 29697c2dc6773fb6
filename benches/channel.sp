channel: whole IP with its controller, enable, release and a 20 kHz tone
.option num_threads=1
.include $ROOT/benches/ip.inc

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.clamp) v(vdd) v(ready)
tran 0.1u 900u 0 0.2u
wrdata channel.dat v(out) v(xdut.clamp) v(vdd)
.endc
.end
