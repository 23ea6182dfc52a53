hold: hold-node droop and sampling pedestal of guimon_adc over eleven conversions
* each level is switched in just after the previous flash has fired, and 2 ns after its
* sampling edge the source steps to the far end of the range, so the open sampler holds the
* whole range across it while the comparators fire. frames 0 to 3, 8 and 10 make hold_droop, the
* other five hold_droop_rest, and the first six the pedestal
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

* source
* stepped away after each of the first six sampling edges, then still through two frames at
* 0.74375 V, 0.06875 V, 0.00625 V and 0.79375 V: the first conversion after the window jumps
* between the end segments
vin vins 0 pwl(0 0.4 670n 0.4 671n 0.00625 887n 0.00625 888n 0.8
+ 1170n 0.8 1171n 0.79375 1387n 0.79375 1388n 0
+ 1670n 0 1671n 0.38125 1887n 0.38125 1888n 0
+ 2170n 0 2171n 0.38125 2387n 0.38125 2388n 0.8
+ 2670n 0.8 2671n 0.20625 2887n 0.20625 2888n 0.8
+ 3170n 0.8 3171n 0.60625 3387n 0.60625 3388n 0
+ 3670n 0 3671n 0.74375 4670n 0.74375 4671n 0.06875
+ 5170n 0.06875 5171n 0.00625 5670n 0.00625 5671n 0.79375)
rin vins vin 10k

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

* the droop and pedestal are fractions of a mV read to tens of uV, so this deck keeps reltol=1e-4
* with KLU, which reads the same figures as the sparse solver in about 28 % less time, and a
* maximum step of 0.5 ns (docs/notes/pedestal.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.hold) v(xdut.smp) v(xdut.cclk) v(xdut.fclk)
tran 0.5n 6200n 0 0.5n
wrdata hold.txt v(xdut.hold) v(xdut.smp) v(xdut.cclk) v(xdut.fclk)
.endc
.end
