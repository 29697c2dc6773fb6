thd: 120 nA p-p at 10 kHz on a 100 nA background
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.include $ROOT/benches/released.inc
iph pd 0 dc {iback} sin({iback} 60n 10k)

.control
set wr_singlescale
set wr_vecnames
save v(out) @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
tran 0.2u 700u 300u 0.2u
wrdata thd.dat v(out)
wrdata loop.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
.endc
.end
