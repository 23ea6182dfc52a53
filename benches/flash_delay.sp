flash_delay: decision time of the flash bank alone at 1 mV overdrive, 0.8 V common mode
* ideal window ends through 10 Ohm, with vhi chosen so that f7 sits at 0.8 V
* the overdrive is corrected in three passes against the tap read just before each firing edge
* the first cycle runs at the bottom of the range (window 0 to 0.114 V, hold 0.03 V) for the
* reset check: cs of comparators 1 and 7 where their inp switch gate (iso) rises through
* mid-supply after fclk rises, at 0.03 V and at 0.8 V common mode
.param vdd=1.8
.param v2=0.801 v3=0.799
vdd vdd 0 {vdd}
vlo vlo 0 pwl(0 0 415n 0 425n 0.7)
vhi vhis 0 pwl(0 {0.1/0.875} 415n {0.1/0.875} 425n {0.7+0.1/0.875})
rhi vhis vhi 10
vh hs 0 pwl(0 0.03 415n 0.03 425n {v2} 915n {v2} 925n {v3})
rh hs hold 1k
vfclk fclks 0 pwl(0 {vdd} 381.25n {vdd} 381.55n 0 412.5n 0 412.80n {vdd} 881.25n {vdd} 881.55n 0 912.5n 0 912.80n {vdd} 1381.25n {vdd} 1381.55n 0 1412.5n 0 1412.80n {vdd})
rfclk fclks fclk 100
vfwin fwins 0 pwl(0 0 287.5n 0 287.80n {vdd} 412.5n {vdd} 412.80n 0 787.5n 0 787.80n {vdd} 912.5n {vdd} 912.80n 0 1287.5n 0 1287.80n {vdd} 1412.5n {vdd} 1412.80n 0)
rfwin fwins fwin 100

* dut and output loads
xfl hold vlo vhi fclk fwin vdd q1 q2 q3 q4 q5 q6 q7 vdd 0 guimon_flash
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* cs and iso are the extracted netlist's names (xfl.xc1.cs and xfl.xc1.iso on the schematic)
save v(hold) v(xfl.f7) v(q7) v(fclk) v(vdd) v(xfl.xc1_cs) v(xfl.xc1_iso) v(xfl.xc7_cs) v(xfl.xc7_iso)

* overdrive passes
let nv2 = 0.801
let nv3 = 0.799
let pass = 0
while pass < 3
  tran 1n 1430n
  meas tran h2 find v(hold) at=880n
  meas tran f2 find v(xfl.f7) at=880n
  meas tran h3 find v(hold) at=1380n
  meas tran f3 find v(xfl.f7) at=1380n
  let e2 = h2 - f2 - 1m
  let e3 = h3 - f3 + 1m
  if pass < 2
    let nv2 = nv2 - e2
    let nv3 = nv3 - e3
    alterparam v2 = $&nv2
    alterparam v3 = $&nv3
    reset
  end
  let pass = pass + 1
end

* decision time
let vhalf = 0.5*v(vdd)[0]
meas tran tck2 when v(fclk)=$&vhalf td=870n fall=1
meas tran tq2 when v(q7)=$&vhalf td=870n rise=1
meas tran tck3 when v(fclk)=$&vhalf td=1370n fall=1
meas tran tq3 when v(q7)=$&vhalf td=1370n fall=1
let od_rise_mv = (h2 - f2)*1e3
let od_fall_mv = (f3 - h3)*1e3
let tdec_ns = 1e9*max(tq2 - tck2, tq3 - tck3)
print od_rise_mv od_fall_mv
print tdec_ns

* cs when the input switches close
meas tran cs1_low find v(xfl.xc1_cs) when v(xfl.xc1_iso)=$&vhalf rise=1 td=400n
meas tran cs7_low find v(xfl.xc7_cs) when v(xfl.xc7_iso)=$&vhalf rise=1 td=400n
meas tran cs1_high find v(xfl.xc1_cs) when v(xfl.xc1_iso)=$&vhalf rise=1 td=900n
meas tran cs7_high find v(xfl.xc7_cs) when v(xfl.xc7_iso)=$&vhalf rise=1 td=900n
let cs_close_low_v = max(cs1_low, cs7_low)
let cs_close_high_v = max(cs1_high, cs7_high)
let cs_close_v = max(cs_close_low_v, cs_close_high_v)
print cs_close_low_v cs_close_high_v
print cs_close_v
.endc
.end
