model cmp_share: one comparator's trip point, and its shift for a threshold step on each device
* the trip point is found by bisection, then again with each listed device's delvto raised by
* dvth. the shift over dvth is the device's input-referred share
.include @@header@@
.include @@netlist@@
.include @@cells@@
.param vdd=@@vdd@@ vcm=@@vcm@@
vdd vdd 0 {vdd}
vp inps 0 {vcm}
rp inps inp 1k
vn inns 0 {vcm}
rn inns inn 1k
vck cks 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)
rck cks clk 100
xdut inp inn clk vdd q iso vdd 0 guimon_cmp
xl q 0 0 vdd vdd l sky130_fd_sc_hd__inv_1

* the shares are trip-point shifts of a few mV, so this deck keeps the settings that the
* conversion decks gave up, reltol=1e-4 and the sparse solver (docs/notes/numerics.md): at
* reltol=1e-3 the latch pfets' share reads 2 % higher; the deck takes about a minute either way
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 sparse
.control
set num_threads=1
save v(q) v(clk) v(xdut.rst) v(xdut.op) v(xdut.on)

* trip point
let nominal = 0
let trip = 0
let tint = 0
let lo = -40m
let hi = 40m
let k = 0
while k < 12
  let x = (lo + hi)/2
  let vpx = @@vcm@@ + x/2
  let vnx = @@vcm@@ - x/2
  alter vp dc = $&vpx
  alter vn dc = $&vnx
  tran 0.05n 14n
  meas tran qq find v(q) at=13.9n
  if qq > 0.5*@@vdd@@
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
let trip = (lo + hi)/2
print trip
set tripv = "$&trip"

* integration time at the trip point
let vpx = @@vcm@@ + trip/2
let vnx = @@vcm@@ - trip/2
alter vp dc = $&vpx
alter vn dc = $&vnx
tran 0.05n 14n
meas tran t_tail when v(xdut.rst)=@@half@@ fall=1
meas tran t_latch when v(xdut.op)=@@tenth@@ rise=1
meas tran t_latch2 when v(xdut.on)=@@tenth@@ rise=1
let tint = min(t_latch, t_latch2) - t_tail
print tint

* device shares
@@devices@@
.endc
.end
