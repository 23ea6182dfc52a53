* guimon_sampler: transmission-gate sampler onto a cap_mim_m3_1 hold capacitor.
* Tracking while smp = 1 (smp_b = 0); the sampling instant is smp falling.
* Tracking: the comparators' isolated input capacitors (8 x 0.13 pF, about 0.3 pF each with the
* pair's gate in reset) hang on hold while they track, so hold carries about 2.6 pF from phase 5
* to the sampling edge. At ss_cold the 0.5 pF capacitor and 4 um switches of the first cut left
* 4.0 mV of a 0.7875 V step after the 187.5 ns of tracking (conv08 settle_mv, schematic); with
* the capacitor cut to 0.2 pF, the switches widened to 12 um and the comparators' capacitors cut
* from 0.16 to 0.13 pF it is 1.2 mV. Wider switches and a smaller capacitor settle further but
* blur the sampling edge and add pedestal (docs/notes/tracking.md).
* The capacitor is what hold keeps alone only in phase 4, after the flash has taken its sample,
* so its size sets no error of a decision.
* Switch: lvt devices (the nfet passes 0.8 V at ss cold with ~0.3 V more overdrive than
* nfet_01v8); the nfet carries the range, the pfet helps near 0.8 V. The nfet at L = 0.25 um:
* at 125 C a 0.15 um lvt nfet leaks enough, with the source stepped to 0 V, to take hold 1.9 mV
* down over a conversion (hold, ff_hot, extracted bank); at 0.25 um 1.35 mV.
* Dummies: full-size devices on the hold side, driven by the opposite phase. With 10 kOhm
* behind vin, nearly all the channel charge that the switch releases at the sampling edge goes
* to hold, not half: half-size dummies left a pedestal of -6.1 mV at 0 V and -0.2 mV at 0.8 V
* (tt), a gain error of half an LSB; full size leaves +2.3 to +2.9 mV over the range (the model's
* hold bench, docs/notes/pedestal.md).
* Junction areas: 0.29 um x W.
.subckt guimon_sampler vin hold smp smp_b vdd vss
xn vin smp hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ 12 um: Ron a few hundred ohm beside the 10 kOhm source near 0.8 V at ss cold
xp vin smp_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ equal width: injection of xn partly cancelled
xnd hold smp_b hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ dummy: as xn
xpd hold smp hold vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ dummy: as xp
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.2 pF: hold in phase 4; with the comparators' caps at sampling kT/C 0.04 mV
cw1 hold vss 10f
cw2 vin vss 5f
.ends guimon_sampler
