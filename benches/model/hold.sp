model hold: the hold node through the frames of a few levels, the converter's own blocks
* the logic is replaced by the frame's edges as sources behind kit buf_2 drivers, with the
* windows of the ideal SAR decisions
.include @@header@@
.include @@netlist@@
.include @@cells@@
.include @@adc@@
.param vdd=@@vdd@@ vref=@@vref@@ rng=@@range_hi@@
.subckt guimon_ctrl clk rst_n range_hi cmp_c q1 q2 q3 q4 q5 q6 q7 smp smp_b
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 cclk fclk fwin range_sw
+ code0 code1 code2 code3 code4 code5 valid range_q vdd vss
@@drivers@@
.ends guimon_ctrl

vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10
vclk clk 0 0
vrst rst_n 0 {vdd}
vrng range_hi 0 {rng*vdd}
vin vins 0 pwl(@@vin@@)
rin vins vin 10k
xdut vin vref clk rst_n range_hi code0 code1 code2 code3 code4 code5 valid range_q vdd 0 guimon_adc
* the hold errors are fractions of a mV on a pedestal of a few mV, so this deck keeps the settings
* that the conversion decks gave up, reltol=1e-4 and the sparse solver (docs/notes/numerics.md):
* at reltol=1e-3 they move by up to 0.13 mV and the 0.5 V range's yields by up to 0.012
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(xdut.hold)
* steps of at most 1 ns read the same errors as 0.5 ns within 3 uV (docs/notes/model.md)
tran 1n @@stop@@ 0 1n
wrdata @@out@@ v(vins) v(xdut.hold)
.endc
.end
