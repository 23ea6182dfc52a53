* guimon_ladder: the fine ladder, 8 equal res_high_po segments hung between the window limits
* vlo and vhi; taps f1..f7 feed the flash comparators' inn.
* Segment: res_high_po w = 1.41 um (a kit width), l = 33.61 um, 8.02 kOhm at tt, 27 C (ngspice
* operating point of one unit with the kit's combined tt models; sizing/sizes.md gives the same
* l), so the ladder is 64.1 kOhm = 64 string segments of 1.0 kOhm: hung across one string segment
* it shifts that segment's taps by V_fs / (8 x 65) = 0.12 LSB, a term the model carries.
* Mismatch: 2.06 % um / sqrt(47.4 um2) = 0.30 % a segment, 0.33 % with the contact heads
* (sizing/sizes.md), 0.0046 LSB sigma at the worst fine tap.
* Settling: the flash's tap-side capacitors (about 0.18 pF a tap) join the ladder only with fwin;
* with them and the units' own 5.3 fF to the substrate (same run, ac) the slowest mode is about
* 64 k x 1.34 pF / pi^2 = 9 ns, plus the window ends' source resistance, against the 94 ns from
* the window's last move to the flash.
* Body terminal on vss (the substrate under the poly).
.subckt guimon_ladder vlo vhi f1 f2 f3 f4 f5 f6 f7 vss
xr1 vlo f1 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ 8 kOhm: 64 string segments in all
xr2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
xr8 f7 vhi vss sky130_fd_pr__res_high_po w=1.41 l=33.61 $ as xr1
.ends guimon_ladder
