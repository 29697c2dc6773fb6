fullscale: full-scale tone at f0 on the lowest background that allows it, at Q = 2 and Q = 4
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
.param tone=60n

* full scale shrinks with i_b below 40 nA
.param scale={min(1, ibias/40n)}
iph pd 0 dc {iback*scale} sin({iback*scale} {tone*scale} 20k 300u)

.control
set wr_singlescale
set wr_vecnames

* Each setting is one transient from the reset (rst and byp held for 20 us), the quiescent
* currents taken in the 20 us before the tone starts at 300 us. At ff, 1.7 V, 70 C the operating
* point from the release's guesses failed, and ngspice's fallback left the core off its equilibrium.
alterparam hold = 1

* q = 2: 120 nA p-p on 60 nA
alterparam iback = 60n
reset
tran 0.2u 700u 260u 0.2u
wrdata loop_q2.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)

* q = 4: 60 nA p-p on 30 nA
destroy all
alterparam qsel = 3
alterparam iback = 30n
alterparam tone = 30n
reset
tran 0.2u 700u 260u 0.2u
wrdata loop_q4.dat v(xa.sum) v(xa.xcore.vlo) v(xa.xcore.n1) v(xa.xcore.n2) v(xa.xcore.c1) v(xa.xcore.c2) v(xa.iq) v(cal0) v(cal1)
.endc
.end
