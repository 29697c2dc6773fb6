* analog channel, released at the nominal q, with the bench photodiode and its 5 pF load
.param ibias=40n iback=100n

vdd vdd 0 {vdd}
ib vdd ib dc {ibias}
xpd vss_pd pd sky130_fd_pr__photodiode area=PD_AREA perim=PD_PERIM
vpd vss_pd 0 0
xa vdd 0 pd ib out en byp byp_b d3 d2 d1 d0 db3 db2 db1 db0 rst rst_b clamp clamp_b bias_ok llano_analog
cload out 0 5p

* controls through 1 kohm, as the controller leaves them after release at qsel = 10
ven en_s 0 {vdd}
ren en_s en 1k
vlo lo_s 0 0
vhi hi_s 0 {vdd}
rbyp lo_s byp 1k
rbypb hi_s byp_b 1k
rd3 lo_s d3 1k
rd2 lo_s d2 1k
rd1 hi_s d1 1k
rd0 lo_s d0 1k
rdb3 hi_s db3 1k
rdb2 hi_s db2 1k
rdb1 lo_s db1 1k
rdb0 hi_s db0 1k
rrst lo_s rst 1k
rrstb hi_s rst_b 1k
rcl lo_s clamp 1k
rclb hi_s clamp_b 1k
