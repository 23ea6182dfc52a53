* guimon_sampler: transmission-gate sampler onto a cap_mim_m3_1 hold capacitor.
* Tracking while smp = 1 (smp_b = 0); the sampling instant is smp falling.
* The comparators' isolated input capacitors (8 x 0.16 pF, with their gates about 0.18 pF each)
* hang on hold while they track, so hold carries about 1.9 pF during tracking and at the sampling
* instant; the capacitor here adds 0.5 pF and is what hold keeps while a comparator is isolated.
* Tracking: (10 kOhm + ~0.5 kOhm) x 1.9 pF = 20 ns; 187.5 ns is 9 tau, well under 0.1 mV of a
* 0.8 V step (estimate; conv08 steps 0.00625 to 0.79375 V and back).
* Switch: lvt devices (the nfet passes 0.8 V at ss cold with ~0.3 V more overdrive than
* nfet_01v8); the nfet carries the range, the pfet helps near 0.8 V.
* Dummies: half-size devices on the hold side, driven by the opposite phase, take up the half
* of the channel charge that the main devices release onto hold.
* Junction areas: 0.29 um x W.
.subckt guimon_sampler vin hold smp smp_b vdd vss
xn vin smp hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron ~0.5 kOhm at 0.8 V, tt
xp vin smp_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal width: injection of xn partly cancelled
xnd hold smp_b hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy: half of xn
xpd hold smp hold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy: half of xp
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF: hold while the flash is isolated; kT/C 0.09 mV
cw1 hold vss 10f
cw2 vin vss 5f
.ends guimon_sampler
