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
  reset
  op
  wrdata loop_{$level}.dat @m.xa.xcore.xm_in.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_x1.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_out.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_fa2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_ch2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_cc2.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_q.msky130_fd_pr__nfet_01v8[id] @m.xa.xcore.xm_y2.msky130_fd_pr__nfet_01v8[id]
  ac dec 40 200 1meg
  let zt = mag(v(out))
  wrdata bg_{$level}.dat zt
end
.endc
.end
