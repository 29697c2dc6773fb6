yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl
file mkdir $out

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

# cells kept out of the netlist
set avoid {}
foreach pattern {*lpflow* *probe* *diode* *fill* *tap* *decap* *conb* *clkdly* *dlygate* *dlymetal* *dlxt* *dlxb* *dlrt* *dlrb* *sdf* *edf* *einv* *ebuf* *mux2i* *_16 *_12} {
  lappend avoid -dont_use sky130_fd_sc_hd__$pattern
}

read_liberty -lib $liberty
read_slang rtl/llano_ctrl.sv --top llano_ctrl
hierarchy -check -top llano_ctrl
synth -top llano_ctrl -flatten
select -assert-none {t:$*latch*} {t:$_DLATCH*}

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean

# constants and outputs that share a net need cells of their own
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert -noinit
select -assert-none {t:$*} {t:*dl*}
tee -o $out/llano_ctrl.stat stat -liberty $liberty

write_verilog -noattr -noexpr $out/llano_ctrl.v
write_json $out/llano_ctrl.json
