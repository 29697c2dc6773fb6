noise: output noise of the released channel, 100 nA background, photocurrent noiseless
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} ac 1

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata ac.dat zt
noise v(out) iph dec 40 500 200k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
