* no wire loads here. the flash bank is drawn and extracted, and the coarse comparator's input
* wires are estimated in guimon_adc
.subckt guimon_cmp inp inn clk ton q isolated vdd vss
* clock delay
* ckd is clk through three inverters and a nor (about 0.2 ns at tt). on clk falling both input
* switches open first and the tail turns on one gate delay later, so the kick of the pair lands on
* ca and cb as common mode and not on hold or the tap. on clk rising the nor holds ckd, and so
* the switches, until the clamp has pulled cs under its threshold: closed any earlier, the
* switches hand the pair's charge back to hold and the input pin (docs/notes/cmp_reset_kick.md)
xd1 clk c1 vdd vss guimon_cmp_inv
xd2 c1 c2 vdd vss guimon_cmp_inv
xd3 c2 c3 vdd vss guimon_cmp_inv
xd4 c3 cs ckd vdd vss guimon_cmp_det

* reset, rst = clk | ckd
xg1 clk ckd rstb vdd vss guimon_cmp_nor2
xg2 rstb rst vdd vss guimon_cmp_drv

* isolation gates, iso = clk & ckd
* both sides go through the same three-input NAND so that they open together. the inn side also
* needs ton, which keeps the tap-side capacitors off the ladder while the SAR moves the window
* (docs/notes/vlo_settling.md). the flash makes ton from fwin and the coarse comparator's isolated
* output, so the capacitors rejoin a moved window only once vlo is isolated (docs/notes/fwin_order.md),
* and guimon_adc also holds both high while the window rests on 4/5 (docs/notes/tap_caps.md)
xg3 clk ckd vdd isob vdd vss guimon_cmp_nand3
xg4 isob iso vdd vss guimon_cmp_inv
xg7 clk ckd ton isotb vdd vss guimon_cmp_nand3
xg8 isotb isot vdd vss guimon_cmp_inv

* isolated output
* high once the inn-side switch gates have crossed mid-supply toward off. xg10 loads iso as xg9
* loads isot so that both sides open at the same instant
xg9 isot isolated vdd vss guimon_cmp_inv
xg10 iso isop vdd vss guimon_cmp_inv

* input switches
* minimum lvt gates inject about 0.3 fC a side, matched on both sides
xsp1 inp iso ip vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min lvt nfet: lowest injection
xsp2 inp isob ip vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min lvt pfet (L >= 0.35): passes 0.8 V at ss
xsn1 inn isot in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xsp1
xsn2 inn isotb in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xsp2

* input capacitors
* hold tracks a full-scale step through 10 kOhm to 1.2 mV in 187.5 ns at ss cold. 0.16 pF left
* 2.2 mV of tracking, and 0.1 pF raised the offset sigma to 2.0 mV through the larger
* common-mode kick (docs/notes/tracking.md)
xca ip vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF: matched to xcb, top plate on the gate
xcb in vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF: matched to xca

* tail and clamp
* the common source is clamped in reset so that moving taps do not couple through an idle
* comparator into hold
xmt cs rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.64 as=3.96 pd=5.32 ps=9.98 $ 16 um: the floating gates follow cs higher near 0 V, and it decides 0.3 ns sooner than 8 um
xmc cs rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp: common source to vss in reset, 1 um to reach 0.1 V before the switches close

* input pair
* pair sigma is sqrt(2) x 10.89 mV um / sqrt(60 um2) = 1.99 mV, and the whole comparator measures
* 1.81, 1.55 and 1.58 mV at 0.03, 0.4 and 0.75 V on the drawn bank (cmp_offset, tt, 30 samples,
* extracted) against the 2.5 mV rows.
* L = 1 um for speed, because the floating gates follow cs through Cgs while the tail turns on.
* 40 / 2 um took 7.78 ns extracted at ss cold, and 40 / 1 um measured 2.91 mV sigma through too
* little pre-gain ahead of the latch (docs/notes/flash_layout.md).
* the n-well is on vdd, not on the common source. with the well on the clamped source the gate
* charge moves by about 150 fC (W L = 50 um2), against about 10 fC with the well on vdd
xm1 dp ip cs vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=9 as=10.5 pd=18 ps=22 $ offset: W L = 60 um2; lvt for headroom at 0.8 V, ss cold
xm2 dn in cs vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 ad=9 as=10.5 pd=18 ps=22 $ twin of xm1

* regenerative latch
* near 0 V common mode the pair leaves saturation once dp passes its gate by a threshold, so the
* latch pfets must take over early: lvt pfets start at a lower dp than pfet_01v8. with the
* latch pfets' threshold step referred to the input, 12 / 0.15 um pfet_01v8 gave shares of 0.69
* and 0.28 at 0.03 and 0.4 V, and 20 / 0.35 um lvt 0.32 and 0.18 (schematic). the drawn bank's
* wiring raises the share at 0.03 V to about 0.43 (docs/notes/cmp_offset.md)
xm3 on op dp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=5 ad=5.22 as=5.22 pd=19.74 ps=19.74 $ W L = 10.5 um2 in lvt, five 6 um fingers: the bank at 20 um read 2.67 mV at 0.03 V
xm4 op on dn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=5 ad=5.22 as=5.22 pd=19.74 ps=19.74 $ twin of xm3
xm5 on op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.33 as=0.66 pd=2.66 ps=5.32 $ two 1 um fingers at L = 0.3 um: the kit scales a short nfet's threshold sigma up, 20 mV a 1 / 0.15 finger against 10.6 mV here
xm6 op on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=2 ad=0.33 as=0.66 pd=2.66 ps=5.32 $ twin of xm5

* reset switches
* the tail pulls dp and dn about 0.7 V under vss as it turns on, and xr1 and xr2 conduct in
* reverse until the nodes recover, so their mismatch reaches the input. at minimum size they gave
* 4.6 mV of offset sigma, and W L = 4 um2 slowed the decision past 5 ns at ss cold
* (docs/notes/cmp_offset.md)
xr1 dp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W L = 1 um2: matched reverse conduction
xr2 dn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of xr1
xr3 op rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
xr4 on rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xr3

* output latch
* the inverters keep the NAND latch off op and on. a NOR latch driven straight from op and on
* made the comparator favour its previous decision by about 1 mV through its Miller capacitance
xo1 op opb vdd vss guimon_cmp_inv
xo2 on onb vdd vss guimon_cmp_inv
xs1 opb qb q vdd vss guimon_cmp_nand2
xs2 onb q qb vdd vss guimon_cmp_nand2
.ends guimon_cmp

* delay inverter
.subckt guimon_cmp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends guimon_cmp_inv

* rst driver
* about 30 fF of tail gate, reset switches and wiring. the 1.26 um nfet turns the tail on 0.2 ns
* sooner at ss cold than a minimum inverter
.subckt guimon_cmp_drv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as wide as the row allows
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 3x minimum: rst falls, the tail turns on
.ends guimon_cmp_drv

* cs detector
* a nor whose b input trips near the nfet threshold: nfets 3x the pfets' width. at L = 0.3 um
* its rising edge leaves the clamp time to pull cs from the trip point to under 0.1 V at ff hot
.subckt guimon_cmp_det a b y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up: low trip point on b
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xp1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ turns the tail on as fast as a minimum inverter
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xn1: cs above the trip point holds ckd low
.ends guimon_cmp_det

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
