model cmp_noise: input-referred noise density of one comparator while its pair integrates
* ngspice has no periodic noise analysis, so this is an estimate. dp and dn are held at vint
* through noiseless resistors, below the latch's turn-on, so that the pair carries the tail
* current in saturation as it does before the latch takes over
.include @@header@@
.include @@netlist@@
.param vdd=@@vdd@@ vcm=@@vcm@@ vint=@@vint@@
.option sparse
vdd vdd 0 {vdd}
vck clk 0 0
vcm inp 0 {vcm}
xdut inp inp clk vdd q iso vdd 0 guimon_cmp

* input-referred against a source on the inp side
vip xdut.ip 0 dc {vcm} ac 1
vin xdut.in 0 {vcm}
rdp xdut.dp dps 100 noisy=0
rdn xdut.dn dns 100 noisy=0
vdp dps 0 {vint}
vdn dns 0 {vint}
.control
set num_threads=1
op
print v(xdut.cs) v(xdut.dp) v(xdut.dn) i(vdp) i(vdn)
noise v(xdut.dp, xdut.dn) vip dec 20 1e5 1e11
setplot noise1
wrdata @@out@@ inoise_spectrum
.endc
.end
