* t8 = vref x 8 / 12.8 = 0.5 V with the range switch off, and t8 = vref with it on.
* units are 2.85 um wide because narrower ones lose to the contact heads (1.41 um gives 0.16 LSB
* sigma at the worst tap against 0.066 LSB).
* junction areas 0.29 um x W per finger edge
.subckt guimon_string vref range_hi t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
* eight segments
xr1 t1 t0 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit: 1 kOhm, the string's R; 2.85 um wide against head mismatch
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xr8 t8 t7 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit

* series resistor Rs = 4.8 units
* four in series, then one unit in parallel with four in series (0.8 unit)
xs1 vref s1 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs4 s3 s4 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs5 s4 t8 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit, in parallel with xs6..xs9
xs6 s4 p1 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs7 p1 p2 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs8 p2 p3 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit
xs9 p3 t8 vss sky130_fd_pr__res_high_po w=2.85 l=7.54 $ unit

* range switch and its gate driver
* the nfet carries the 100 uA with only 0.9 V of gate over t8 at ss_cold and its body 0.8 V below,
* so it is 476 um wide. at 420 um the top window's worst tap was 2.01 mV off at ff, 1.7 V,
* 125 C, over the 2.0 mV of taps_top, and at 476 um it is 1.93 mV. the pfet keeps its 140 um so
* that guimon_string_inv drives the same load
xin range_hi range_b vdd vss guimon_string_inv
xsn vref range_hi t8 vss sky130_fd_pr__nfet_01v8_lvt w=476 l=0.15 nf=68 ad=71.4 as=73.4 pd=578 ps=593 $ 68 fingers of 7 um: 7.9 Ohm with xsp at ss_cold, 3.8 Ohm at tt
xsp vref range_b t8 vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=20 ad=21 as=23 pd=170 ps=186 $ 0.59 kOhm at ss_cold: not worth widening

* wire loads, estimated
cw1 t1 vss 5f
cw2 t2 vss 5f
cw3 t3 vss 5f
cw4 t4 vss 5f
cw5 t5 vss 5f
cw6 t6 vss 5f
cw7 t7 vss 5f
cw8 t8 vss 5f
.ends guimon_string

* range switch pfet driver
.subckt guimon_string_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives ~0.2 pF of gate
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet
.ends guimon_string_inv
