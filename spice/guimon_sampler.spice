* the comparators' input capacitors hang on hold while they track, so hold carries about 2.6 pF
* up to the sampling edge. the 0.2 pF capacitor and 12 um switches leave 1.2 mV of a 0.7875 V
* step at ss cold after 187.5 ns (conv08 settle_mv). wider switches and a smaller capacitor
* settle further but blur the sampling edge and add pedestal (docs/notes/tracking.md)
* junction areas 0.29 um x W
.subckt guimon_sampler vin hold smp smp_b vdd vss
* switch
* the nfet is at L = 0.25 um because a 0.15 um lvt nfet at 125 C leaks hold 1.9 mV down over a
* conversion (hold, ff_hot, extracted bank), against 1.35 mV at 0.25 um
xn vin smp hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 12 um: Ron a few hundred ohm beside the 10 kOhm source near 0.8 V at ss cold
xp vin smp_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ equal width: injection of xn partly cancelled

* dummies and overlap trim
* with 10 kOhm behind vin nearly all of the switch's channel charge lands on hold, so each dummy
* takes up about the whole channel of its switch. a dummy's two overlaps then overshoot the switch's
* one, by about 4 mV at tt, which xcx takes back on smp's falling edge. sizes from the hold bench
* at tt, where the net charge is nulled to 0.2 mV over the range (docs/notes/pedestal.md)
xnd hold smp_b hold vss sky130_fd_pr__nfet_01v8_lvt w=13.25 l=0.25 ad=3.84 as=3.84 pd=13.83 ps=13.83 $ same L as xn: its channel charge follows xn's in level and corner
xpd hold smp hold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ nulls xp's charge above 0.5 V, where xp conducts
* xcx is on the second MIM so that xch stays the one cap_mim_m3_1 in this cell, the hold capacitor that the model reads
xcx hold smp sky130_fd_pr__cap_mim_m3_2 w=1.5 l=1.5 $ 5.4 fF: the dummies' overlap excess

* hold capacitor
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.2 pF: alone on hold only in phase 4, after the flash has sampled; kT/C 0.04 mV with the comparators' caps

* wire loads
cw1 hold vss 10f
cw2 vin vss 5f
.ends guimon_sampler
