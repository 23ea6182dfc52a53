model cmp_share: one comparator's trip point, and its shift for a threshold step on each device
* at each common mode the trip point is found by bisection, then again with each listed device's
* delvto raised by dvth. the shift over dvth is the device's input-referred share
.include @@header@@
.include @@netlist@@
.include @@cells@@
.param vdd=@@vdd@@ vcm=@@vcm@@
vdd vdd 0 {vdd}
vp inps 0 {vcm}
rp inps inp 1k
vn inns 0 {vcm}
rn inns inn 1k
vck cks 0 pwl(0 {vdd} @@edge@@ {vdd} @@edge_end@@ 0)
rck cks clk 100
xdut inp inn clk vdd q iso vdd 0 guimon_cmp
xl q 0 0 vdd vdd l sky130_fd_sc_hd__inv_1

* the shares are trip-point shifts of a few mV, so this deck keeps reltol=1e-4, which the
* conversion decks gave up (docs/notes/numerics.md): at reltol=1e-3 the latch pfets' share reads
* 2 % higher. KLU reads the same shares as the sparse solver for less time (docs/notes/model.md)
* (here in the netlist: an `option` in the control block does not give the same run)
.option reltol=1e-4 klu
.control
set num_threads=1
save v(q) v(clk) v(xdut.rst) v(xdut.op) v(xdut.on)
let retries = 0
@@modes@@
print retries
.endc
.end
