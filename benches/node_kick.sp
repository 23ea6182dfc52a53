node_kick: disturbance of a monitored node of 1 pF that the converter reads through 10 kOhm
* the node is held at each level through 1 MOhm from an ideal source. a switch across the
* 1 MOhm presets it for a frame and opens a frame ahead of the two judged conversions, so the
* three levels share one run
.include ../spice/guimon_ctrl_cosim.spice
.include ../spice/guimon_adc.spice
.param vdd=1.8 vref=0.8
vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10
vclk clks 0 pulse(0 {vdd} 10n 0.3n 0.3n 30.95n 62.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 80n 0 80.3n {vdd})
rrst rsts rst_n 100
vrng rngs 0 {vdd}
rrng rngs range_hi 100

* monitored node: 0.05, 0.4 and 0.75 V, each level switched in just after a flash has fired
vlevel lev 0 pwl(0 0.05 2170n 0.05 2171n 0.4 4170n 0.4 4171n 0.75)
rhold lev node 1meg
cnode node 0 1p
rin node vin 10k

* preset switch, closed 0..670, 2170..2670 and 4170..4670 ns
vpre pre 0 pwl(0 1 670n 1 671n 0 2170n 0 2171n 1 2670n 1 2671n 0 4170n 0 4171n 1 4670n 1 4671n 0)
spre lev node pre 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e12

* judged conversions, two at each level
vjudge judge 0 pwl(0 0 1170n 0 1171n 1 2165n 1 2166n 0 3170n 0 3171n 1 4165n 1 4166n 0
+ 5170n 0 5171n 1 6165n 1 6166n 0)

* dut and output loads
xdut vin vref clk rst_n range_hi code0 code1 code2 code3 code4 code5 valid range_q vdd 0 guimon_adc
xl0 code0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1 code1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 code2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 code3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 code4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 code5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xlv valid 0 0 vdd vdd lv sky130_fd_sc_hd__inv_1
xlr range_q 0 0 vdd vdd lr sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(node) v(lev) v(judge) v(vin)
tran 0.5n 6170n 0 0.5n
wrdata node.txt v(node) v(lev) v(judge) v(vin)
.endc
.end
