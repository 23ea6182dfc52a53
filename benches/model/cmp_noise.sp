model cmp_noise: input-referred noise density of one comparator while its pair integrates
* An estimate, since ngspice has no periodic noise analysis: the comparator evaluating (clk low),
* both isolated inputs held at vcm, and dp and dn held at vint (within the integration ramp,
* below the latch's turn-on) through noiseless 100 Ohm resistors, so that the pair carries the
* tail current in saturation as it does before the latch takes over. The input-referred density
* is taken against a source on the inp side.
.include @@header@@
.include @@netlist@@
.param vdd=@@vdd@@ vcm=@@vcm@@ vint=@@vint@@
.option sparse
vdd vdd 0 {vdd}
vck clk 0 0
vcm inp 0 {vcm}
xdut inp inp clk vdd q iso vdd 0 guimon_cmp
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
