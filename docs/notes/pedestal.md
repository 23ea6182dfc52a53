# Sampling pedestal

The sampler's switch (xn, nfet_01v8_lvt 12 / 0.25 um, and xp, pfet_01v8_lvt 12 / 0.35 um) releases
its channel charge when smp falls. Because 10 kOhm sits behind vin, nearly all of it lands on hold.
Two dummies with both ends on hold take it back up on the opposite clock edge: xnd (nfet 13.25 /
0.25 um) and xpd (pfet 10 / 0.35 um). Each has the length of its switch, so its channel charge
follows the switch's over the input range and over the corners. A dummy of the switch's area has
twice the switch's overlap on hold, which leaves a constant of about +4 mV at tt. xcx, a 5.4 fF MIM
capacitor from hold to smp, takes that back on smp's falling edge. It is drawn on the second MIM
(cap_mim_m3_2), because the model benches take the sampler's one cap_mim_m3_1 as the hold
capacitor and stop with an error when they find two (model08 at ss_cold, first cut of this
sampler).

The hold bench reads the pedestal as hold 0.5 ns before the first coarse decision and before the
flash decision, minus hold 0.5 ns before the sampling edge, in six frames at 0.00625, 0.79375,
0.38125 (twice), 0.20625 and 0.60625 V. Every figure below is schematic for the sampler and
extracted for the flash bank, from `signoff sim signoff/guimon.toml hold --corner C`, one run each,
with `--at` on the dummies' sizes while working. The rows of the first table and of attempts 1 to
3 are the runs as printed; the first three rows of the attempts are the same records read again
with the present reading times.

## The sampler's part, as built

| corner | first coarse decision | flash decision | pedestal_span_mv | pedestal_mean_mv | droop_mv |
|---|---|---|---|---|---|
| tt | -0.10 to +0.11 mV | -0.88 to +1.83 mV | 2.70 | +0.10 | 1.09 |
| ss_cold | -1.46 to -1.08 mV | -1.80 to +0.10 mV | 1.89 | -1.08 | 1.55 |
| ff_hot | +1.06 to +1.76 mV | +0.12 to +2.86 mV | 2.74 | +1.41 | 1.35 |

(`signoff sim signoff/guimon.toml hold --corner tt,ss_cold,ff_hot -j 1` on the committed netlist,
915 CPU-seconds for the three. The same sizes given through `--at` read 1.46 mV of droop and
-1.49 to -1.12 mV at ss_cold, and the same to 0.07 mV elsewhere.)

At the first coarse decision the pedestal is flat within 0.2 mV at tt, 0.4 mV at ss_cold and
0.7 mV at ff_hot, against -6.1 to -0.2 mV with the half-size dummies. Its constant part moves by
about 1.3 mV either way at the corners, most likely because the channel charges scale with the
process while xcx does not.
hold_droop stays met at every corner, because no net charge is left to spread from xch to the
comparators' isolation capacitors after the sampling edge.

The conversion benches read every level exactly at every corner with this sampler (`signoff sim
signoff/guimon.toml conv08 --corner C --samples 0`, and conv05 alike): max_err_lsb and
midcode_err_lsb are 0 in both ranges at tt, ss_cold and ff_hot, where 0.06875 V used to read 4 at
ff_hot. The larger dummies add capacitance to hold while it tracks, and settle_mv reads 0.52 /
1.39 / 0.25 mV at tt / ss_cold / ff_hot against 0.50 / 1.34 / 0.24 mV before. The model benches at
ss_cold read yield_lin and yield_sndr 1 (model08) and yield_nmc 0.922 against 0.926 before
(model05), `signoff sim signoff/guimon.toml model08 --corner ss_cold` and model05 alike.

## What remains: hold moves between the decisions

pedestal_span is missed at every corner. Between the first coarse decision and the flash decision
hold moves by -0.8 to +1.7 mV at tt, in steps at the coarse comparator's resets and at the flash's
own edges, and the step depends on the level (tt, half-size dummies, frames in the bench's order:
-0.78, +1.74, -0.74, +0.09, -0.21, +1.05 mV). The two readings of one level then differ by up to
1.7 mV, so no sampler that leaves the same charge at both decisions can bring the span under 1 mV.
The movement is the same within about 0.2 mV for every set of dummies below, so it does not come
from the sampler. It comes from the flash's tap-side capacitors, which swing to each new window
while hold is held and move it through each drawn comparator's in-to-ip coupling. They now start
every conversion on window 4/5, which leaves a spread of -1.35 to +0.82 mV at the flash decision
at tt that follows the final window, and the row stands in signoff/pending
(docs/notes/tap_caps.md).

