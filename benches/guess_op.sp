guess_op: operating point of the released channel from the fixed initial guesses alone, I_B = 40 nA, 100 nA background
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} ac 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata loop.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1) v(xa.xcore.k1) v(xa.xcore.h1) v(xa.xcore.k2) v(xa.xcore.h2)
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata ac.dat zt
.endc
.end
