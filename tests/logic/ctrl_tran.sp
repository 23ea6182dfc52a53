* ctrl_tran: guimon_ctrl as kit-cell transistors, typical
* run from the repository root after make rtl: ngspice -b tests/logic/ctrl_tran.sp
* range_hi, cmp_c and q1..q7 tied high, so every code is 63; rst_n released at 150 ns, so the
* reset synchroniser lets go at the rising edge of 218.75 ns and the first frame samples at
* 406.25 ns

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/rtl/guimon_ctrl.spice

.param vdd = 1.8
.param tck = 62.5n
.temp 27

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vck  ck_src 0 PULSE(0 {vdd} {tck/2} 0.3n 0.3n {tck/2 - 0.3n} {tck})
Rck  ck_src clk 100
Vrst rst_n 0 PWL(0 0 150n 0 150.3n {vdd})
Vhi  tie1 0 {vdd}

Xctrl clk rst_n tie1 tie1 tie1 tie1 tie1 tie1 tie1 tie1 tie1
+ smp smp_b sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8
+ cclk fclk fwin range_sw code0 code1 code2 code3 code4 code5 valid range_q vdd vss guimon_ctrl

* analog loads, estimates
Csmp   smp     0 50f
Csmpb  smp_b   0 50f
Cclkc  cclk    0 20f
Cclkf  fclk    0 100f
Crng   range_sw 0 20f
Cl0 sel_lo0 0 15f
Cl1 sel_lo1 0 15f
Cl2 sel_lo2 0 15f
Cl3 sel_lo3 0 15f
Cl4 sel_lo4 0 15f
Cl5 sel_lo5 0 15f
Cl6 sel_lo6 0 15f
Cl7 sel_lo7 0 15f
Ch1 sel_hi1 0 15f
Ch2 sel_hi2 0 15f
Ch3 sel_hi3 0 15f
Ch4 sel_hi4 0 15f
Ch5 sel_hi5 0 15f
Ch6 sel_hi6 0 15f
Ch7 sel_hi7 0 15f
Ch8 sel_hi8 0 15f

.control
set num_threads=1
save v(clk) v(smp) v(smp_b) v(cclk) v(fclk) v(fwin) v(sel_lo4) v(sel_hi5) v(sel_lo7) v(valid) v(code0) v(code5)
tran 0.1n 1.5u 0 5n

let bad = 0
let tol = 2n

* reset state
meas tran v_smp_rst  find v(smp)     at=100n
meas tran v_cclk_rst find v(cclk)    at=100n
meas tran v_fclk_rst find v(fclk)    at=100n
meas tran v_sel4_rst find v(sel_lo4) at=100n
if v_smp_rst < 1.6 | v_cclk_rst < 1.6 | v_fclk_rst < 1.6 | v_sel4_rst < 1.6
  echo "FAIL: reset state"
  let bad = bad + 1
end

* first frame; clk edges at 50 % of their 0.3 ns ramps
meas tran t_smp_fall  when v(smp)=0.9     fall=1
meas tran t_smp_rise  when v(smp)=0.9     rise=1
meas tran t_cclk_f1   when v(cclk)=0.9    fall=1
meas tran t_cclk_r1   when v(cclk)=0.9    rise=1
meas tran t_cclk_f3   when v(cclk)=0.9    fall=3
meas tran t_cclk_r3   when v(cclk)=0.9    rise=3
meas tran t_cclk_f4   when v(cclk)=0.9    fall=4
meas tran t_fwin_r1   when v(fwin)=0.9    rise=1
meas tran t_fwin_f1   when v(fwin)=0.9    fall=1
meas tran t_fwin_f3   when v(fwin)=0.9    fall=3
meas tran t_fclk_fall when v(fclk)=0.9    fall=1
meas tran t_fclk_rise when v(fclk)=0.9    rise=1
meas tran t_sel4_fall when v(sel_lo4)=0.9 fall=1
meas tran t_sel4_rise when v(sel_lo4)=0.9 rise=1
meas tran t_sel7_rise when v(sel_lo7)=0.9 rise=1
meas tran v_valid1    find v(valid)   at=740n
meas tran v_valid2    find v(valid)   at=1240n
meas tran v_code5     find v(code5)   at=1240n
meas tran v_code0     find v(code0)   at=1240n

* each edge within tol after its clk edge
let e_t_smp_fall = 406.4n
let e_t_smp_rise = 718.9n
let e_t_cclk_f1 = 437.65n
let e_t_cclk_r1 = 468.9n
let e_t_cclk_f3 = 562.65n
let e_t_cclk_r3 = 718.9n
let e_t_cclk_f4 = 937.65n
let e_t_fwin_r1 = 437.65n
let e_t_fwin_f1 = 468.9n
let e_t_fwin_f3 = 718.9n
let e_t_fclk_fall = 687.65n
let e_t_fclk_rise = 718.9n
let e_t_sel4_fall = 468.9n
let e_t_sel4_rise = 718.9n
let e_t_sel7_rise = 531.4n

foreach n t_smp_fall t_smp_rise t_cclk_f1 t_cclk_r1 t_cclk_f3 t_cclk_r3 t_cclk_f4 t_fwin_r1 t_fwin_f1 t_fwin_f3 t_fclk_fall t_fclk_rise t_sel4_fall t_sel4_rise t_sel7_rise
  let m = $n
  let e = e_{$n}
  let d = m - e
  if d < 0 | d > tol
    echo "FAIL: $n at" $&m "s, expected within 2 ns after" $&e
    let bad = bad + 1
  else
    echo "edge $n: " $&d "s after the clk edge"
  end
end
if v_valid1 > 0.2
  echo "FAIL: the first frame after reset is marked valid"
  let bad = bad + 1
end
if v_valid2 < 1.6 | v_code5 < 1.6 | v_code0 < 1.6
  echo "FAIL: second frame not valid with code 63"
  let bad = bad + 1
end
echo "checks_failed =" $&bad
rusage totaltime trantime traniter
.endc
.end
