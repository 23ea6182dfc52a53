# Flash comparator offset: 5.0 mV sigma against a 2.2 mV design

**Seen.** cmp_offset (30 samples, tt, schematic) gave a sigma of 5.0 mV, where the input pair
(1.72 mV) and the latch shares simulated by threshold steps (1.3 mV) predicted 2.2 mV.

**Search.** A development bench of the comparator alone (hold on an ideal 2.5 pF, the tap
through 16 kOhm; not kept in the project) under signoff's 30-sample mismatch, with the mismatch of
every device but one group removed (their `mult` raised, which enters only the kit's mismatch
term): pair alone 1.05 mV, pfet latch 1.33 mV, nfet latch 0.35 mV, isolation switches 0.09 mV,
dp/dn reset switches 4.64 mV, op/on reset switches 0.12 mV.

**Cause.** When the tail turns on, the pair's channel forms partly from its drains and pulls dp
and dn about 0.7 V under vss. The minimum reset switches (nfet_01v8 0.42/0.15, 13 mV threshold
sigma each) then conduct in reverse until the nodes recover, and their mismatch sets how fast
each side starts to integrate.

**Fix.** dp/dn reset switches at W L = 1 um2 (1/1), and the tail at 6 um to win back the decision
time that the slower recovery cost: cmp_offset 1.72 mV sigma (tt), cmp_delay 4.51 ns (ss_cold),
both schematic, signoff sim, with the 0.25 pF isolation capacitors of then; 2/2 switches gave
1.52 mV (development bench) but 5.48 ns with the 4 um tail and 5.06 ns with a 6 um tail. With the
0.16 pF capacitors of the present design: 1.67 mV and 4.77 ns (the CI sign-off run).

## Offset over the common-mode range

**Seen.** Near 0 V common mode the comparator's offset sigma rose to about 4 to 6 mV, against
2.13 mV at 0.4 V (cmp_offset with `--at cm=0.03 --at win=0`, tt, extracted bank, two samples;
8 schematic samples gave 2.72 mV). The rows cmp_offset_low_cm (0.03 V) and cmp_offset_high_cm
(0.75 V) hold it to 2.5 mV.

**Cause.** Near 0 V the pair's gates sit low, so the pair leaves saturation as soon as dp and dn
rise a threshold above them. The latch pfets (then pfet_01v8 12 / 0.15 um) only conduct once dp
passes their own threshold, and by then the pair's differential current has little left to add.
The latch's mismatch is then divided by little pre-gain. A current-limited tail does not help
here: the development bench of the comparator alone (not kept; hold on 2.5 pF through 1 kOhm, the
tap through 16 kOhm, trip point by bisection with and without a 10 mV step in series with one
device's gate, tt) gave the latch pfets these shares of a threshold step:

| change, from the comparator as it was | share at 0.03 V | share at 0.4 V | decision, ss_cold, 0.8 V |
|---|---|---|---|
| none (tail 8 / 0.35 um) | 0.69 | 0.28 | 2.42 ns |
| tail 2 / 0.35 um | 1.02 | 0.22 | 4.03 ns |
| tail 2 / 1 um | 1.27 | 0.18 | 6.71 ns |
| tail 16 / 0.35 um | 0.61 | 0.29 | 2.16 ns |
| latch pfets pfet_01v8_hvt | 1.42 | 0.41 | 2.83 ns |
| latch pfets 12 / 0.3 um | 2.98 | 0.87 | 4.03 ns |
| latch pfets lvt 12 / 0.35 um | 0.33 | 0.18 | 2.15 ns |
| latch pfets lvt 20 / 0.35 um, tail 16 um | 0.32 | 0.18 | 2.12 ns |

A weaker tail lets cs rise less, the floating gates follow it less, and the pair leaves
saturation sooner. Lvt latch pfets start to conduct at a lower dp, and their larger area offsets
their larger A_VT (10.89 against 5.86 mV um). The decision times of the table are the
development bench's, without wiring.

**Attempts**, each on the extracted bank at tt, 30 samples (`signoff sim signoff/guimon.toml
cmp_offset --corner tt --samples 30 -j 2`, with `--at cm=0.03 --at win=0` for the low row):

| attempt | 0.03 V | 0.4 V | 0.75 V |
|---|---|---|---|
| 0: as before | about 4 to 6 mV (two samples) | 2.13 mV | not run |
| 1: latch pfets lvt 20 / 0.35 um, tail 16 / 0.35 um, clamp 1 um, the cs detector (docs/notes/cmp_reset_kick.md) | 4.04 mV | not run | not run |
| 2: 1 with the latch nfets at 2 / 0.3 um in two fingers | 2.67 mV | 2.22 mV | 1.91 mV |
| 3: 2 with the latch pfets at 30 / 0.35 um (6 um fingers), the tail kept at 16 um | 1.81 mV | 1.55 mV | 1.58 mV |

Attempt 1 left the latch nfets as the largest term. The kit scales a short nfet's threshold
sigma by a geometry factor, and the extracted netlist holds each 1 um finger as its own device,
so each latch nfet finger of 1 / 0.15 um draws 20.4 mV where the schematic's one 2 / 0.15 um
device drew 11.2 mV. The schematic therefore read 1.81 mV at 0.03 V (10 samples) where the
drawn bank read 4.04 mV. At L = 0.3 um a finger draws 10.6 mV. With attempt 2 the shares on the
extracted bank at 0.03 V (the trip point of comparator 4 with a 10 mV step in series with the
gates of one device's fingers, ngspice on the run's netlist) are 1.0 for the pair, 0.434 for the
latch pfets and 0.129 for the latch nfets: 2.0, 2.5 and 1.4 mV of the sigma, in that order.
Taking the op and on wiring out of that netlist lowered the latch pfets' share to 0.363, and
widening only their fingers to 6 um lowered it to 0.422 while their threshold sigma fell by a
fifth, so attempt 3 widened them. Latch nfets at L = 0.5 um raised the pfets' share to 0.469.

**Fix.** Attempt 3 meets the three rows: 1.81, 1.55 and 1.58 mV at 0.03, 0.4 and 0.75 V
(`signoff sim signoff/guimon.toml cmp_offset --corner tt --samples 30 -j 2`, extracted bank,
which runs the three rows' common modes). The decisions got slower with the larger latch, and
stay within 5 ns: cmp_decision 4.18 ns, flash_decision 4.26 ns at ss_cold.
