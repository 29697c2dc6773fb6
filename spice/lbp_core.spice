* log-domain bandpass core: lossy section on c1, lossless section on c2
.subckt lbp_core vdd vss iin isig idamp iq vbp rst rst_b

* loop devices are nfet_01v8 w=40 l=2, each in its own p-well inside one deep n-well with the body
* on the source; at their quiescent 160 nA to 600 nA they run at gm/id 24.0 to 24.9/V (ic below 0.1)
* with 290 fF to 330 fF of gate

* input diode, v(iin) = vgs(iin + ioff); 288 nA at 100 nA background
xm_in iin iin vlo vlo sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* lossy follower, v(n1) = v(c1) - vgs(i_int); m_fb1 holds it at i_int = 128 i_b/17 (301 nA)
* xm_lim1 and xm_lim2 (27 kohm) keep each follower sink within reach of the pmos charge mirror.
* With a bare sink, an overload that took a capacitor down to its follower's source latched the
* section there, the discharge device in triode holding the mirror's whole current.
xm_fa1 f1 c1 n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_fb1 n1 f1 s1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_lim1 s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lossy charge i_int (iin + ioff) / y1, 600 nA quiescent, turned into c1 by a pmos mirror
* (w=16 l=1, gm/id 17.3/V, pole near 4 MHz)
xm_ch1 h1 iin n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_cc1 k1 vcb h1 h1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_pk1 k1 k1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm_pc1 c1 k1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* coupling from the lossless state, i_int z / y1 out of c1 (440 nA)
xm_x1 c1 c2 n1 n1 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* damping, idamp = i_int / q out of c1; strong inversion (gm/id 11.9/V) keeps its noise low
* the sink is drawn 9% wider than its diode, which sets q = 2.0 at tt against the losses of the loops
xm_dd idamp idamp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_da c1 idamp vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=16 ad=0.27 as=0.27 pd=2.46 ps=2.46

* output, the lossy state y1 (160 nA quiescent) sunk from isig
xm_out isig c1 vlo vlo sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* lossless follower, v(n2) = v(c2) - vgs(i_int)
xm_fa2 f2 c2 n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_fb2 n2 f2 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_lim2 s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42

* lossless charge i_int y1 / z into c2 (230 nA)
xm_ch2 h2 c1 n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_cc2 k2 vcb h2 h2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm_pk2 k2 k2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xm_pc2 c2 k2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* quiescent sink i_int i_q / z out of c2, which balances the charge when y1 = i_q; the reference
* diode runs at twice i_q, which halves its noise on the sink, and is drawn 5% wider than twice
* the loop width to cancel the drain-bias offset of the lossless balance (y1 was 5.5% high at tt)
xm_q iq iq vlo vlo sky130_fd_pr__nfet_01v8 w=84 l=2 ad=24.4 as=24.4 pd=168.6 ps=168.6
xm_y2 c2 iq n2 n2 sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* cascode bias one vgs above vlo (0.59 V at i_b); the cascodes hold the charge devices' drains
* still, since a moving drain shifts vgs by its dibl (7 mV/V at l=2) and shows up as second harmonic
xm_cb vcb vcb vlo vlo sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pcb vcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common source rail of the loops, about 0.4 V; every loop crosses it once up and once down
xm_lo vlo vlo vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* vlo source follower, 240 nA at rest from a replica of xm_lo and itself at 20 nA
* The diode only sinks, so the capacitors' displacement current on a fast background step pulled
* vlo to vss. The follower sources microamperes for a dip of tens of millivolts.
xm_pr vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_lr2 vref vref lr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_lr1 lr lr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ls vdd vref vlo vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* integrating capacitors, 61.8 pF each for f0 = 20 kHz; referred to vlo so that its movement cancels
xc1 c1 vlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=34
xc2 c2 vlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=34

* precharge to the quiescent level while rst is high
xm_r1n c1 rst iq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r1p c1 rst_b iq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r2n c2 rst iq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r2p c2 rst_b iq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lbp_core
