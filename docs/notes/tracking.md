# Tracking falls short of a quarter LSB at ss_cold

Hold carries about 3 pF while it tracks: the sampler's capacitor and the eight comparators'
isolated inputs (0.16 pF each, with the pair's gate in reset). Through the 10 kOhm source, a
0.7875 V step should settle to a quarter LSB of the 0.5 V range (1.95 mV) in the 187.5 ns of
tracking. conv08 prints the residual as settle_mv: source minus hold 0.5 ns before the sampling
edge, after each step of 0.4 V or more (frames 1, 2, 12 and 14). The residual is largest for the
step up to 0.79375 V, where both lvt switches have the least overdrive at 1.7 V and -40 C.

Every figure below is schematic, from `signoff sim signoff/guimon.toml BENCH --corner C
--samples 0`, one run each.

| attempt | sampler | settle_mv ss_cold | other figures of the same circuit |
|---|---|---|---|
| first cut | 0.5 pF, 4 um switches | 4.01 mV | conv08 0 LSB at ss_cold |
| 1 | 0.2 pF, 12 um switches | 2.21 mV (0.86 mV at tt) | conv08 0 LSB at tt and ss_cold; hold droop_mv 0.72 mV at ss_cold |
| 2 | 0.1 pF, 24 um switches | 1.92 mV | conv08 1 LSB at ss_cold (0.403 V read 31); conv05 1 LSB at ss_cold and ff_hot, every error low; hold droop_mv 4.09 mV at ss_cold (row missed) |
| 3 | 0.1 pF, 12 um switches | not run | hold droop_mv 1.04 mV at ss_cold |

Attempt 2 missed hold_droop: at ss_cold the wider switches and their half-size dummies take more
than a nanosecond to turn off, so hold is still moving when the droop's reference is read 1 ns
after the sampling edge, and the larger uncancelled channel charge shows as a pedestal that
reads codes low. Attempt 1 stands in the circuit (2.21 mV at ss_cold), and the residual is
recorded, not a row.

Sizing alone cannot reach the bar with margin: the 10 kOhm source times the comparators' own
2.6 pF leaves 5.9 time constants in 187.5 ns. The next step is time, not size: track from just
after the flash has isolated hold at phase 4's falling edge (218.75 ns), with the sampler's gate
made to wait structurally for the flash's isolation, as the flash's tap-side switches now wait
for the coarse comparator's (fwin_order.md).
