# A coarse decision read vlo before it had settled (0.5 V range)

**Seen.** conv05 at tt (schematic): 0.36328 V read as 48 (ideal 46) and 0.43563 V as 56 (ideal
55). In the first case the coarse comparator's phase-1 trial against tap 6 (0.375 V) said
"above": 31 ns after the window moved two segments up, vlo was still 13 mV short of the tap
(0.36162 V against a held 0.36249 V).

**Cause.** The seven flash comparators' tap-side capacitors (0.25 pF each, then) hung on the
ladder while the SAR moved the window. Every move recharged 1.8 pF through the 64 kOhm ladder
and a tap's Thevenin resistance (3.2 kOhm at tap 6 in the 0.5 V range, with Rs in series),
a settling time constant near 14 ns against the 31 ns that a decision allows.

**First fix, and what it missed.** The flash comparators' tap-side switches got an enable of
their own (ton, from a new logic output fwin) and closed only in phases 3 and 4, with the
isolation capacitors cut from 0.25 to 0.16 pF. conv05 then read 0.4648 V as 62 (ideal 59) and
0.1055 V as 11 (ideal 13): at phase 3 the capacitors still held the previous frame's window,
up to 0.42 V away, and pulled vlo down by 0.1 V; vlo recovered with a time constant near 21 ns
and was still 7 mV short when the flash fired 62.5 ns later.

**Fix.** fwin is also high in the low halves of phases 0..2, after the coarse comparator has
isolated its own inputs at each decision: the flash's capacitors follow each trial window there,
and at each rising edge (where the window moves) they are off the ladder, so vlo settles for the
next coarse decision in about a nanosecond. Phase 3 then starts within one segment of the final
window, and the flash fires at phase 4's falling edge, 94 ns after the window's last move;
tracking runs from phase 5 (187.5 ns), which the smaller capacitors allow. conv05 at tt and
conv08 at all three corners then read every level at its ideal code (signoff run, schematic).
