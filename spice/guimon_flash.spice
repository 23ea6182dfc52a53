* the tap-side switches close only with ton (fwin) and coarse_iso both high. the capacitors still
* hold the last window and pull vlo by up to 89 mV when they rejoin the ladder, and a coarse
* decision must not see that, whatever the skew between fwin and cclk
.subckt guimon_flash hold vlo vhi clk ton coarse_iso q1 q2 q3 q4 q5 q6 q7 vdd vss
xlad vlo vhi f1 f2 f3 f4 f5 f6 f7 vss guimon_ladder
xg1 ton coarse_iso taps_on vdd vss guimon_flash_and
xc1 hold f1 clk taps_on q1 iso1 vdd vss guimon_cmp
xc2 hold f2 clk taps_on q2 iso2 vdd vss guimon_cmp
xc3 hold f3 clk taps_on q3 iso3 vdd vss guimon_cmp
xc4 hold f4 clk taps_on q4 iso4 vdd vss guimon_cmp
xc5 hold f5 clk taps_on q5 iso5 vdd vss guimon_cmp
xc6 hold f6 clk taps_on q6 iso6 vdd vss guimon_cmp
xc7 hold f7 clk taps_on q7 iso7 vdd vss guimon_cmp
.ends guimon_flash

* taps_on driver
* drives seven three-input NAND gates and a wire across the bank
.subckt guimon_flash_and a b y vdd vss
xp1 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the comparator's inverter pfet
xp2 yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xp1
xn1 yb a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series: 2x minimum
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xn1
xp3 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 3x the comparator's inverter: seven gates of 1.26 um nfet and 0.84 um pfet
xn3 y yb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the pfet
.ends guimon_flash_and
