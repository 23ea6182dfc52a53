* the RTL runs in Icarus inside d_cosim because the kit-cell transistor netlist took over 10
* CPU-minutes a conversion. the logic's own power is measured on those transistors by
* guimon.logic_power and added to the converter's (docs/notes/cosim.md)
.subckt guimon_ctrl clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7 smp smp_b sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 cclk fclk fwin range_sw code0 code1 code2 code3 code4 code5 valid range_q vdd vss
aib [clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7] [d_clk d_rst_n d_range_hi d_cmp_c d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7] guimon_ctrl_in
* inputs are read at mid-supply, and the bridge delays are 10 ps instead of the 1 ns default
.model guimon_ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
actl [d_clk d_rst_n d_range_hi d_cmp_c d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7] [do_smp do_smp_b do_sel_lo0 do_sel_lo1 do_sel_lo2 do_sel_lo3 do_sel_lo4 do_sel_lo5 do_sel_lo6 do_sel_lo7 do_sel_hi1 do_sel_hi2 do_sel_hi3 do_sel_hi4 do_sel_hi5 do_sel_hi6 do_sel_hi7 do_sel_hi8 do_cclk do_fclk do_fwin do_range_sw do_code0 do_code1 do_code2 do_code3 do_code4 do_code5 do_valid do_range_q] guimon_ctrl_vvp
.model guimon_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/guimon_ctrl.vvp"]
aob [do_smp do_smp_b do_sel_lo0 do_sel_lo1 do_sel_lo2 do_sel_lo3 do_sel_lo4 do_sel_lo5 do_sel_lo6 do_sel_lo7 do_sel_hi1 do_sel_hi2 do_sel_hi3 do_sel_hi4 do_sel_hi5 do_sel_hi6 do_sel_hi7 do_sel_hi8 do_cclk do_fclk do_fwin do_range_sw do_code0 do_code1 do_code2 do_code3 do_code4 do_code5 do_valid do_range_q] [a_smp a_smp_b a_sel_lo0 a_sel_lo1 a_sel_lo2 a_sel_lo3 a_sel_lo4 a_sel_lo5 a_sel_lo6 a_sel_lo7 a_sel_hi1 a_sel_hi2 a_sel_hi3 a_sel_hi4 a_sel_hi5 a_sel_hi6 a_sel_hi7 a_sel_hi8 a_cclk a_fclk a_fwin a_range_sw a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_valid a_range_q] guimon_ctrl_out
.model guimon_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
* output drivers
* buf_2, the strength of the synthesised netlist's drivers of the analog-facing outputs, so switch
* gates and clocks see a real driver's edges and load
xb_smp a_smp vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
xb_smp_b a_smp_b vss vss vdd vdd smp_b sky130_fd_sc_hd__buf_2
xb_sel_lo0 a_sel_lo0 vss vss vdd vdd sel_lo0 sky130_fd_sc_hd__buf_2
xb_sel_lo1 a_sel_lo1 vss vss vdd vdd sel_lo1 sky130_fd_sc_hd__buf_2
xb_sel_lo2 a_sel_lo2 vss vss vdd vdd sel_lo2 sky130_fd_sc_hd__buf_2
xb_sel_lo3 a_sel_lo3 vss vss vdd vdd sel_lo3 sky130_fd_sc_hd__buf_2
xb_sel_lo4 a_sel_lo4 vss vss vdd vdd sel_lo4 sky130_fd_sc_hd__buf_2
xb_sel_lo5 a_sel_lo5 vss vss vdd vdd sel_lo5 sky130_fd_sc_hd__buf_2
xb_sel_lo6 a_sel_lo6 vss vss vdd vdd sel_lo6 sky130_fd_sc_hd__buf_2
xb_sel_lo7 a_sel_lo7 vss vss vdd vdd sel_lo7 sky130_fd_sc_hd__buf_2
xb_sel_hi1 a_sel_hi1 vss vss vdd vdd sel_hi1 sky130_fd_sc_hd__buf_2
xb_sel_hi2 a_sel_hi2 vss vss vdd vdd sel_hi2 sky130_fd_sc_hd__buf_2
xb_sel_hi3 a_sel_hi3 vss vss vdd vdd sel_hi3 sky130_fd_sc_hd__buf_2
xb_sel_hi4 a_sel_hi4 vss vss vdd vdd sel_hi4 sky130_fd_sc_hd__buf_2
xb_sel_hi5 a_sel_hi5 vss vss vdd vdd sel_hi5 sky130_fd_sc_hd__buf_2
xb_sel_hi6 a_sel_hi6 vss vss vdd vdd sel_hi6 sky130_fd_sc_hd__buf_2
xb_sel_hi7 a_sel_hi7 vss vss vdd vdd sel_hi7 sky130_fd_sc_hd__buf_2
xb_sel_hi8 a_sel_hi8 vss vss vdd vdd sel_hi8 sky130_fd_sc_hd__buf_2
xb_cclk a_cclk vss vss vdd vdd cclk sky130_fd_sc_hd__buf_2
xb_fclk a_fclk vss vss vdd vdd fclk sky130_fd_sc_hd__buf_2
xb_fwin a_fwin vss vss vdd vdd fwin sky130_fd_sc_hd__buf_2
xb_range_sw a_range_sw vss vss vdd vdd range_sw sky130_fd_sc_hd__buf_2
xb_code0 a_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xb_code1 a_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb_code2 a_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb_code3 a_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb_code4 a_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb_code5 a_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xb_valid a_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xb_range_q a_range_q vss vss vdd vdd range_q sky130_fd_sc_hd__buf_2
.ends guimon_ctrl
