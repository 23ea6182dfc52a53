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
| - | 0.1 pF, 12 um switches | not run | hold droop_mv 1.04 mV at ss_cold |
| 3 | attempt 1, tracking from phase 4's falling edge (below) | 0.84 mV | conv08 1 LSB at ss_cold (0.06875 V read 4) |
| 3b | as 3, comparators' capacitors 0.13 pF | 0.46 mV | conv08 0 LSB, conv05 1 LSB at ss_cold (0.043 V read 4) |
| 3c | as 3, comparators' capacitors 0.1 pF | 0.20 mV | conv08 0 LSB at ss_cold; cmp_offset 2.04 mV sigma at tt |
| 4 | attempt 1, comparators' capacitors 0.13 pF, timing as before | 1.21 mV | conv08 0 LSB and conv05 1 LSB at ss_cold; cmp_offset 1.92 mV sigma at tt (30 samples) |

Attempt 2 missed hold_droop: at ss_cold the wider switches and their half-size dummies take more
than a nanosecond to turn off, so hold is still moving when the droop's reference is read 1 ns
after the sampling edge, and the larger uncancelled channel charge shows as a pedestal that
reads codes low. Attempt 1 stood in the circuit until attempt 4.

Attempt 3 moved the flash's firing to phase 4's rising edge and closed the sampler at phase 4's
falling edge, together with the reset of both comparators: 218.75 ns of tracking with every
comparator on hold, and the firing 62.5 ns after the window's last move instead of 94 ns. The
residual fell to 0.84 mV, but 0.06875 V read one code low at ss_cold: the flash's tap-side
capacitors, which start phase 3 one segment away when b0 is 0, were still 4.8 mV above f5 at the
firing edge. They settle with a time constant of about 15 ns at ss_cold, because each tap also
carries the input pair's gate (80 um2) besides its 0.16 pF. Smaller capacitors (3b, 3c) shortened
it, but the error that remained at 0.5 V, 1.7 mV on f5, follows every frame whose last coarse bit
is 0, where the tracking residual follows only a near full-scale step. The timing was put back.

Attempt 4 keeps the timing of attempt 1 and cuts each comparator's two isolation capacitors from
8.8 um to 8 um square (0.16 to 0.13 pF). Hold's load while tracking falls by about 0.25 pF and
the ladder's by the same share, and the residual is 1.21 mV at ss_cold, inside the 1.95 mV bar.
The price is the comparator's offset: the larger common-mode kick on smaller capacitors raised
its sigma from 1.83 mV (0.16 pF) to 1.92 mV, and 0.1 pF gave 2.04 mV, against the 2.5 mV row.
The comparator has no estimated wire loads in these runs: it is drawn, and the sign-off figures
come from the extracted bank. The 0.16 pF offset figure and attempt 4's were made with the
offset bench's tap-side switches closed from the start of its frame; attempt 3c's with them closed
from phase 3, as in the converter.

With the flash bank drawn and extracted, the same bench gives 1.957 mV at ss_cold (signoff run
of signoff/guimon.toml in a copy of the tree, extracted bank): the bank's wiring on hold and on
the isolated inputs adds to the tracked load, and the row is missed by 7 uV.
