core: current gain of the bandpass core alone at I_B = 40 nA, Q = 2, 100 nA background
.option num_threads=1
.option itl1=1000

vdd vdd 0 {vdd}
xcore vdd 0 iin isig idamp iq vbp rst rst_b lbp_core

* bias currents as the bias bank sets them at I_B = 40 nA and Q = 2; the input carries the
* 100 nA background plus the 2 I_B offset
iin vdd iin dc 300n ac 1
idamp vdd idamp dc 160n
iq vdd iq dc 320n

* follower gate bias, one unit of the follower sources at I_B/4
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
ibp vbp 0 dc 10n

* output held at half the supply, as the transimpedance stage holds it
vsig isig 0 {vdd/2}

* reset released through 1 kohm
vlow low 0 0
vhigh high 0 {vdd}
rrst low rst 1k
rrstb high rst_b 1k

* initial guesses at the loop nodes, as in the channel benches
.nodeset v(xcore.c1)=0.88 v(xcore.c2)=0.88 v(xcore.vlo)=0.42 v(iin)=0.9 v(iq)=0.88
.nodeset v(xcore.n1)=0.4 v(xcore.n2)=0.4 v(xcore.k1)=1.05 v(xcore.k2)=1.05 v(vbp)=0.74
.nodeset v(xcore.f1)=0.67 v(xcore.f2)=0.67

.control
set wr_singlescale
set wr_vecnames
ac dec 40 200 1meg
let gain = mag(i(vsig))
wrdata ac.dat gain
.endc
.end
