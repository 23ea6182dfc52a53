* the ladder's 1.5 uA crosses both switches of a window, so each gate is kept at or under
* 0.26 kOhm at its own tap (0.4 mV). the nfets of t5..t8 are widened because the lvt nfet loses
* its overdrive near 0.8 V at ss_cold and the lvt pfet barely conducts there (20 kOhm for 4 um).
* junction areas 0.29 um x W a strip, and multi-finger nfets put their inner strips on vlo or vhi
.subckt guimon_tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 sel_hi8 vlo vhi vdd vss
* low multiplexer
xil0 sel_lo0 sel_lo0_b vdd vss guimon_tapmux_inv
xnl0 t0 sel_lo0 vlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.26 kOhm or less up to 0.4 V (ff_hot)
xpl0 t0 sel_lo0_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kept at 4 um: little help above 0.5 V
xil1 sel_lo1 sel_lo1_b vdd vss guimon_tapmux_inv
xnl1 t1 sel_lo1 vlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnl0
xpl1 t1 sel_lo1_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil2 sel_lo2 sel_lo2_b vdd vss guimon_tapmux_inv
xnl2 t2 sel_lo2 vlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnl0
xpl2 t2 sel_lo2_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil3 sel_lo3 sel_lo3_b vdd vss guimon_tapmux_inv
xnl3 t3 sel_lo3 vlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnl0
xpl3 t3 sel_lo3_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil4 sel_lo4 sel_lo4_b vdd vss guimon_tapmux_inv
xnl4 t4 sel_lo4 vlo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnl0
xpl4 t4 sel_lo4_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil5 sel_lo5 sel_lo5_b vdd vss guimon_tapmux_inv
xnl5 t5 sel_lo5 vlo vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58 $ 0.20 kOhm at 0.5 V (ss_cold)
xpl5 t5 sel_lo5_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil6 sel_lo6 sel_lo6_b vdd vss guimon_tapmux_inv
xnl6 t6 sel_lo6 vlo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ 0.18 kOhm at 0.6 V (ss_cold)
xpl6 t6 sel_lo6_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0
xil7 sel_lo7 sel_lo7_b vdd vss guimon_tapmux_inv
xnl7 t7 sel_lo7 vlo vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 $ 0.17 kOhm at 0.7 V (ss_cold)
xpl7 t7 sel_lo7_b vlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl0

* high multiplexer
xih1 sel_hi1 sel_hi1_b vdd vss guimon_tapmux_inv
xnh1 t1 sel_hi1 vhi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.26 kOhm or less up to 0.4 V (ff_hot)
xph1 t1 sel_hi1_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ kept at 4 um: little help above 0.5 V
xih2 sel_hi2 sel_hi2_b vdd vss guimon_tapmux_inv
xnh2 t2 sel_hi2 vhi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnh1
xph2 t2 sel_hi2_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih3 sel_hi3 sel_hi3_b vdd vss guimon_tapmux_inv
xnh3 t3 sel_hi3 vhi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnh1
xph3 t3 sel_hi3_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih4 sel_hi4 sel_hi4_b vdd vss guimon_tapmux_inv
xnh4 t4 sel_hi4 vhi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnh1
xph4 t4 sel_hi4_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih5 sel_hi5 sel_hi5_b vdd vss guimon_tapmux_inv
xnh5 t5 sel_hi5 vhi vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58 $ 0.20 kOhm at 0.5 V (ss_cold)
xph5 t5 sel_hi5_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih6 sel_hi6 sel_hi6_b vdd vss guimon_tapmux_inv
xnh6 t6 sel_hi6 vhi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ 0.18 kOhm at 0.6 V (ss_cold)
xph6 t6 sel_hi6_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih7 sel_hi7 sel_hi7_b vdd vss guimon_tapmux_inv
xnh7 t7 sel_hi7 vhi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58 $ 0.17 kOhm at 0.7 V (ss_cold)
xph7 t7 sel_hi7_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
xih8 sel_hi8 sel_hi8_b vdd vss guimon_tapmux_inv
xnh8 t8 sel_hi8 vhi vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16 $ 0.17 kOhm at 0.8 V (ss_cold), was 1.15 kOhm at 4 um
xph8 t8 sel_hi8_b vhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xph1
cw1 vlo vss 10f
cw2 vhi vss 10f
.ends guimon_tapmux

* select complement
.subckt guimon_tapmux_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x the nfet
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends guimon_tapmux_inv
