tune: centre frequency at I_B = 20 and 60 nA
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} ac 1

.control
set wr_singlescale
set wr_vecnames
alterparam ibias = 20n
reset
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata tune_20.dat zt
alterparam ibias = 60n
reset
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata tune_60.dat zt
.endc
.end
