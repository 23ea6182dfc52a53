* guimon_flash: the fine flash, 7 comparators on the ladder between vlo and vhi.
* q_j = (hold > f_j), a thermometer code; all seven fire together on clk falling.
* Each comparator isolates both of its inputs onto its own matched capacitors before it fires
* (guimon_cmp), so the seven kicks never meet on the shared hold node. ton (fwin) keeps their
* tap-side switches open while the SAR moves the window.
* Wire loads: 10 fF on hold across the bank, 5 fF on vlo and vhi (estimates).
.subckt guimon_flash hold vlo vhi clk ton q1 q2 q3 q4 q5 q6 q7 vdd vss
xlad vlo vhi f1 f2 f3 f4 f5 f6 f7 vss guimon_ladder
xc1 hold f1 clk ton q1 vdd vss guimon_cmp
xc2 hold f2 clk ton q2 vdd vss guimon_cmp
xc3 hold f3 clk ton q3 vdd vss guimon_cmp
xc4 hold f4 clk ton q4 vdd vss guimon_cmp
xc5 hold f5 clk ton q5 vdd vss guimon_cmp
xc6 hold f6 clk ton q6 vdd vss guimon_cmp
xc7 hold f7 clk ton q7 vdd vss guimon_cmp
cw1 hold vss 10f
cw2 vlo vss 5f
cw3 vhi vss 5f
.ends guimon_flash
