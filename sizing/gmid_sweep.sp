gm/ID characterisation of nfet_01v8 and pfet_01v8
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.option num_threads=1
.param lval=1 wval=5 vsb=0

* nfet: gate, drain swept from a grounded source; body below the source by vsb
vgn gn 0 0
vdn dn 0 0.9
vbn bn 0 {-vsb}
xn dn gn 0 bn sky130_fd_pr__nfet_01v8 w={wval} l={lval} ad={wval*0.29} as={wval*0.29} pd={2*wval+0.58} ps={2*wval+0.58}

* pfet: mirror image from vdd = 1.8
vsp sp 0 1.8
vgp gp 0 1.8
vdp dp 0 0.9
vbp bp 0 {1.8+vsb}
xp dp gp sp bp sky130_fd_pr__pfet_01v8 w={wval} l={lval} ad={wval*0.29} as={wval*0.29} pd={2*wval+0.58} ps={2*wval+0.58}

.control
set wr_singlescale
set wr_vecnames
foreach lv 0.15 0.5 1 2 4 8
  foreach vb 0 0.3
    alterparam lval = $lv
    alterparam vsb = $vb
    reset
    save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[gmbs] @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgs] @m.xn.msky130_fd_pr__nfet_01v8[cgd] @m.xn.msky130_fd_pr__nfet_01v8[cdd] @m.xn.msky130_fd_pr__nfet_01v8[vth]
    dc vgn 0 1.8 0.025 vdn 0.05 1.8 0.05
    wrdata {OUT}/nfet_{$lv}_{$vb}.dat @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[gmbs] @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgs] @m.xn.msky130_fd_pr__nfet_01v8[cgd] @m.xn.msky130_fd_pr__nfet_01v8[cdd] @m.xn.msky130_fd_pr__nfet_01v8[vth]
    save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[gmbs] @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgs] @m.xp.msky130_fd_pr__pfet_01v8[cgd] @m.xp.msky130_fd_pr__pfet_01v8[cdd] @m.xp.msky130_fd_pr__pfet_01v8[vth]
    dc vgp 1.8 0 -0.025 vdp 1.75 0 -0.05
    wrdata {OUT}/pfet_{$lv}_{$vb}.dat @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[gmbs] @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgs] @m.xp.msky130_fd_pr__pfet_01v8[cgd] @m.xp.msky130_fd_pr__pfet_01v8[cdd] @m.xp.msky130_fd_pr__pfet_01v8[vth]
    destroy all
  end
end
.endc
.end
