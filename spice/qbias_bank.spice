* bias bank: every current of the channel as a ratio of i_b
.subckt qbias_bank vdd vss ib bias_en byp byp_b dsel3 dsel2 dsel1 dsel0 dsel_b3 dsel_b2 dsel_b1 dsel_b0
+ idamp ioff imir iq isub ibst itia bias_ok vpf

* at tt: nmos reference unit w=4 l=8 at i_b/2 (vgs 0.46 V, gm/id 23.7/V); nmos sink unit w=0.42 l=8
* at i_b/2 (vgs 0.57 V, gm/id 19.3/V); pmos unit w=0.42 l=8 at 4 i_b/17 (vsg 0.92 V, gm/id 15.4/V),
* the same unit as the core's follower sources on vpf

* enable
xm_eni bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_enp bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* i_b input diode, always conducting; its gate line nb is cut off and grounded in power-down
* The reference pair takes a wide unit (w=4 l=8) because every f0 follows its ratio, and at
* w=0.42 the kit raises a unit's vt mismatch by half for narrow width.
xm_ib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_nbn nb bias_en ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_nbp nb bias_en_b ib vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_nbz nb bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos diode at 8 i_b; its gate line vpg is pulled to vdd in power-down
* The diode spans 34 units rather than 32. That centres f0 between the hot corner with high
* capacitance and the cold one with low, where the margins to 14 and 26 kHz are smallest.
xm_pf vpg nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pd vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=34 mult=34 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pgz vpg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink bias: 4 i_b copied from vpf (17 units) into a diode of 8 small units at i_b/2, the density
* of the 20-unit sinks of the booster and the output amplifier; grounded in power-down
xm_pn nb2 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=17 mult=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_nd nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_n2z nb2 bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sinks: 10 i_b each to the booster and the output amplifier
xm_bst ibst nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=20 mult=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_tia itia nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=20 mult=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate filter near 200 Hz: a subthreshold nfet (in deep n-well, body on vpg) biased by a replica at
* i_b/85 gives about 50 Mohm, low enough that junction leakage on vpf moves it by well under 1 mV
xm_ts0 vts0 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts1 vts1 vpg vts0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts2 vts2 vpg vts1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts3 vts3 vpg vts2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts4 vts4 vpg vts3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts5 vts5 vpg vts4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts6 vts6 vpg vts5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts7 vts7 vpg vts6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts8 vts8 vpg vts7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts9 vts9 vpg vts8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts10 vts10 vpg vts9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts11 vts11 vpg vts10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts12 vts12 vpg vts11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts13 vts13 vpg vts12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts14 vts14 vpg vts13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts15 vts15 vpg vts14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts16 vts16 vpg vts15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts17 vts17 vpg vts16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts18 vts18 vpg vts17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ts19 vgr vpg vts18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rep vgr vgr vpg vpg sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_fr vpf vgr vpg vpg sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc_pf vdd vpf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9

* filter bypass while byp is high
xm_byn vpf byp vpg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_byp vpf byp_b vpg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* quiescent current i_q = 64 i_b/17 (16 units), twice over for the core's reference diode, and
* the subtraction current isub = i_q at the output node
xm_iq iq vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sub isub vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* offset base c0 = 48 i_b/17 (12 units), delivered through the input mirror
xm_c0 imir vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=12 mult=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* damping groups of 64, 32, 16 and 8 units give idamp = i_int/q for q = 0.5, 1, 2 and 4; the offset
* groups, half as large, give the damping share of ioff; the groups always conduct and are steered to
* their output or to vss, so that vpf carries gates only
xm_d3 dg3 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d3n idamp dsel3 dg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d3p idamp dsel_b3 dg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d3z dg3 dsel_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o3 og3 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o3n ioff dsel3 og3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o3p ioff dsel_b3 og3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o3z og3 dsel_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xm_d2 dg2 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d2n idamp dsel2 dg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d2p idamp dsel_b2 dg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d2z dg2 dsel_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o2 og2 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o2n ioff dsel2 og2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o2p ioff dsel_b2 og2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o2z og2 dsel_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xm_d1 dg1 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d1n idamp dsel1 dg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d1p idamp dsel_b1 dg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d1z dg1 dsel_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o1 og1 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o1n ioff dsel1 og1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o1p ioff dsel_b1 og1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o1z og1 dsel_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xm_d0 dg0 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d0n idamp dsel0 dg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d0p idamp dsel_b0 dg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d0z dg0 dsel_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o0 og0 vpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o0n ioff dsel0 og0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o0p ioff dsel_b0 og0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_o0z og0 dsel_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias_ok: the i_b copy xm_kn against a keeper of i_ref/27
* i_ref comes from 5 Mohm across an nmos diode, which leaves more of the supply on the resistor than a
* pmos diode would, and keeps the threshold between 8 and 13 nA over the corners
xm_krs vkt bias_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr_k1 vkt vk1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm a segment, 275 nA in all at tt
xr_k2 vk1 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xr_k3 vk2 vk3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xr_k4 vk3 vk4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
xr_k5 vk4 vkr vss sky130_fd_pr__res_high_po w=0.35 l=1000
xm_kr vkr vkr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=27 mult=27 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 27 units at 10 nA
xm_krz vkr bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper, one unit of the reference turned round by a pmos pair of one unit each
xm_kc vkp vkr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_kd vkp vkp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_kp ok_n vkp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_kn ok_n nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm_ib, so it carries i_b

* ok_n is held high in power-down, where nb is grounded and the keeper is off
xm_okz ok_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_okn bias_ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_okp bias_ok ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring (estimates)
c_x_nb nb vss 60f
c_x_nb2 nb2 vss 30f
c_x_vpf vpf vdd 100f
.ends qbias_bank
