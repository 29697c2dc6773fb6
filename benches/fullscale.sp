fullscale: full-scale tone at f0 on the lowest background that allows it, at Q = 2 and Q = 4
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
.param tone=60n
iph pd 0 dc {iback} sin({iback} {tone} 20k)

.control
set wr_singlescale
set wr_vecnames
save @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]

* q = 2: 120 nA p-p on 60 nA
alterparam iback = 60n
alterparam tone = 60n
reset
op
wrdata loop_q2_op.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 400u 200u 0.2u
wrdata loop_q2.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]

* q = 4: 60 nA p-p on 30 nA
alterparam sel1 = 0
alterparam sel0 = 1
alterparam iback = 30n
alterparam tone = 30n
reset
op
wrdata loop_q4_op.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 400u 200u 0.2u
wrdata loop_q4.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
.endc
.end
