* each level is switched 4 ns after the flash has fired, while the sampler is still open, so it
* settles through 10 kOhm for the whole 187.5 ns of tracking before its sampling edge.
* the measures read frames 1, 2, 12 and 14, so every order of levels must have fifteen
.include ../spice/guimon_adc.spice
.param vdd=1.8 vref=0.8
.param kfs={fsv/0.8}
vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10
vclk clks 0 pulse(0 {vdd} 10n 0.3n 0.3n 30.95n 62.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 80n 0 80.3n {vdd})
rrst rsts rst_n 100
vrng rngs 0 {rngv*vdd}
rrng rngs range_hi 100
rin vins vin 10k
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
save v(vins) v(xdut.hold) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(range_q) i(vdd) i(vr) v(vdd) v(vref)
+ v(xdut.cmp_c) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
+ v(xdut.cclk) v(xdut.fclk) v(xdut.xcc.ip) v(xdut.xcc.in)
+ v(xdut.xfl.xc1_ip) v(xdut.xfl.xc1_in) v(xdut.xfl.xc2_ip) v(xdut.xfl.xc2_in)
+ v(xdut.xfl.xc3_ip) v(xdut.xfl.xc3_in) v(xdut.xfl.xc4_ip) v(xdut.xfl.xc4_in)
+ v(xdut.xfl.xc5_ip) v(xdut.xfl.xc5_in) v(xdut.xfl.xc6_ip) v(xdut.xfl.xc6_in)
+ v(xdut.xfl.xc7_ip) v(xdut.xfl.xc7_in)
tran 1n 8300n 0 1n
let pw = -(v(vdd)*i(vdd) + v(vref)*i(vr))
meas tran pavg avg pw from=885n to=6885n
let analog_power_uw = pavg*1e6
print analog_power_uw
* tracking residual, 0.5 ns before each sampling edge
meas tran src1 find v(vins) at=1384.5n
meas tran hold1 find v(xdut.hold) at=1384.5n
meas tran src2 find v(vins) at=1884.5n
meas tran hold2 find v(xdut.hold) at=1884.5n
meas tran src12 find v(vins) at=6884.5n
meas tran hold12 find v(xdut.hold) at=6884.5n
meas tran src14 find v(vins) at=7884.5n
meas tran hold14 find v(xdut.hold) at=7884.5n
let settle = vector(4)
let settle[0] = abs(src1 - hold1)
let settle[1] = abs(src2 - hold2)
let settle[2] = abs(src12 - hold12)
let settle[3] = abs(src14 - hold14)
let settle_mv = 1000*vecmax(settle)
print settle_mv
wrdata logic_in.txt v(xdut.cmp_c) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
wrdata conv.txt v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) v(range_q)
wrdata kick.txt v(xdut.cclk) v(xdut.fclk) v(xdut.xcc.ip) v(xdut.xcc.in) v(xdut.xfl.xc1_ip) v(xdut.xfl.xc1_in) v(xdut.xfl.xc2_ip) v(xdut.xfl.xc2_in) v(xdut.xfl.xc3_ip) v(xdut.xfl.xc3_in) v(xdut.xfl.xc4_ip) v(xdut.xfl.xc4_in) v(xdut.xfl.xc5_ip) v(xdut.xfl.xc5_in) v(xdut.xfl.xc6_ip) v(xdut.xfl.xc6_in) v(xdut.xfl.xc7_ip) v(xdut.xfl.xc7_in)
.endc
