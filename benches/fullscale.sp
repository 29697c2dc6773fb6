fullscale: full-scale tone at f0 on the lowest background that allows it, at Q = 2 and Q = 4
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
.param tone=60n

* full scale shrinks with i_b below 40 nA
.param scale={min(1, ibias/40n)}
iph pd 0 dc {iback*scale} sin({iback*scale} {tone*scale} 20k)

.control
set wr_singlescale
set wr_vecnames
save v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)

* q = 2: 120 nA p-p on 60 nA
alterparam iback = 60n
alterparam tone = 0
* operating point reached from the reset state, released as the controller releases it
alterparam hold = 1
reset
tran 1u 300u 0 2u
foreach net c1 c2 vlo n1 n2 k1 k2 f1 f2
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
alterparam tone = 60n
reset
op
wrdata loop_q2_op.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
tran 0.2u 400u 200u 0.2u
wrdata loop_q2.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)

* q = 4: 60 nA p-p on 30 nA
alterparam qsel = 3
alterparam iback = 30n
alterparam tone = 0
* operating point reached from the reset state, released as the controller releases it
alterparam hold = 1
reset
tran 1u 300u 0 2u
foreach net c1 c2 vlo n1 n2 k1 k2 f1 f2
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
alterparam tone = 30n
reset
op
wrdata loop_q4_op.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
tran 0.2u 400u 200u 0.2u
wrdata loop_q4.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
.endc
.end
