taps: fine-tap error of the two end windows in the 0.8 V range, string through tap multiplexer to ladder
* the comparators are left out because at DC their tap-side inputs draw no current
.param vdd=1.8 vref=0.8
.param top_window=0
vdd vdd 0 {vdd}
vr vrs 0 {vref}
rr vrs vref 10

* range and window selects, 100 Ohm drivers
vrng rngs 0 {vdd}
rrng rngs range_hi 100
vlo0 lo0s 0 {vdd*(1-top_window)}
rlo0 lo0s sel_lo0 100
vhi1 hi1s 0 {vdd*(1-top_window)}
rhi1 hi1s sel_hi1 100
vlo7 lo7s 0 {vdd*top_window}
rlo7 lo7s sel_lo7 100
vhi8 hi8s 0 {vdd*top_window}
rhi8 hi8s sel_hi8 100
voff offs 0 0
roff offs seloff 100

xstr vref range_hi 0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 guimon_string
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 seloff seloff seloff seloff seloff seloff sel_lo7
+ sel_hi1 seloff seloff seloff seloff seloff seloff sel_hi8 vlo vhi vdd 0 guimon_tapmux
xlad vlo vhi f1 f2 f3 f4 f5 f6 f7 0 guimon_ladder

.control
set num_threads=1
save v(vrs) v(vhi) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)

* window 0: ideal f_j = j x vref / 64
op
let lsb = v(vrs)/64
let err_w0_f1 = 1000*(v(f1) - 1*lsb)
let err_w0_f2 = 1000*(v(f2) - 2*lsb)
let err_w0_f3 = 1000*(v(f3) - 3*lsb)
let err_w0_f4 = 1000*(v(f4) - 4*lsb)
let err_w0_f5 = 1000*(v(f5) - 5*lsb)
let err_w0_f6 = 1000*(v(f6) - 6*lsb)
let err_w0_f7 = 1000*(v(f7) - 7*lsb)
print err_w0_f1 err_w0_f2 err_w0_f3 err_w0_f4 err_w0_f5 err_w0_f6 err_w0_f7
let errors = vector(7)
let errors[0] = err_w0_f1
let errors[1] = err_w0_f2
let errors[2] = err_w0_f3
let errors[3] = err_w0_f4
let errors[4] = err_w0_f5
let errors[5] = err_w0_f6
let errors[6] = err_w0_f7
let worst = vecmax(abs(errors))
set worst_w0 = "$&worst"

* window 7: ideal f_j = (56 + j) x vref / 64, vhi = vref
alterparam top_window=1
reset
op
let lsb = v(vrs)/64
let err_w7_f1 = 1000*(v(f1) - 57*lsb)
let err_w7_f2 = 1000*(v(f2) - 58*lsb)
let err_w7_f3 = 1000*(v(f3) - 59*lsb)
let err_w7_f4 = 1000*(v(f4) - 60*lsb)
let err_w7_f5 = 1000*(v(f5) - 61*lsb)
let err_w7_f6 = 1000*(v(f6) - 62*lsb)
let err_w7_f7 = 1000*(v(f7) - 63*lsb)
let err_w7_t8 = 1000*(v(vhi) - 64*lsb)
print err_w7_f1 err_w7_f2 err_w7_f3 err_w7_f4 err_w7_f5 err_w7_f6 err_w7_f7 err_w7_t8
* the worst of window 0 is carried over from the previous plot
let errors = vector(9)
let errors[0] = err_w7_f1
let errors[1] = err_w7_f2
let errors[2] = err_w7_f3
let errors[3] = err_w7_f4
let errors[4] = err_w7_f5
let errors[5] = err_w7_f6
let errors[6] = err_w7_f7
let errors[7] = err_w7_t8
let errors[8] = $worst_w0
let tap_err_mv = vecmax(abs(errors))
print tap_err_mv
.endc
