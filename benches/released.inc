* analog channel, released at the nominal q, with the bench photodiode and its 5 pF load
.param ibias=40n iback=100n

* the loops of the core and the output stage need more newton iterations than the default 100
.option itl1=1000

vdd vdd 0 {vdd}
ib vdd ib dc {ibias}
xpd vss_pd pd sky130_fd_pr__photodiode area=42025 perim=820
vpd vss_pd 0 0
xa vdd 0 pd ib out en byp byp_b d3 d2 d1 d0 db3 db2 db1 db0 rst rst_b clamp clamp_b bias_ok llano_analog
cload out 0 5p

* initial guesses at the loop nodes; at ss_cold newton otherwise wanders into a latched state of
* the loops with microamperes in the lossless charge mirror
.nodeset v(xa.xcore.c1)=0.88 v(xa.xcore.c2)=0.88 v(xa.xcore.vlo)=0.42 v(xa.sum)=0.9 v(xa.iq)=0.88
.nodeset v(xa.xcore.n1)=0.4 v(xa.xcore.n2)=0.4 v(xa.vbp)=0.74
.nodeset v(xa.isig)={vdd/2} v(out)={vdd/2} v(xa.xcore.f1)=0.67 v(xa.xcore.f2)=0.67

* controls through 1 kohm, as the controller leaves them after release; sel0 to sel3 pick the q group
.param sel3=0 sel2=0 sel1=1 sel0=0
ven en_s 0 {vdd}
ren en_s en 1k
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rbyp lo_s byp 1k
rbypb hi_s byp_b 1k
rrst lo_s rst 1k
rrstb hi_s rst_b 1k
rcl lo_s clamp 1k
rclb hi_s clamp_b 1k
vd3 d3_s 0 {sel3*vdd}
rd3 d3_s d3 1k
vd2 d2_s 0 {sel2*vdd}
rd2 d2_s d2 1k
vd1 d1_s 0 {sel1*vdd}
rd1 d1_s d1 1k
vd0 d0_s 0 {sel0*vdd}
rd0 d0_s d0 1k
vdb3 db3_s 0 {(1-sel3)*vdd}
rdb3 db3_s db3 1k
vdb2 db2_s 0 {(1-sel2)*vdd}
rdb2 db2_s db2 1k
vdb1 db1_s 0 {(1-sel1)*vdd}
rdb1 db1_s db1 1k
vdb0 db0_s 0 {(1-sel0)*vdd}
rdb0 db0_s db0 1k
