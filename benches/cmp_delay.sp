cmp_delay: flash comparator decision time at 1 mV overdrive, 0.8 V common mode
* the reference is raised so that the top fine tap f7 of window 7 sits at 0.8 V
* the overdrive is corrected in three passes against the tap read just before each firing edge
.param vdd=1.8 vref=0.8
.param vrefb={vref*0.8/0.7875}
.param v2=0.801 v3=0.799
vdd vdd 0 {vdd}
vr vrs 0 {vrefb}
rr vrs vref 10

* input through 10 kOhm
vin vins 0 pwl(0 0.79 415n 0.79 425n {v2} 915n {v2} 925n {v3})
rin vins vin 10k

* digital drives
vsmp smps 0 pwl(0 {vdd} 100n {vdd} 100.30n 0 412.5n 0 412.80n {vdd} 600n {vdd} 600.30n 0 912.5n 0 912.80n {vdd} 1100n {vdd} 1100.30n 0 1412.5n 0 1412.80n {vdd})
rsmp smps smp 100
vsmpb smpbs 0 pwl(0 0 100n 0 100.30n {vdd} 412.5n {vdd} 412.80n 0 600n 0 600.30n {vdd} 912.5n {vdd} 912.80n 0 1100n 0 1100.30n {vdd} 1412.5n {vdd} 1412.80n 0)
rsmpb smpbs smp_b 100
vfclk fclks 0 pwl(0 {vdd} 381.25n {vdd} 381.55n 0 412.5n 0 412.80n {vdd} 881.25n {vdd} 881.55n 0 912.5n 0 912.80n {vdd} 1381.25n {vdd} 1381.55n 0 1412.5n 0 1412.80n {vdd})
rfclk fclks fclk 100

* the tap-side switches close at phase 3, 94 ns before the flash fires, and coarse_iso is held
* high as the coarse comparator is isolated through phases 3 and 4
vfwin fwins 0 pwl(0 0 287.5n 0 287.80n {vdd} 412.5n {vdd} 412.80n 0 787.5n 0 787.80n {vdd} 912.5n {vdd} 912.80n 0 1287.5n 0 1287.80n {vdd} 1412.5n {vdd} 1412.80n 0)
rfwin fwins fwin 100
vcclk cclk 0 {vdd}
vrng rngs 0 {vdd}
rrng rngs range_hi 100
vsel1 sels1 0 {vdd}
rsel1 sels1 selon 100
vsel0 offs 0 0
rsel0 offs seloff 100

* dut
xsmp vin hold smp smp_b vdd 0 guimon_sampler
xstr vref range_hi 0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 guimon_string
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff selon vlo vhi vdd 0 guimon_tapmux
xcc hold vlo cclk vdd qc qiso vdd 0 guimon_cmp
xfl hold vlo vhi fclk fwin vdd q1 q2 q3 q4 q5 q6 q7 vdd 0 guimon_flash

* output loads
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xlc qc 0 0 vdd vdd lc sky130_fd_sc_hd__inv_1

* a decision time from 1 mV of overdrive, read to 10 ps; this short deck keeps the settings that
* the conversion decks gave up, reltol=1e-4 and the sparse solver (docs/notes/numerics.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 sparse
.control
set num_threads=1
save v(hold) v(xfl.f7) v(q7) v(fclk) v(smp) v(vdd)
let vhalf = 0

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
let trise = tq2 - tck2
let tfall = tq3 - tck3
let od_rise_mv = (h2 - f2)*1e3
let od_fall_mv = (f3 - h3)*1e3
let tdec_ns = 1e9*max(trise, tfall)
print od_rise_mv od_fall_mv
print tdec_ns
.endc
.end
