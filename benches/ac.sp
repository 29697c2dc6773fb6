ac: transimpedance of the released channel at I_B = 40 nA, 100 nA background
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} ac 1

.control
set wr_singlescale
set wr_vecnames
* operating point reached from the reset state, released as the controller releases it
alterparam hold = 1
reset
tran 1u 300u 0 2u
foreach net c1 c2 vlo n1 n2 k1 k2 f1 f2 s1 s2 vref lr h1 h2 vcb
  let final = v(xa.xcore.$net)[length(v(xa.xcore.$net)) - 1]
  alterparam guess_$net = $&final
end
foreach net sum iq vbp isig
  let final = v(xa.$net)[length(v(xa.$net)) - 1]
  alterparam guess_$net = $&final
end
let final = v(out)[length(v(out)) - 1]
alterparam guess_out = $&final
alterparam hold = 0
reset
op
wrdata loop.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1) v(xa.xcore.k1) v(xa.xcore.h1) v(xa.xcore.k2) v(xa.xcore.h2)
ac dec 40 200 1meg
let zt = mag(v(out))
wrdata ac.dat zt
.endc
.end
