cmp_offset: flash comparator input offset at a common mode, untrimmed
* comparator 4 of the bank against f4 of window win, the reference scaled so that f4 sits at cm:
* 0.4 V in window 3 by default, 0.03 V in window 0 (reference 0.48 V) and 0.75 V in window 7
* (0.8 V) for the ends of the range
* seven trials bisect hold - f4 between -20 and +20 mV, both read just before the firing edge, to a
* bracket of 0.31 mV
* everything starts settled at the operating point, so the sampler opens 5 ns in and the
* comparator fires half a clock cycle later: the droop over that time is in the hold - f4 read.
* q4 is read 8.5 ns after the firing edge, under twice the decision time at ss_cold
.param vdd=1.8 vref=0.8
.param cm=0.4 win=3
.param vrefb={cm/((win+0.5)/8)}
.csparam cmx={cm}
vdd vdd 0 {vdd}
vr vrs 0 {vrefb}
rr vrs vref 10

* input, f4 plus the trial offset; each trial alters the source and starts from a new operating
* point, since a reset would read the kit's models again
vin vins 0 {cm}
rin vins vin 10k

* digital drives
vsmp smps 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)
rsmp smps smp 100
vsmpb smpbs 0 pwl(0 0 5n 0 5.3n {vdd})
rsmpb smpbs smp_b 100
vfclk fclks 0 pwl(0 {vdd} 36.25n {vdd} 36.55n 0)
rfclk fclks fclk 100

* fwin is high from the start so that the tap-side capacitors, which start from the operating
* point and not from a previous window, settle on f4
vfwin fwins 0 {vdd}
rfwin fwins fwin 100
vcclk cclk 0 {vdd}
vrng rngs 0 {vdd}
rrng rngs range_hi 100
* one-hot window selects
vlo0 slo0 0 {vdd*(win==0)}
vlo1 slo1 0 {vdd*(win==1)}
vlo2 slo2 0 {vdd*(win==2)}
vlo3 slo3 0 {vdd*(win==3)}
vlo4 slo4 0 {vdd*(win==4)}
vlo5 slo5 0 {vdd*(win==5)}
vlo6 slo6 0 {vdd*(win==6)}
vlo7 slo7 0 {vdd*(win==7)}
rlo0 slo0 sel_lo0 100
rlo1 slo1 sel_lo1 100
rlo2 slo2 sel_lo2 100
rlo3 slo3 sel_lo3 100
rlo4 slo4 sel_lo4 100
rlo5 slo5 sel_lo5 100
rlo6 slo6 sel_lo6 100
rlo7 slo7 sel_lo7 100
rhi1 slo0 sel_hi1 100
rhi2 slo1 sel_hi2 100
rhi3 slo2 sel_hi3 100
rhi4 slo3 sel_hi4 100
rhi5 slo4 sel_hi5 100
rhi6 slo5 sel_hi6 100
rhi7 slo6 sel_hi7 100
rhi8 slo7 sel_hi8 100

* dut
xsmp vin hold smp smp_b vdd 0 guimon_sampler
xstr vref range_hi 0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 guimon_string
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 vlo vhi vdd 0 guimon_tapmux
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

* the trip point moves by 0.07 mV between reltol=1e-4 and 1e-3, so the offset keeps reltol=1e-4
* with KLU, the configuration's solver (docs/notes/numerics.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4
.control
set num_threads=1
save v(hold) v(xfl.f4) v(q4) v(vdd)

* bisection
let lo = -20m
let hi = 20m
let dlo = -1
let dhi = 1
let k = 0
while k < 7
  let x = (lo + hi)/2
  let vinx = cmx + x
  alter vin dc = $&vinx
  tran 1n 46n
  meas tran hq find v(hold) at=35n
  meas tran fq find v(xfl.f4) at=35n
  meas tran qq find v(q4) at=45n
  let vhalf = 0.5*v(vdd)[0]
  let d = hq - fq
  if qq > vhalf
    let hi = x
    let dhi = d
  else
    let lo = x
    let dlo = d
  end
  let k = k + 1
end

* bracket check
if dlo = -1
  echo "bracket never closed below"
  quit 1
end
if dhi = 1
  echo "bracket never closed above"
  quit 1
end
let offset_mv = 1e3*(dlo + dhi)/2
let bracket_mv = 1e3*(dhi - dlo)
print bracket_mv
print offset_mv
.endc
.end
