# A coarse decision read vlo before it had settled (0.5 V range)

**Seen.** conv05 at tt (schematic): 0.36328 V read as 48 (ideal 46) and 0.43563 V as 56 (ideal
55). In the first case the coarse comparator's phase-1 trial against tap 6 (0.375 V) said
"above": 31 ns after the window moved two segments up, vlo was still 13 mV short of the tap
(0.36162 V against a held 0.36249 V).

**Cause.** The seven flash comparators' tap-side capacitors (0.25 pF each, then) hung on the
ladder while the SAR moved the window. Every move recharged 1.8 pF through the 64 kOhm ladder
and a tap's Thevenin resistance (3.2 kOhm at tap 6 in the 0.5 V range, with Rs in series),
a settling time constant near 14 ns against the 31 ns that a decision allows.

**Fix.** The flash comparators' tap-side switches close only with fwin, a new output of the
logic, high in phases 3 and 4: while the SAR moves the window the ladder carries no capacitor
but its own, and vlo settles through the multiplexer in about a nanosecond. The tap-side
capacitors settle on the final window in the 62.5 ns before the flash fires; to fit that and
the tracking, the isolation capacitors went from 0.25 to 0.16 pF.
