background: passband transimpedance at backgrounds of 20, 100 and 160 nA
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} ac 1

.control
set wr_singlescale
set wr_vecnames
foreach level 20 100 160
  alterparam iback = {$level}n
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
  wrdata loop_{$level}.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
  ac dec 40 200 1meg
  let zt = mag(v(out))
  wrdata bg_{$level}.dat zt
end
.endc
.end