## Cause of the old pedestal

The half-size dummies (6 um each) assumed that the switch's channel charge splits evenly between
its ends. With the 10 kOhm source nearly all of it goes to hold, so they took up half of it. The
nfet's charge falls as vin rises and the pfet's grows, and the error was a slope: at the flash
decision, tt, -6.90 mV at 0.00625 V to +1.54 mV at 0.79375 V (8.4 mV). Full-size dummies had been
dropped for hold_droop (7.70 mV at ss_cold), because their doubled overlap left about +2.6 mV of net
charge, which spreads from the 0.2 pF of xch to the isolation capacitors within 3 ns at ss_cold,
after the row's reference 1 ns past the sampling edge.

## Attempts

The dummies' effect is linear in their widths to within 0.05 mV, so the first two runs at tt gave
each dummy's share at every level, and the sizes below were fitted from them.

| attempt | nfet dummy | pfet dummy | trim | first coarse decision, tt | pedestal_span_mv, tt | droop_mv, tt |
|---|---|---|---|---|---|---|
| as before | 6 / 0.25 | 6 / 0.35 | none | -6.12 to -0.20 mV | 8.44 | 1.22 |
| scan | 12 / 0.25 | 6 / 0.35 | none | +2.55 to +4.08 mV | 4.25 | 1.29 |
| scan | 6 / 0.25 | 12 / 0.35 | none | -6.33 to -1.36 mV | 7.49 | 1.35 |
| 1 | 13.25 / 0.25 | 9.75 / 0.35 | 3 fF from hold to smp | +1.83 to +1.99 mV | 2.86 | 1.31 |
| 2 | 6.6 / 0.5 | 9.75 / 0.35 | none | +2.24 to +2.47 mV | 2.48 | 1.30 |
| 3, kept | 13.25 / 0.25 | 10 / 0.35 | 5.4 fF MIM (1.5 x 1.5 um) | -0.10 to +0.11 mV | 2.70 | 1.09 |

The nfet's share is 1.45 mV per um of dummy at 0.00625 V and 0.72 mV per um at 0.79375 V; the
pfet's is 0.04 mV per um up to 0.4 V, its overlap alone, and 0.19 mV per um at 0.79375 V. Attempt
2 cancels the slope with a dummy of the same area at twice the length and half the overlap, but
leaves +2.4 mV, and each um of width given up for length takes off only about 0.28 mV. It was not
kept, because a dummy of another length than its switch has another threshold, and its channel
charge would not follow the switch's over the corners. Attempt 1 showed that
the trim adds 0.78 mV per fF, and attempt 3 sized it for the rest. Attempts 1 to 3 miss
pedestal_span for the reason above, not for the sampler.

## The hold bench's settings

The bench judged four frames with a 1 ns maximum step and the sparse solver. It now judges six
frames (3.7 us) with a 0.5 ns maximum step, at reltol=1e-4 with KLU. At tt, half-size dummies, KLU
and the sparse solver read every droop and pedestal figure the same to the fifth digit (droop_mv
1.2247), in 349 against 482 CPU-seconds (28 % less, two runs side by side). At ss_cold, with the
sampler as built, they read the same to the fourth digit (droop_mv 1.5466, pedestal_span_mv 1.8934
against 1.8935), the sparse solver in 474 CPU-seconds. The bench now costs
about 305 CPU-seconds a corner, against about 240 before.

## The input's disturbance

The node_kick bench holds a 1 pF node at 0.05, 0.4 and 0.75 V through 1 MOhm, behind the
converter's 10 kOhm, and reads its largest deviation over two conversions at each level. It misses
its 7.8 mV row at every corner (`signoff sim signoff/guimon.toml node_kick --corner C`, sampler as
built):

| corner | 0.05 V | 0.4 V | 0.75 V | CPU time |
|---|---|---|---|---|
| tt | 38.9 mV | 20.3 mV | 8.8 mV | 294 s |
| ss_cold | 25.7 mV | 11.2 mV | 4.8 mV | about 300 s |
| ff_hot | 58.4 mV | 34.5 mV | 19.0 mV | about 330 s |

Each peak comes at the start of tracking, when the comparators' resets kick hold with the sampler
closed, and it is largest near 0 V. That kick is being removed in the comparator cell. The sampler
itself moves the node by about -4.3 mV at each sampling edge at tt, the share of the switch's
channel charge that leaves on the vin side, and the node recovers through the 1 MOhm within the
frame. The row stands in signoff/pending until the comparator is changed.
