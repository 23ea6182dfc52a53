* the benches include guimon_ctrl from spice/guimon_ctrl_cosim.spice for transients and from
* build/rtl/guimon_ctrl.spice for the logic's power
.subckt guimon_adc vin vref clk rst_n range_hi code0 code1 code2 code3 code4 code5 valid range_q vdd vss
xsmp vin hold smp smp_b vdd vss guimon_sampler
xstr vref range_sw vss t1 t2 t3 t4 t5 t6 t7 t8 vdd vss guimon_string
xmux vss t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 vlo vhi vdd vss guimon_tapmux
xcc hold vlo cclk vdd cmp_c coarse_iso vdd vss guimon_cmp
xfl hold vlo vhi fclk flash_ton flash_iso q1 q2 q3 q4 q5 q6 q7 vdd vss guimon_flash
* the flash's tap-side capacitors
* they also follow the ladder whenever the window is 4/5, from phase 5 to the end of phase 0, so
* every conversion starts with them on window 4/5 and not on the previous frame's window. a jump
* from window 7 to window 0 would otherwise pull hold 2 mV down through the seven comparators'
* in-to-ip coupling. sel_lo4 and not smp, so that taps_on does not switch at the sampling edge
* (docs/notes/tap_caps.md)
xot fwin sel_lo4 flash_ton vdd vss guimon_adc_or
xoi coarse_iso sel_lo4 flash_iso vdd vss guimon_adc_or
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
cw17 coarse_iso vss 10f
cw18 flash_ton vss 10f
cw19 flash_iso vss 10f
.ends guimon_adc

* drives one input of the flash's taps_on gate and a wire to the bank
.subckt guimon_adc_or a b y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series: 3x the nfet
xp2 yb b m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xp1
xn1 yb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn2 yb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp3 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet for equal edges
xn3 y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one gate and a wire
.ends guimon_adc_or
