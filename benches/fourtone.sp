fourtone: 30 nA p-p each at 10, 20, 40 and 80 kHz on a 100 nA background
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
.param tone=15n
iph pd 0 dc {iback}
i10 pd 0 dc 0 sin(0 {tone} 10k)
i20 pd 0 dc 0 sin(0 {tone} 20k)
i40 pd 0 dc 0 sin(0 {tone} 40k)
i80 pd 0 dc 0 sin(0 {tone} 80k)

.control
set wr_singlescale
set wr_vecnames
alterparam tone = 0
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
alterparam tone = 15n
reset
save v(out)
tran 0.2u 500u 300u 0.2u
wrdata fourtone.dat v(out)
.endc
.end
