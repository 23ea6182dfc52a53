cmp_offset: flash comparator input offset at 0.4 V common mode, untrimmed
* the reference is raised so that the middle fine tap f4 of window 3 sits at 0.4 V
* nine trials bisect hold - f4 between -20 and +20 mV, both read just before the firing edge, to a
* bracket of 0.08 mV
* everything starts settled at the operating point, so the sampler opens 20 ns in and the
* comparator fires half a clock cycle later: the droop over that time is in the hold - f4 read
.param vdd=1.8 vref=0.8
.param vrefb={0.4/(3.5/8)}
vdd vdd 0 {vdd}
vr vrs 0 {vrefb}
rr vrs vref 10

* input, f4 plus the trial offset; each trial alters the source and starts from a new operating
* point, since a reset would read the kit's models again
vin vins 0 0.4
rin vins vin 10k

* digital drives
vsmp smps 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 82.5n 0 82.8n {vdd})
rsmp smps smp 100
vsmpb smpbs 0 pwl(0 0 20n 0 20.3n {vdd} 82.5n {vdd} 82.8n 0)
rsmpb smpbs smp_b 100
vfclk fclks 0 pwl(0 {vdd} 51.25n {vdd} 51.55n 0 82.5n 0 82.80n {vdd})
rfclk fclks fclk 100

* fwin is high from the start so that the tap-side capacitors, which start from the operating
* point and not from a previous window, settle on f4
vfwin fwins 0 pwl(0 {vdd} 82.5n {vdd} 82.8n 0)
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
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 seloff seloff seloff selon seloff seloff seloff seloff seloff seloff seloff selon seloff seloff seloff seloff vlo vhi vdd 0 guimon_tapmux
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

* the trip point moves by 0.07 mV between reltol=1e-4 and 1e-3, so the offset keeps the settings
* that the conversion decks gave up, reltol=1e-4 and the sparse solver (docs/notes/numerics.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 sparse
.control
set num_threads=1
save v(hold) v(xfl.f4) v(q4) v(vdd)

* bisection
let lo = -20m
let hi = 20m
let dlo = -1
let dhi = 1
let k = 0
while k < 9
  let x = (lo + hi)/2
  let vinx = 0.4 + x
  alter vin dc = $&vinx
  tran 1n 90n
  meas tran hq find v(hold) at=50n
  meas tran fq find v(xfl.f4) at=50n
  meas tran qq find v(q4) at=80n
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
