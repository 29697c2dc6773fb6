startup: analog channel from a supply ramp, enabled and sequenced as the controller does, at I_B = 40 and 20 nA
.option num_threads=1
.include $ROOT/spice/llano_analog.spice
.param ibias=40n iback=100n

* the loops of the core and the output stage need more newton iterations than the default 100
.option itl1=1000

* supply and bias ramp up together over 10 us, en rises at 20 us
.param ramp=10u enable=20u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ib vdd ib pwl(0 0 {ramp} {ibias})
xpd vss_pd pd sky130_fd_pr__photodiode area=42025 perim=820
vpd vss_pd 0 0
iph pd 0 dc {iback}
xa vdd 0 pd ib out en byp byp_b d3 d2 d1 d0 db3 db2 db1 db0 rst rst_b clamp clamp_b bias_ok llano_analog
cload out 0 5p

* controller sequence at 1 MHz with count 0 at 3 us after en: rst falls at count 256, the q = 2
* group takes over at 384, byp falls at 480 and clamp at 512
* The controller starts the count only after bias_ok, which rises 17 to 38 us after en at I_B = 40
* and 20 nA, so the bank has less time here to settle than in use.
.param count0={enable + 3u}
.param t_rst={count0 + 256u} t_dsel={count0 + 384u} t_byp={count0 + 480u} t_clamp={count0 + 512u}
.param edge=5n
ven en_s 0 pwl(0 0 {enable} 0 {enable + edge} {vdd})
ren en_s en 1k
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {t_rst} {vdd} {t_rst + edge} 0)
rrst rst_s rst 1k
vrstb rstb_s 0 pwl(0 0 {t_rst} 0 {t_rst + edge} {vdd})
rrstb rstb_s rst_b 1k
vbyp byp_s 0 pwl(0 0 {ramp} {vdd} {t_byp} {vdd} {t_byp + edge} 0)
rbyp byp_s byp 1k
vbypb bypb_s 0 pwl(0 0 {t_byp} 0 {t_byp + edge} {vdd})
rbypb bypb_s byp_b 1k
vcl cl_s 0 pwl(0 0 {ramp} {vdd} {t_clamp} {vdd} {t_clamp + edge} 0)
rcl cl_s clamp 1k
vclb clb_s 0 pwl(0 0 {t_clamp} 0 {t_clamp + edge} {vdd})
rclb clb_s clamp_b 1k
vd3 d3_s 0 pwl(0 0 {ramp} {vdd} {t_dsel} {vdd} {t_dsel + edge} 0)
rd3 d3_s d3 1k
vdb3 db3_s 0 pwl(0 0 {t_dsel} 0 {t_dsel + edge} {vdd})
rdb3 db3_s db3 1k
vd1 d1_s 0 pwl(0 0 {t_dsel} 0 {t_dsel + edge} {vdd})
rd1 d1_s d1 1k
vdb1 db1_s 0 pwl(0 0 {ramp} {vdd} {t_dsel} {vdd} {t_dsel + edge} 0)
rdb1 db1_s db1 1k
vlo lo_s 0 0
vhi hi_s 0 pwl(0 0 {ramp} {vdd})
rd2 lo_s d2 1k
rd0 lo_s d0 1k
rdb2 hi_s db2 1k
rdb0 hi_s db0 1k

* n U_T at this corner: a loop device of the core's size and bias, stepped by 5% at 600 us
xcal cal cal 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
ical 0 cal dc 160n
istep 0 cal pwl(0 0 600u 0 600.1u 8n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(en) v(clamp) v(bias_ok) v(xa.xcore.c1) v(xa.iq) v(xa.xcore.c2) v(xa.xcore.n2) v(xa.xcore.vlo) v(cal)

foreach bias 40 20
  alterparam ibias = {$bias}n
  reset
  tran 0.1u 650u 0 0.2u
  wrdata startup_{$bias}.dat v(vdd) v(out) v(en) v(clamp) v(bias_ok) v(xa.xcore.c1) v(xa.iq) v(xa.xcore.c2) v(xa.xcore.n2) v(xa.xcore.vlo) v(cal)
end
.endc
.end
