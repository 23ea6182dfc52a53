* guimon_cmp: PMOS-input StrongARM comparator with isolated inputs and an SR output latch.
* Evaluates while clk is low, resets while clk is high; q = (inp > inn) from the last evaluation,
* held through reset. The same cell serves as the coarse comparator and as each flash comparator.
* ton = 1 lets the inn-side switch close in reset (the coarse comparator ties it to vdd); the
* flash takes it from fwin gated by the coarse comparator's output isolated, so its tap-side capacitors stay off the ladder while the SAR moves the
* window (they would load vlo: 13 mV short of the tap 31 ns after a two-segment move in the
* 0.5 V range, docs/notes/vlo_settling.md): they follow each trial window in the low halves of
* phases 0..2, once the coarse comparator has isolated its inputs, and settle on the final window
* in phases 3 and 4.
*
* Kickback: at every decision both inputs float on matched capacitance. On clk falling, the
* isolation gates (iso/isob) open both input switches first; the tail turns on one gate delay
* later (rst falls after the four-inverter delay ckd). The kick of the input pair then lands on
* ca and cb, common mode, and not on the shared hold node or the resistive tap. On clk rising the
* tail turns off and the clamp pulls the common source to vss at once; the switches close after
* the delay, when the input pair is back in its reset state, so the charge it took returns.
* The common source is clamped in reset so that moving taps do not couple through an idle
* comparator into hold. The n-well of the pair sits on vdd, not on the common source: with the
* well on the source, the clamped source drives the gate-to-well capacitance through
* accumulation and depletion and the gate charge changes by about 150 fC for W L = 50 um2
* (0 to 1.1 V on the source), against about 10 fC with the well on vdd. At 0.8 V common mode
* the source sits near vdd, so the well on vdd costs little body effect where headroom is short.
*
* Junction areas: single-finger devices ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um;
* multi-finger devices take the shared-diffusion estimate written beside them.
* No wire loads here: inside the flash the bank is drawn and extracted; the coarse comparator's
* input wires are estimated in guimon_adc.
.subckt guimon_cmp inp inn clk ton q isolated vdd vss
* --- timing: ckd is clk delayed by four inverters (about 0.2 ns at tt)
xd1 clk c1 vdd vss guimon_cmp_inv
xd2 c1 c2 vdd vss guimon_cmp_inv
xd3 c2 c3 vdd vss guimon_cmp_inv
xd4 c3 ckd vdd vss guimon_cmp_inv
* rst = clk | ckd: rises with clk, falls after ckd (the tail turns on after the inputs are isolated)
xg1 clk ckd rstb vdd vss guimon_cmp_nor2
xg2 rstb rst vdd vss guimon_cmp_drv
* iso = clk & ckd: the switches open with clk and close after ckd; the inn side also needs ton.
* Both sides through the same gate (a three-input NAND) so that they open together.
xg3 clk ckd vdd isob vdd vss guimon_cmp_nand3
xg4 isob iso vdd vss guimon_cmp_inv
xg7 clk ckd ton isotb vdd vss guimon_cmp_nand3
xg8 isotb isot vdd vss guimon_cmp_inv
* isolated: high once the inn-side switch gates have crossed mid-supply toward off. The coarse
* comparator's output gates the flash's tap-side switches (guimon_flash). xg10 loads iso as xg9
* loads isot, so that both sides open at the same instant.
xg9 isot isolated vdd vss guimon_cmp_inv
xg10 iso isop vdd vss guimon_cmp_inv
* --- input isolation: minimum lvt transmission gates (charge injection ~0.3 fC a side,
* matched on both sides); Ron of a few kOhm x 0.3 pF settles in ~2 ns
xsp1 inp iso ip vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min lvt nfet: lowest injection
xsp2 inp isob ip vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min lvt pfet (L >= 0.35): passes 0.8 V at ss
xsn1 inn isot in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xsp1
xsn2 inn isotb in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xsp2
* matched capacitors, 0.13 pF each: hold tracks a full-scale step through 10 kOhm to 1.2 mV in
* 187.5 ns at ss cold (conv08 settle_mv) and the seven on the ladder settle in the 94 ns before
* the flash fires. 0.16 pF left 2.2 mV of tracking; 0.1 pF raised the offset sigma to 2.0 mV
* through the larger common-mode kick (docs/notes/tracking.md)
xca ip vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF: matched to xcb, top plate on the gate
xcb in vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF: matched to xca
* --- tail and clamp
xmt cs rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.32 as=1.98 pd=1.32 ps=5.98 $ 8 um, as much as the latch row holds: 6 um decided 0.3 ns later (flash_delay, ss cold, extracted)
xmc cs rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamp: common source to vss in reset
* --- input pair: W L = 60 um2 each; pair sigma = sqrt(2) x 10.89 mV um / sqrt(60 um2) = 1.99 mV
* by the kit's matching constant. The whole comparator measures 2.13 mV sigma on the drawn bank
* (cmp_offset, tt, 30 samples, extracted, .ci/run), against the 2.5 mV row. L = 1 um and not 2 um, for
* speed: while the tail turns on, the gates float on ca and cb, and the gate-source capacitance
* (about 2/3 Cox W L) drags them up with cs. At 40 / 2 um it was 3.5 times ca, the gates followed
* cs by about 0.78, and the overdrive hardly grew: 4.53 ns at ss cold on the schematic, 7.78 ns
* extracted (flash_delay). 40 / 1 um decided in 4.54 ns extracted but measured 2.91 mV sigma there,
* most of it the latch pfets' mismatch behind too little pre-gain; 60 / 1 um gives the pair more
* gm at the same current (docs/notes/flash_layout.md).
* Twelve fingers of 5 um: junctions from the shared-diffusion estimate (0.3 um inner strips).
xm1 dp ip cs vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=9 as=10.5 pd=18 ps=22 $ offset: W L = 60 um2; lvt for headroom at 0.8 V, ss cold
xm2 dn in cs vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=9 as=10.5 pd=18 ps=22 $ twin of xm1
* --- regenerative latch. Input-referred share of a threshold step (simulated, tt, 0.4 V):
* xm3 0.22, xm5 0.016, with the earlier 40 / 2 um pair. xm3/xm4 at 12 um: sqrt(2) x 5.86 mV um
* / sqrt(1.8 um2) x 0.22 = 1.3 mV. With a 40 / 1 um pair on the drawn bank their share was about
* 0.3 and their term the largest (docs/notes/flash_layout.md).
* Longer L on xm3/xm4 raises their share (0.8 at L = 1 um): it slows the pfet latch.
xm3 on op dp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.8 as=3.6 pd=6.6 ps=13.2 $ 12 um: latch share of offset 1.3 mV
xm4 op on dn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.8 as=3.6 pd=6.6 ps=13.2 $ twin of xm3
xm5 on op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ share 0.016: 0.14 mV; 2 um for the regeneration
xm6 op on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xm5
* --- reset switches (to vss while rst is high)
* dp and dn: the pair's channel forms partly from its drains when the tail turns on and pulls
* them ~0.7 V under vss, where these switches conduct in reverse until the nodes recover; their
* mismatch then reaches the input. At minimum size they gave 4.6 mV of the offset sigma (30
* samples, docs/notes/cmp_offset.md); at W L = 1 um2 the whole comparator gives 1.7 mV
* (cmp_offset, tt); W L = 4 um2 gave 1.6 mV but slowed the decision at ss cold past 5 ns.
xr1 dp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W L = 1 um2: matched reverse conduction
xr2 dn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xr1
xr3 op rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
xr4 on rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xr3
* --- output: matched inverters, then a NAND SR latch that holds q through reset (op = on = 0).
* The inverters keep the latch's state off op and on: a NOR latch driven straight from op and on
* loads the side whose gate output swings with its Miller capacitance, which made the
* comparator favour its previous decision by about 1 mV.
xo1 op opb vdd vss guimon_cmp_inv
xo2 on onb vdd vss guimon_cmp_inv
xs1 opb qb q vdd vss guimon_cmp_nand2
xs2 onb q qb vdd vss guimon_cmp_nand2
.ends guimon_cmp

* minimum inverter of the comparator's own timing
.subckt guimon_cmp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends guimon_cmp_inv

* rst's driver: the tail's gate and the four reset switches, about 30 fF with their wiring;
* 1.26 um nfet: the tail turns on 0.2 ns sooner at ss cold than from a minimum inverter
.subckt guimon_cmp_drv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as wide as the row allows
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x minimum: rst falls, the tail turns on
.ends guimon_cmp_drv

.subckt guimon_cmp_nor2 a b y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ two in series: 3x the nfet
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xp1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends guimon_cmp_nor2

.subckt guimon_cmp_nand3 a b c y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xp1
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xp1
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series: 3x minimum
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xn1
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xn1
.ends guimon_cmp_nand3

.subckt guimon_cmp_nand2 a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter's pfet
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xp1
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series: 2x minimum
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xn1
.ends guimon_cmp_nand2
