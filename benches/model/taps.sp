model taps: string, tap multiplexer and ladder by operating point, window c = 0 .. 7
.include @@header@@
.include @@netlist@@
.param vdd=@@vdd@@ vref=@@vref@@ rng=@@range_hi@@ c=0
vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10
vrng rng 0 {rng*vdd}

* window selects
vlo0 sel_lo0 0 {c==0 ? vdd : 0}
vlo1 sel_lo1 0 {c==1 ? vdd : 0}
vlo2 sel_lo2 0 {c==2 ? vdd : 0}
vlo3 sel_lo3 0 {c==3 ? vdd : 0}
vlo4 sel_lo4 0 {c==4 ? vdd : 0}
vlo5 sel_lo5 0 {c==5 ? vdd : 0}
vlo6 sel_lo6 0 {c==6 ? vdd : 0}
vlo7 sel_lo7 0 {c==7 ? vdd : 0}
vhi1 sel_hi1 0 {c==0 ? vdd : 0}
vhi2 sel_hi2 0 {c==1 ? vdd : 0}
vhi3 sel_hi3 0 {c==2 ? vdd : 0}
vhi4 sel_hi4 0 {c==3 ? vdd : 0}
vhi5 sel_hi5 0 {c==4 ? vdd : 0}
vhi6 sel_hi6 0 {c==5 ? vdd : 0}
vhi7 sel_hi7 0 {c==6 ? vdd : 0}
vhi8 sel_hi8 0 {c==7 ? vdd : 0}

* dut
xstr vref rng 0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 guimon_string
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 vlom vhim vdd 0 guimon_tapmux

* ladder current
vml vlom vlo 0
vmh vhi vhim 0
xlad vlo vhi f1 f2 f3 f4 f5 f6 f7 0 guimon_ladder
.control
set num_threads=1
let c = 0
while c < 8
  alterparam c = $&c
  reset
  op
  echo "window = $&c"
  print v(vref) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
  print v(vlo) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(vhi)
  print i(vr) i(vml)
  let c = c + 1
end
.endc
.end
