* guimon_adc: the converter. Included by the benches, never listed as a sign-off cell.
* 6 bits, 2 MS/s: a 3-bit SAR on the reference string picks the segment (coarse comparator
* against vlo), the tap multiplexer lends that segment's ends to the fine ladder, and the flash
* reads 3 more bits; guimon_ctrl (SystemVerilog, synthesised to sky130_fd_sc_hd) sequences the
* frame of eight 16 MHz cycles and writes code[5:0] with valid and range_q.
* range_hi = 1: 0 to 0.8 V (vref); range_hi = 0: 0 to 0.5 V.
* The bench includes guimon_ctrl: spice/guimon_ctrl_cosim.spice (RTL in d_cosim behind kit-cell
* drivers) for the converter's transients, build/rtl/guimon_ctrl.spice (kit-cell transistors) for
* the logic's power.
* Wire loads: estimates for the floorplan of the architecture's area budget (0.02 mm2):
* 20 fF on hold, vlo and vhi, 10 fF on each string tap and select, 15 fF on each clock; hold and
* vlo carry 5 fF more for the coarse comparator's inputs, whose cell has no wire load of its own.
.subckt guimon_adc vin vref clk rst_n range_hi code0 code1 code2 code3 code4 code5 valid range_q vdd vss
xsmp vin hold smp smp_b vdd vss guimon_sampler
xstr vref range_sw vss t1 t2 t3 t4 t5 t6 t7 t8 vdd vss guimon_string
xmux vss t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 vlo vhi vdd vss guimon_tapmux
xcc hold vlo cclk vdd cmp_c coarse_iso vdd vss guimon_cmp
xfl hold vlo vhi fclk fwin coarse_iso q1 q2 q3 q4 q5 q6 q7 vdd vss guimon_flash
xctl clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7 smp smp_b
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 cclk fclk fwin range_sw
+ code0 code1 code2 code3 code4 code5 valid range_q vdd vss guimon_ctrl
cw1 hold vss 25f
cw2 vlo vss 25f
cw3 vhi vss 20f
cw4 t1 vss 10f
cw5 t2 vss 10f
cw6 t3 vss 10f
cw7 t4 vss 10f
cw8 t5 vss 10f
cw9 t6 vss 10f
cw10 t7 vss 10f
cw11 t8 vss 10f
cw12 cclk vss 15f
cw13 fclk vss 15f
cw14 smp vss 15f
cw15 smp_b vss 15f
cw16 fwin vss 15f
cw17 coarse_iso vss 15f
.ends guimon_adc
