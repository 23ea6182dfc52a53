* the benches include guimon_ctrl from spice/guimon_ctrl_cosim.spice for transients and from
* build/rtl/guimon_ctrl.spice for the logic's power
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
* wire loads
* estimated for the floorplan of the 0.02 mm2 area budget. hold and vlo carry 5 fF more for the
* coarse comparator's inputs, whose cell has no wire load of its own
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
