* the ladder is 64.1 kOhm, or 64 string segments of 1.0 kOhm. hung across one string segment it
* shifts that segment's taps by V_fs / (8 x 65) = 0.12 LSB, a term the model carries.
* mismatch is 0.33 % a segment with the contact heads, 0.0046 LSB sigma at the worst fine tap.
* the flash's tap-side capacitors (about 0.18 pF a tap) join only while fwin and the coarse
* comparator's isolated output are both high, and the slowest mode is then about
* 64 k x 1.34 pF / pi^2 = 9 ns against the 94 ns before the flash fires
.subckt guimon_ladder vlo vhi f1 f2 f3 f4 f5 f6 f7 vss
xr1 vlo f1 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ 8.02 kOhm at tt: 64 string segments in all
xr2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr8 f7 vhi vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
.ends guimon_ladder
