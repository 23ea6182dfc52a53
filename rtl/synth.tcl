yosys -import

set out $::env(OUT)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# cells kept out of the netlist
set dont_use {
  *__fill_* *__tap* *__decap_* *__diode_* *__probe*
  *__lpflow_* *__sdf* *__sedf* *__sdlclkp*
}
set dont_use_args {}
foreach c $dont_use { lappend dont_use_args -dont_use $c }

# kit cells as black boxes, so that checks see their pin directions
read_liberty -lib $lib
read_slang rtl/guimon_ctrl.sv
hierarchy -check -top guimon_ctrl
synth -top guimon_ctrl -flatten
dfflibmap -liberty $lib {*}$dont_use_args
abc -liberty $lib {*}$dont_use_args
opt_clean

# each output to an analog switch gets its own buf_2, even where sel_hi(k+1) and sel_lo(k)
# are the same net inside
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X \
  w:smp w:smp_b w:cclk w:fclk w:fwin w:range_sw w:sel_lo* w:sel_hi*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
yosys rename -enumerate

tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/guimon_ctrl.v
write_json $out/guimon_ctrl.json
