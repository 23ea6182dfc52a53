# Tracking fell short of a quarter LSB at ss_cold

Hold carries about 3 pF while it tracks: the sampler's capacitor and the eight comparators'
isolated inputs (0.16 pF each with the pair's gate in reset). Through the 10 kOhm source, a
0.7875 V step must settle to a quarter LSB of the 0.5 V range (1.95 mV) in the 187.5 ns of
tracking. conv08 prints the residual as settle_mv: source minus hold 0.5 ns before the sampling
edge, after each step of 0.4 V or more (frames 1, 2, 12 and 14).

| attempt | change | settle_mv ss_cold | settle_mv tt | run |
|---|---|---|---|---|
| first cut | 0.5 pF capacitor, 4 um switches | 4.01 mV | | signoff sim conv08, ss_cold, schematic |
| 1 | capacitor 0.2 pF, switches 12 um | 2.21 mV | 0.86 mV | signoff sim conv08, ss_cold and tt, schematic |
| 2 | capacitor 0.1 pF, switches 24 um | see below | | signoff sim conv08, ss_cold, schematic |

The residual is largest for the step up to 0.79375 V, where both lvt switches have the least
overdrive at 1.7 V and -40 C. The sampler's capacitor serves alone only in phase 4, after the
flash has taken its sample: through phases 0 to 4 the flash's seven isolated inputs stay on
hold, so a smaller capacitor costs no decision.
