* full-scale steps come first, then large alternating steps. each level 3 mV from a coarse edge
* follows a step of at least 0.4 V
vin vins 0 pwl(0 {0.4*kfs} 670n {0.4*kfs}
+ 671n {0.00625*kfs} 1170n {0.00625*kfs} 1171n {0.79375*kfs} 1670n {0.79375*kfs}
+ 1671n {0.00625*kfs} 2170n {0.00625*kfs} 2171n {0.06875*kfs} 2670n {0.06875*kfs}
+ 2671n {0.74375*kfs} 3170n {0.74375*kfs} 3171n {0.16875*kfs} 3670n {0.16875*kfs}
+ 3671n {0.703*kfs} 4170n {0.703*kfs} 4171n {0.28125*kfs} 4670n {0.28125*kfs}
+ 4671n {0.697*kfs} 5170n {0.697*kfs} 5171n {0.38125*kfs} 5670n {0.38125*kfs}
+ 5671n {0.58125*kfs} 6170n {0.58125*kfs} 6171n {0.8*kfs} 6670n {0.8*kfs}
+ 6671n {0.397*kfs} 7170n {0.397*kfs} 7171n {0*kfs} 7670n {0*kfs}
+ 7671n {0.403*kfs})
