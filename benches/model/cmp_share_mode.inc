
* common mode @@k@@, @@vcm@@ V
let lo = @@guess@@ - @@width@@
let hi = @@guess@@ + @@width@@
@@bisection@@
let trip_@@k@@ = (lo + hi)/2
print trip_@@k@@
set tripv = "$&trip_@@k@@"
set trip_@@k@@ = "$&trip_@@k@@"

* integration time at the trip point
let vpx = @@vcm@@ + trip_@@k@@/2
let vnx = @@vcm@@ - trip_@@k@@/2
alter vp dc = $&vpx
alter vn dc = $&vnx
tran 0.05n @@stop@@
meas tran t_tail when v(xdut.rst)=@@half@@ fall=1
meas tran t_latch when v(xdut.op)=@@tenth@@ rise=1
meas tran t_latch2 when v(xdut.on)=@@tenth@@ rise=1
let tint_@@k@@ = min(t_latch, t_latch2) - t_tail
print tint_@@k@@
@@devices@@
