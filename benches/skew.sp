skew: guimon_adc at ss_cold with fwin 1 ns ahead of every other output of the logic
* fwin leads every other logic output by 1 ns (benches/skew_ctrl.sv). levels sit 18.75 to
* 31.25 mV from a coarse edge right after a frame at the other end of the range, where the
* tap-side capacitors would pull vlo across that gap if they rejoined the ladder too early
.param fsv=0.8 rngv=1
.include ../build/rtl/guimon_ctrl_cosim_skew.spice

* source
vin vins 0 pwl(0 {0.4*kfs} 670n {0.4*kfs}
+ 671n {0.00625*kfs} 1170n {0.00625*kfs} 1171n {0.38125*kfs} 1670n {0.38125*kfs}
+ 1671n {0.00625*kfs} 2170n {0.00625*kfs} 2171n {0.36875*kfs} 2670n {0.36875*kfs}
+ 2671n {0.79375*kfs} 3170n {0.79375*kfs} 3171n {0.41875*kfs} 3670n {0.41875*kfs}
+ 3671n {0.8*kfs} 4170n {0.8*kfs} 4171n {0.43125*kfs} 4670n {0.43125*kfs}
+ 4671n {0.00625*kfs} 5170n {0.00625*kfs} 5171n {0.21875*kfs} 5670n {0.21875*kfs}
+ 5671n {0.79375*kfs} 6170n {0.79375*kfs} 6171n {0.58125*kfs} 6670n {0.58125*kfs}
+ 6671n {0.00625*kfs} 7170n {0.00625*kfs} 7171n {0.68125*kfs} 7670n {0.68125*kfs}
+ 7671n {0*kfs})

.include conv_frame.inc
.end
