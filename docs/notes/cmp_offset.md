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
