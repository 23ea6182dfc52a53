# Crossings

Each block's shortest bench runs once at the crossings that the specification's ranges allow
beyond the three locked corners: fast transistors at the low supply and the hot end with
resistors and capacitors low, slow transistors at the high supply and the cold end with them
high, and typical transistors with resistors and capacitors at either end. `make crossings`
runs them (benches/crossings.toml adds the four corners to signoff/guimon.toml); it is outside
CI. Every figure is one run (signoff sim, no mismatch) of the circuit of this revision, with the
flash bank extracted from its layout and every other block schematic.

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.7 V | 125 C | low |
| ss_cold_highv | ss | 1.9 V | -40 C | high |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |

| bench (block) | row, limit | ff_hot_lowv | ss_cold_highv | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|
| cmp_delay (guimon_flash) | cmp_decision, 5 ns | 1.99 ns | 2.45 ns | 2.15 ns | 2.20 ns |
| hold (guimon_sampler in guimon_adc) | hold_droop, 1.95 mV | 1.75 mV | 1.47 mV | 1.48 mV | 1.68 mV |
| hold, the bench's other five frames | hold_droop_rest, 1.95 mV | 1.69 mV | 1.45 mV | 1.46 mV | 1.66 mV |
| taps (guimon_string, guimon_tapmux, guimon_ladder) | taps_top, 2.0 mV | 1.93 mV | 1.48 mV | 1.50 mV | 1.79 mV |

Every block works at every crossing, and every row is met. The taps row is the closest: at
ff_hot_lowv the worst tap is f7 of window 7 and vhi, where the lvt range switch and the top tap
switches have the least gate drive left at high temperature and 1.7 V, on top of the 1.3 mV that
the ladder's loading and the reference's 10 Ohm take at every corner. With the range switch's
nfet at 420 um it was 2.01 mV there, over the 2.0 mV row; at 476 um (7.9 Ohm with the pfet at
ss_cold) 1.93 mV. The taps figures are runs of an earlier revision with the same string,
multiplexer and ladder (the 476 um switch), and the cmp_delay figures of one with the same flash
bank; neither was rerun. The hold figures are runs of this revision, with the flash's tap-side
capacitors on window 4/5 from phase 5 to phase 0 (docs/notes/tap_caps.md), 1,210 to 1,350 s
each beside other simulations.

hold_droop at ff_hot_lowv is 1.75 mV, in the first conversion at 0.06875 V after two at
0.74375 V: the flash's tap-side capacitors swing 0.4 V from window 4/5 to window 0 during the
conversion and move hold through each drawn comparator's in-to-ip coupling, on top of the
sampler's leakage at 125 C (docs/notes/tap_caps.md).
