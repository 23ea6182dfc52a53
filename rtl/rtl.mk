RTL_BUILD     := build/rtl
RTL_KIT_SPICE  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL_YOSYS     ?= yosys
RTL_PYTHON    ?= python3

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/guimon_ctrl.spice $(RTL_BUILD)/guimon_ctrl.v

# abc hangs where TERM is unset and TMPDIR is long, so TMPDIR is set to /tmp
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

# d_cosim build
.PHONY: rtl-cosim
rtl: $(RTL_BUILD)/guimon_ctrl.vvp
rtl-cosim: $(RTL_BUILD)/guimon_ctrl.vvp
$(RTL_BUILD)/guimon_ctrl.vvp: rtl/guimon_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s guimon_ctrl -o $@ rtl/guimon_ctrl.sv

# skew bench logic and its d_cosim subcircuit
rtl: $(RTL_BUILD)/guimon_ctrl_skew.vvp $(RTL_BUILD)/guimon_ctrl_cosim_skew.spice
$(RTL_BUILD)/guimon_ctrl_skew.vvp: rtl/guimon_ctrl.sv benches/skew_ctrl.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s guimon_ctrl_skew -o $@ rtl/guimon_ctrl.sv benches/skew_ctrl.sv
$(RTL_BUILD)/guimon_ctrl_cosim_skew.spice: spice/guimon_ctrl_cosim.spice
	@mkdir -p $(RTL_BUILD)
	sed 's|build/rtl/guimon_ctrl.vvp|build/rtl/guimon_ctrl_skew.vvp|' $< > $@
	grep -q guimon_ctrl_skew.vvp $@
