# rtl/rtl.mk: synthesis of guimon_ctrl to the kit's sky130_fd_sc_hd cells and
# its transistor-level SPICE subcircuit. Included from the top Makefile; paths
# count from the repository root.
#
#   make rtl         build/rtl/guimon_ctrl.v      Yosys netlist of kit cells
#                    build/rtl/guimon_ctrl.json   the same, for the netlister
#                    build/rtl/guimon_ctrl.spice  .subckt guimon_ctrl ... vdd vss
#                    build/rtl/stat.txt           cell count and area
#   make rtl-clean   removes build/rtl
#
# Needs yosys (read_slang built in), python3 and PDK_ROOT (sky130A).

RTL_BUILD     := build/rtl
RTL_KIT_SPICE  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL_YOSYS     ?= yosys
RTL_PYTHON    ?= python3

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/guimon_ctrl.spice $(RTL_BUILD)/guimon_ctrl.v

# Yosys's abc hangs where TERM is unset and TMPDIR is long: TMPDIR=/tmp.
$(RTL_BUILD)/guimon_ctrl.v $(RTL_BUILD)/guimon_ctrl.json &: rtl/guimon_ctrl.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "rtl: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp OUT=$(RTL_BUILD) $(RTL_YOSYS) -q -l $(RTL_BUILD)/yosys.log -c rtl/synth.tcl

$(RTL_BUILD)/guimon_ctrl.spice: $(RTL_BUILD)/guimon_ctrl.json rtl/netlist_spice.py
	@test -f "$(RTL_KIT_SPICE)" || { echo "rtl: no $(RTL_KIT_SPICE)" >&2; exit 1; }
	$(RTL_PYTHON) rtl/netlist_spice.py $(RTL_BUILD)/guimon_ctrl.json $(RTL_KIT_SPICE) $@ \
	  > $(RTL_BUILD)/netlist.txt
	@grep -E '^(cells|transistors) = ' $(RTL_BUILD)/netlist.txt

rtl-clean:
	rm -rf $(RTL_BUILD)

# The same RTL compiled for ngspice's d_cosim (Icarus), for the converter's transient benches.
.PHONY: rtl-cosim
rtl: $(RTL_BUILD)/guimon_ctrl.vvp
rtl-cosim: $(RTL_BUILD)/guimon_ctrl.vvp
$(RTL_BUILD)/guimon_ctrl.vvp: rtl/guimon_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s guimon_ctrl -o $@ rtl/guimon_ctrl.sv

# The skew bench's logic: the same RTL with every output but fwin 1 ns late, and its d_cosim
# subcircuit, spice/guimon_ctrl_cosim.spice pointed at that build.
rtl: $(RTL_BUILD)/guimon_ctrl_skew.vvp $(RTL_BUILD)/guimon_ctrl_cosim_skew.spice
$(RTL_BUILD)/guimon_ctrl_skew.vvp: rtl/guimon_ctrl.sv benches/skew_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s guimon_ctrl_skew -o $@ rtl/guimon_ctrl.sv benches/skew_ctrl.sv
$(RTL_BUILD)/guimon_ctrl_cosim_skew.spice: spice/guimon_ctrl_cosim.spice
	@mkdir -p $(RTL_BUILD)
	sed 's|build/rtl/guimon_ctrl.vvp|build/rtl/guimon_ctrl_skew.vvp|' $< > $@
	grep -q guimon_ctrl_skew.vvp $@
