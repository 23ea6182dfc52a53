# The drawn flash bank: slower decisions, an input coupling that moves hold, offset and leakage

The bank is drawn by layout/guimon_flash.py (seven comparators abutted in one row, the ladder on
its side at the left, a channel of met2 tracks from the taps to the comparators' inn, the AND
gate at the right). DRC (KLayout deck and Magic's full rules), LVS and the capacitance extraction
pass: `signoff run signoff/guimon_flash.toml --only drawn`. The first drawing measured 235.4 x
30.0 um, 7,061 um2; the one that mends the failures below measures 235.4 x 31.5 um, 7,407 um2,
against the plan's 6,000 um2. The latch for the whole common-mode range (docs/notes/cmp_offset.md)
made the latch row 4 um taller, for 6 um fingers on the latch pfets and 4 um fingers on the
tail: the bank now measures 235.4 x 35.5 um, 8,348 um2, each comparator 26.0 x 29.5 um, and the
ladder's units are 33.6 um long. Two failures were found on the extracted netlist of the first drawing, a third on
that of the mended one, and a fourth, hot leakage, was closest to its row once the others were
mended.

## Decision time

**Seen.** flash_delay at ss_cold: 7.78 ns on the extracted bank, 4.53 ns on the schematic
(`signoff sim signoff/guimon_flash.toml flash_delay --corner ss_cold`, with and without
`--schematic`); cmp_delay, the locked row's bench, 7.70 ns at ss_cold against 5 ns.

**Cause.** A rising decision of comparator 7 at ss_cold: rst falls 0.8 ns after fclk, dp and dn
cross 0.85 V 2.6 ns later, op crosses 0.85 V 3.2 ns after that, q follows in 0.7 ns. The drawn
wiring adds 20.5 fF on cs, 11.6 fF on dp and dn, 9.8 fF on op and on and 9.1 fF on rst, against
the 2 fF a node the schematic assumed. Removing each node's wiring from the extracted netlist
(ngspice on a copy of the run) gave -0.53 ns (cs), -1.0 ns (dp, dn), -0.87 ns (op, on) and
-0.32 ns (rst, ckd). Device changes on the same netlist: tail 6 to 12 um -0.7 ns; latch pfets
in lvt (L 0.35 um) -0.7 ns; both with the latch nfets doubled, 6.57 ns.

The integration was slow for a reason the wiring only made worse. While the tail turns on, the
pair's gates float on ca and cb (0.13 pF each), and a pair of W L = 80 um2 has about 0.45 pF of
gate-source capacitance once its channel forms: the gates follow cs by about 0.78 of its rise,
and the pair's overdrive grows by a fifth of what the tail gives it.

**Fix.** The pair at W = 40 um, L = 1 um (W L 40 um2, twice the W/L): 2.71 ns on the schematic,
and cmp_offset at tt 1.99 mV sigma on the schematic (30 samples) against 1.67 mV before and the
row's 2.5 mV; on the drawn bank its offset failed (below), and the pair became 60 / 1 um. Each
step on the extracted bank (flash_delay, ss_cold):

| step | flash_delay ss_cold |
|---|---|
| first drawing, pair 40 / 2 um | 7.78 ns |
| pair 40 / 1 um, the first redrawing of its gates | 4.62 ns |
| tail 6 to 8 um (as much as the latch row holds) | 4.36 ns |
| the shielded gate lines below (channel 1.77 um, lines on met2) | 4.90 ns |
| rst driven by a 1.26 um inverter in place of the minimum one | 4.66 ns |
| joins and stacks at the row ends (attempt 6 below) | 4.54 ns |
| pair 60 / 1 um, AABBBBAAAABB rows (the offset below) | 4.49 ns |
| latch pfets in lvt 20 / 0.35 um, tail 16 um, latch nfets at L = 0.3 um, the cs detector | 3.78 ns |
| latch pfets at 30 / 0.35 um (the offset over the common-mode range) | 4.26 ns |

Tripling the rst driver on the extracted netlist alone gave -0.2 ns and doubling the latch nfets
-0.05 ns (not taken).

## Coupling between the isolated inputs

**Seen.** conv08 at tt on the extracted bank read 0.74375 V as 60 (ideal 59), and 0.16875 V and
0.28125 V one low (signoff sim conv08, tt, one run). Hold was 0.7431 V at the sampling edge and
0.7534 V when the flash fired: it rose by 1.6 to 3.6 mV during each coarse decision. hold_droop
read 9.99, 8.65 and 9.78 mV (tt, ss_cold, ff_hot) against 1.95 mV.

**Cause.** The extraction gives 4.6 to 5.2 fF between each comparator's ip and in, mostly the two
met1 gate lines of the common-centroid pair, which ran side by side 0.26 um apart across the
array. While the flash is in reset its ip sits on hold, and its in follows each trial window
(fwin in the low halves of phases 0 to 2). Seven such couplings move hold by about 1.4 % of the
window's travel, 9.6 mV for a move from window 0 to window 7.

**Fix.** Five redrawings of the pair's gate connections, each read from the extraction (the
coupling between one comparator's ip and in, `signoff run signoff/guimon_flash.toml --only
drawn`) and, from the third on, with the hold bench on the extracted bank (`signoff sim
signoff/guimon.toml hold --corner C`). Magic's extraction couples a poly end to a metal line
beside it up to its 8 um halo unless a layer between them shields it, so distance alone helps
little; shields do.

| attempt | ip to in | hold_droop tt / ss_cold / ff_hot |
|---|---|---|
| first drawing: both met1 gate lines in the channel, 0.26 um apart | 5.17 fF | 9.99 / 8.65 / 9.78 mV |
| 1: A's bars in the channel, B's outside each row, on met1; a vss strip on met4 between the capacitors | 1.35 fF | 3.33 mV (tt) |
| 2: a cs poly shield along the channel, the in lines 0.5 um clear of the poly ends | 0.95 fF | not run |
| 3: the gate lines on met2 over a met1 shield on vdd, open only at their own contacts | 0.51 fF | 1.25 mV (tt) |
| 4: both lines back in the channel, over the met1 shield with a vdd line on met2 between them | 0.70 fF | 1.71 / 1.16 / 2.24 mV |
| 5: each row's bars split between the channel and its outer edge, each contacted straight up to its own line | 0.61 fF | 1.46 / 1.03 / 2.09 mV |
| 6: 5 with each net's two lines joined past its own end of the rows and stacked to met4 there | 0.49 fF | 1.18 / 0.87 / 1.90 mV |
| 7: 6 with the pair at 60 / 1 um (the offset below), AABBAABBAABB rows | 0.63 fF | 1.44 mV (tt), 2.00 mV (ff_hot) |
| 8: 7 in AABBBBAAAABB rows | 0.55 fF | 1.90 mV (ff_hot); 1.35 mV with the sampler's nfet at L = 0.25 um |

Attempt 3 met the row but broke the pair's balance: in had both outer lines and the join, and
carried 23.4 fF of wiring against ip's 20.9 fF and 0.4 fF more to cs. The kick that the tail's
turn-on puts on both isolated inputs then differs by more than the overdrive: in flash_delay at
ss_cold comparator 7 no longer fell with hold 1 mV under its tap. Attempts 4 to 6 are drawn so
that turning the pair over about the channel's middle swaps A and B, ip and in: in attempt 6 ip
carries 24.0 fF and in 23.9 fF, each 3.1 fF to cs, and flash_delay decides both ways.

At ff_hot the schematic alone gives 1.77 mV (the same bench with `--schematic`), the sampler's
hot leakage and the coarse comparator's kicks; the drawn bank adds 0.13 mV to it.

## Offset of the pair at 40 / 1 um, drawn

**Seen.** With the pair at 40 / 1 um and the gate lines of attempt 6, cmp_offset on the extracted
bank measured 2.91 mV sigma at tt (30 samples, the whole `signoff run signoff/guimon.toml` in a
fresh clone) against the 2.5 mV row; the schematic of the same circuit gives 1.99 mV, and 1.97 mV
with the pair split into its sixteen fingers as drawn.

**Cause.** Sixteen samples of the extracted run, rerun in ngspice with one group of comparator 4's
devices on a copy of the kit's model whose mismatch switch is off: without the latch pfets'
mismatch the sigma fell to 1.1 mV, without the pair's to 1.8 mV, without the dp and dn reset
switches' it stayed at 2.8 mV, and 8 um of tail against 6 um changed nothing (2.24 mV against
about 2.3 mV). The latch pfets' share of the input offset is about 0.3 on the extracted bank:
with L = 1 um the pair integrates quickly, its pre-gain is low, and the latch's own mismatch
shows through.

**Fix.** The pair at 60 / 1 um (twelve fingers a device): more gm at the same tail current, and
less mismatch of its own. cmp_offset 2.05 mV sigma (tt, 30 samples, extracted, the same seeds;
2.13 mV in the .ci/run of the committed circuit, with the sampler change below), flash_delay
4.49 ns at ss_cold. The longer rows coupled ip to in by 0.63 fF in AABBAABBAABB order
(hold_droop 2.00 mV at ff_hot) and 0.55 fF in AABBBBAAAABB order, which has two A|B boundaries
fewer a row and the same common centroid (1.90 mV at ff_hot). Latch pfets of 24 um were tried
on the extracted netlist alone (18 um: 2.04 against about 2.3 mV) but do not fit the latch row
as drawn.

## Hot leakage of the sampler

**Seen.** hold_droop at ff_hot on the extracted bank, 1.90 mV against 1.95 mV, and 1.77 mV on the
schematic: the frame that holds 0.38125 V with the source stepped to 0 V falls by 0.87, 1.46
and 1.90 mV before its three coarse decisions and the flash.

**Cause.** The sampler's lvt nfet at L = 0.15 um leaks at 125 C with its source at 0 V.

**Fix.** The nfet and its dummy at L = 0.25 um: 1.35 mV at ff_hot (hold, ff_hot, extracted bank).
In the .ci/run of the committed circuit hold_droop is 1.23 / 0.99 / 1.35 mV and the tracking
residual (settle_mv) 0.50 / 1.35 / 0.24 mV at tt / ss_cold / ff_hot, against 1.95 mV each.
