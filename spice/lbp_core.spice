* log-domain bandpass core: lossy section on c1, lossless section on c2
.subckt lbp_core vdd vss iin isig idamp iq vbp rst rst_b

* loop devices: nfet_01v8, each in its own p-well in one deep n-well, body on source;
* w=40 l=2 (gm/id 24.9/V and cgg 290 fF at 160 nA)

* input diode, v(iin) = vgs(iin + ioff)
xm_in iin iin vlo vlo sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* lossy follower: v(n1) = v(c1) - vgs(i_int), held at i_int = 8 i_b by m_fb1
xm_fa1 f1 c1 n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_fb1 n1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lossy charge i_int (iin + ioff) / y1, turned into c1 by a pmos mirror
xm_ch1 k1 iin n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_pk1 k1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pc1 c1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling from the lossless state, i_int z / y1 out of c1
xm_x1 c1 c2 n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* damping, idamp = i_int / q out of c1
xm_dd idamp idamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_da c1 idamp vss vss sky130_fd_pr__nfet_01v8 w=0.92 l=16 ad=0.27 as=0.27 pd=2.42 ps=2.42

* output, the lossy state y1 sunk from isig
xm_out isig c1 vlo vlo sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* lossless follower: v(n2) = v(c2) - vgs(i_int)
xm_fa2 f2 c2 n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_fb2 n2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lossless charge i_int y1 / z into c2
xm_ch2 k2 c1 n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_pk2 k2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pc2 c2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* quiescent sink i_int i_q / z out of c2; it balances the charge when y1 = i_q
xm_q iq iq vlo vlo sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_y2 c2 iq n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* common source rail of the loops; every loop crosses it once up and once down
xm_lo vlo vlo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* integrating capacitors, referred to vlo so that its movement cancels
xc1 c1 vlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=34
xc2 c2 vlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=34

* precharge to the quiescent level while rst is high
xm_r1n c1 rst iq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r1p c1 rst_b iq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r2n c2 rst iq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r2p c2 rst_b iq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p-well to deep n-well junctions of the floating-source devices (estimates, 44 x 6 um wells)
c_w_c1 c1 vdd 100f
c_w_n1 n1 vdd 300f
c_w_n2 n2 vdd 300f
c_w_lo vlo vdd 500f

* wiring (estimates)
c_x_in iin vss 50f
c_x_k1 k1 vss 20f
c_x_k2 k2 vss 20f
c_x_f1 f1 vss 20f
c_x_f2 f2 vss 20f
.ends lbp_core
