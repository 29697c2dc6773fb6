core: current gain of the bandpass core alone at I_B = 40 nA, Q = 2, 100 nA background
.option num_threads=1
.option itl1=1000 gmin=1e-15

vdd vdd 0 {vdd}
xcore vdd 0 iin isig idamp iq vbp rst rst_b lbp_core

* bias currents as the bias bank makes them at I_B = 40 nA and Q = 2: its reference pair feeds
* 8 I_B into a pmos diode of 34 units, whose units the outputs copy. i_q takes 32 units and idamp
* 16; the input takes the 100 nA background and 20 units of offset (c0 of 12 and the q = 2 offset
* group of 8).
ib vdd nb dc 40n
xib nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf vbp nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=34 mult=34 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiq iq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdamp idamp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff iin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=20 mult=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
iin vdd iin dc 100n ac 1

* output held at half the supply, as the transimpedance stage holds it
vsig isig 0 {vdd/2}

* reset through 1 kohm, held for the first 20 us when hold is 1
.param hold=0
vrst rst_s 0 pwl(0 {hold*vdd} 20u {hold*vdd} 20.1u 0)
rrst rst_s rst 1k
vrstb rstb_s 0 pwl(0 {(1-hold)*vdd} 20u {(1-hold)*vdd} 20.1u {vdd})
rrstb rstb_s rst_b 1k

* initial guesses at the loop nodes, set from a release transient as in the channel benches
.param guess_c1=0.8 guess_c2=0.8 guess_vlo=0.37 guess_n1=0.35 guess_n2=0.35 guess_k1=1.1 guess_k2=1.1
.param guess_f1=0.65 guess_f2=0.65 guess_iin=0.8 guess_iq=0.8 guess_vbp=0.85
.nodeset v(xcore.c1)={guess_c1} v(xcore.c2)={guess_c2} v(xcore.vlo)={guess_vlo} v(xcore.n1)={guess_n1}
.nodeset v(xcore.n2)={guess_n2} v(xcore.k1)={guess_k1} v(xcore.k2)={guess_k2} v(xcore.f1)={guess_f1}
.nodeset v(xcore.f2)={guess_f2} v(iin)={guess_iin} v(iq)={guess_iq} v(vbp)={guess_vbp}
.param guess_s1=0.02 guess_s2=0.02 guess_vref=0.95 guess_lr=0.3 guess_h1=0.55 guess_h2=0.55 guess_vcb=1
.nodeset v(xcore.s1)={guess_s1} v(xcore.s2)={guess_s2} v(xcore.vref)={guess_vref} v(xcore.lr)={guess_lr}
.nodeset v(xcore.h1)={guess_h1} v(xcore.h2)={guess_h2} v(xcore.vcb)={guess_vcb}

.control
set wr_singlescale
set wr_vecnames
* operating point reached from the reset state
alterparam hold = 1
reset
tran 1u 300u 0 2u
foreach net c1 c2 vlo n1 n2 k1 k2 f1 f2 s1 s2 vref lr h1 h2 vcb
  let final = v(xcore.$net)[length(v(xcore.$net)) - 1]
  alterparam guess_$net = $&final
end
foreach net iin iq vbp
  let final = v($net)[length(v($net)) - 1]
  alterparam guess_$net = $&final
end
alterparam hold = 0
reset
ac dec 40 200 1meg
let gain = mag(i(vsig))
wrdata ac.dat gain
.endc
.end
