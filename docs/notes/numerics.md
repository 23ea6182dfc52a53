# Comparator decisions out of order under ngspice's default time-step control

**Seen.** Sweeping the held input of one guimon_cmp by -2..+2 mV around its tap (tt, 0.4 V
common mode, `tran 1n 75n`), the decisions came out in no monotonic order: 1 at -1 mV, 0 at
+1 mV. A 30-sample offset run then gave a sigma of 6.8 mV that meant nothing.

**Cause.** With ngspice's defaults (reltol 1e-3, trtol 7) the regeneration of the latch, a
growth with a time constant of about 50 ps, was integrated in steps of up to a nanosecond:
two consecutive time points were identical across a decision and the latch then flipped.
The same sweep with a 20 ps maximum step, or with `reltol=1e-4 trtol=1`, is monotonic, and the
two agree on the trip point to 0.25 mV.

**Fix then.** `[spice] options = "reltol=1e-4 trtol=1"` in signoff/guimon.toml, for every bench.

# Conversion runs too long for the sign-off's 30 minutes a run

**Seen.** With `reltol=1e-4 trtol=1` a conversion run (conv08, tt) took 19 minutes alone on one
thread, and 26 to 28.5 minutes with the other conversions of a `.ci/run` beside it; the agree
bench took 29 min 14 s of the 30. A `.ci/run` alone on 8 cores took 106 minutes and
536 CPU-minutes.

**Where the time goes.** `perf` on conv08 at tt: about 88 % of the time in ngspice itself,
device evaluation and the sparse solver; the logic (d_cosim) and the writing of vectors are
small. The deck is 37,480 time points, 121,316 Newton iterations and 7,572 rejected steps at
`reltol=1e-4`.

**Levers, each on conv08 at tt, one ngspice thread, user CPU time on a machine loaded with five
to eight other runs (so the seconds compare with each other, not with a run alone).**

| lever | time | what it cost |
|---|---|---|
| as it was, `reltol=1e-4 trtol=1` | 1294 to 1450 s | (37,480 points, 121,316 iterations) |
| `trtol=7` instead of 1 | the same | nothing, and nothing gained: the step here is set by reltol |
| `reltol=1e-3` | 793 s | same fifteen codes; power 118.90 against 118.85 uW, settle_mv 0.50 both, kick_mv 19.84 against 20.09 mV (21,296 points, 70,799 iterations) |
| `reltol=1e-3` and `klu` (solver) | about 27 % less again | the same iterations within 0.2 % and the same codes and settle_mv; on a 1.7 us deck 190 s against 261 s with the default sparse solver |
| `bypass=1` | 351 s | settle_mv 0.786 against 0.50 mV: a figure moved, rejected |
| `method=gear` | 1704 s | slower, rejected |
| `tmax` 5 ns | 1140 s | more rejected steps, rejected |
| `reltol=5e-4` and `klu` | 82,262 iterations | 16 % more work than 1e-3 for no change in a figure |
| saved vectors | not changed | the conversion decks already save only the fourteen vectors that their measures and records read (`save` in benches/conv_frame.inc) |
| extracted capacitances under 0.1 fF dropped (1,162 of 2,073) | about 6 % | not adopted: small gain, and a changed extraction |
| parallel fingers of the extracted flash merged (727 to 447 devices) | about half, on the 1.7 us deck | not adopted: the kit draws mismatch per device from its own w, l and mult, so merged fingers change the mismatch samples; Magic's own merge writes M=12, which shares one draw among twelve fingers and is wrong for matching |
| the logic's time step in d_cosim | not tried | perf puts about 88 % of the time in ngspice's own code, so the logic's share is at most the rest |
| the deck's length | not changed | fifteen frames of 500 ns after a settling frame, each level once after the step that tests it; fewer frames would drop levels or steps that rows judge |

The times in this table are sound for comparing levers with each other; its figures may come
from decks run by hand without the sign-off's .spiceinit (the trap below), so the fix rests on
the codes and figures of the next paragraph, which signoff ran.

**Codes, old settings against new.** conv08 run through `signoff sim` with `reltol=1e-4 trtol=1`
and with `reltol=1e-3 trtol=1 klu`, the same build, reads the same fifteen codes in each pair:
tt 0,63,0,5,59,13,56,22,55,30,46,63,31,0,31; ss_cold the same; ff_hot 0,63,0,4,59,12 and the
rest the same; mismatch samples 1, 2 and 3 at tt 0,63,0,5,59,13,55,22,55,30,46,63,31,0,31,
then tt's codes, then 0,63,0,4,59,12,55,21,55,29,46,63,31,0,31. conv05 reads the same codes at
all three corners with KLU and with the sparse solver at 1e-3 (tt 0,63,0,4,59,12,55,21,55,29,46,
63,31,0,31). Figures of the same runs: settle_mv 0.50 / 1.3447 / 0.2369 mV against
0.50 / 1.3451 / 0.2368 mV; analog power at tt 118.90 against 118.85 uW, at ff_hot 249.0 against
248.9 uW. The old settings took 652 to 669 CPU-seconds a run with six runs side by side, the new
307 s with four. One recorded figure moved: kick_mv, the largest change of a comparator's
isolated input difference between 0.5 ns before and 1 ns after its clock edge among the
decisions within 1 LSB, read 19.84 / 1.69 / 17.75 mV (tt / ss_cold / ff_hot) against
20.09 / 3.50 / 18.47 mV. It is read by linear interpolation between time points in the middle of
the pair's turn-on, where the steps at 1e-3 are longer, and at ss_cold it is the largest of a few
decisions of about 2 to 3 mV; no row judges it, and a bench made for the kick would have to fix
its own time step.

**A trap met on the way.** The same decks run by hand with `ngspice -b run.sp` read other codes
in the mismatch samples (sample 2 gave 4 and 12 where the sign-off reads 5 and 13) and other
offsets in cmp_offset (sample 4 -3.56 mV against 0.48 mV): signoff starts ngspice with
`SPICE_USERINIT_DIR` on its own .spiceinit, which sets `ngbehavior=hsa`, and without it the
kit's models evaluate otherwise. A deck rerun by hand is compared only when it is started with
that variable on the run's `spice` folder (build/signoff/NAME/spice).

**Check against the decisions the tight tolerance was set for.** cmp_offset's deck for its
mismatch sample 1 (tt, 0.4 V common mode, run with the sign-off's .spiceinit), the input stepped
from 0 to 4.5 mV in 0.25 mV steps, hold - f4 from -2.6 to +1.9 mV at the decision: the decisions
are monotonic at `reltol=1e-4` (sparse solver, as it was), 1e-4 with klu, 5e-4 with klu and 1e-3
with klu, and all four turn between the same two steps (0.75 and 1.0 mV of input). The hold - f4
that they read at the last step that decides low moves with the tolerance, -1.81 mV at 1e-4,
-1.84 mV at 1e-4 with klu, -1.86 mV at 5e-4 and -1.88 mV at 1e-3, by 0.07 mV in all, against the
2 mV within which decisions must keep their order. trtol stays at 1 (ngspice's default is 7); it
costs nothing here.

**Fix.** `[spice] options = "reltol=1e-3 trtol=1 klu"` in signoff/guimon.toml, for the
conversion decks (conv08, conv05, skew, the agree bench's conversion) and the model's other
decks; the short decks whose figures are fractions of a mV keep the old settings in their own
netlists (below). The flash bank's own configuration, signoff/guimon_flash.toml, keeps
`reltol=1e-4`: its benches are short.
benches/model/cmp_noise.sp sets `.option sparse`, because `.noise` under KLU gives wrong figures.

# The other long benches

**cmp_offset.** Each of its 30 samples bisected the offset in twelve trials of a 420 ns
transient, each trial after a `reset`, about 4 minutes a sample. Three changes, each checked on
the same seeds at tt (`signoff sim signoff/guimon.toml cmp_offset --corner tt`):

| change | CPU time of the 30 samples | sigma | what it cost |
|---|---|---|---|
| as it was: twelve trials of 420 ns, sampler opening at 100 ns, after `reset` | 3,782 s (at `reltol=1e-3 klu`) | 2.166 mV | |
| nine trials (bracket 0.08 mV, not 0.01 mV), sampler opening at 20 ns, 90 ns a trial | 2,588 s | 2.164 mV | the bracket, against a standard error of about 0.28 mV on a sigma from 30 samples |
| the input source altered between trials (`alter vin dc`) instead of a parameter and `reset`, which read the kit's models again every trial | 1,011 s | 2.160 mV | nothing: samples 1 to 4 read -1.812, 2.864, -2.712 and 0.480 mV, and the same deck with `reset` -1.812, 2.864, -2.791 and 0.480 mV, within the bracket |

Everything starts settled at the operating point, so 20 ns before the sampler opens is enough;
the droop of hold over the half clock cycle to the decision is in the hold - f4 read, as before.

**The short decks keep the old settings.** A `.ci/run` with every deck at `reltol=1e-3` and KLU
signed off, but the figures of the short decks moved: hold_droop 1.17 / 1.01 / 1.39 mV against
1.23 / 0.99 / 1.35 mV (tt / ss_cold / ff_hot), cmp_decision 4.34 against 4.37 ns, cmp_offset
2.160 against 2.13 mV, rejoin_vlo 0.121 against 0.119 mV, model05's no-missing-code yield 0.924
against 0.926. These figures are fractions of a mV, or a decision from 1 mV of overdrive, where
the tolerance of each Newton solution (reltol times the largest node voltage, about 0.2 mV at
1e-4 and 2 mV at 1e-3) is part of the figure. So hold.sp, cmp_delay.sp, rejoin.sp,
cmp_offset.sp and the model's cmp_share.sp and hold.sp carry `.option reltol=1e-4 sparse` in
their netlists: the settings of the whole configuration before, after the configuration's own
line. Each of the six then reads as before (`signoff sim signoff/guimon.toml BENCH`, one corner
each): hold_droop 1.2255 mV at tt, cmp_decision 4.368 ns at ss_cold, rejoin_vlo 0.1188 mV at
ss_cold, cmp_offset 2.126 mV (the new bisection: 2.13 mV before), model08 at ss_cold offset
sigma 1.9651 mV, INL 95th percentile 0.797 LSB, DNL 0.656 LSB, SNDR 5th percentile 35.967 dB,
yields 1 and 1, model05 yields 0.390, 0.752 and 0.926, INL 1.407 LSB, SNDR 32.824 dB, each the
figure of the `.ci/run` with the old settings.

Two steps on the way did not: `option reltol=1e-4` in the control block, after the netlist was
read at 1e-3, gave cmp_decision 4.344 ns and model08 INL 0.8125 LSB (the same line in the
netlist gives 4.368 ns and 0.797 LSB); and reltol=1e-4 with KLU gave cmp_decision 4.34 ns,
cmp_offset 2.127 mV and model05 yield 0.924, so these decks keep the sparse solver too.
At 1e-4 and sparse, cmp_offset's 30 samples took 2,647 CPU-seconds beside five other benches
(1,011 s at 1e-3 with KLU, about 7,000 s as it was).

# The offset bench at three common modes

**Seen.** cmp_offset's 30 samples took 2,111 CPU-seconds in the `.ci/run` of the run-time change,
the largest item of the run. Two more rows on the same bench, at 0.03 V and 0.75 V common mode,
would have added about 70 CPU-minutes to a run of about 150, against CI's 180.

**Changes.** Each trial is a 46 ns transient instead of 90 ns: the sampler opens at 5 ns, fclk
falls at 36.25 ns, hold and f4 are read at 35 ns and q4 at 45 ns, 8.75 ns after the edge, which
covers the 5 ns decision at ss_cold. Seven trials from +-20 mV bracket the trip point to 0.31 mV
instead of nine to 0.08 mV. The deck solves with KLU at `reltol=1e-4` instead of the sparse
solver at the same tolerance. The common mode and the window are deck parameters (`cm`, `win`),
so the three rows share one deck.

**Cost and accuracy.** The same ten seeds at tt, 0.4 V common mode, on the extracted bank, old
deck (revision before the change) against new (`signoff sim signoff/guimon.toml cmp_offset
--corner tt --samples 10 -j 2`):

| sample | old (mV) | new (mV) | new - old (mV) |
|---|---|---|---|
| 1 | -1.735 | -1.804 | -0.068 |
| 2 | 2.864 | 2.952 | +0.088 |
| 3 | -2.649 | -2.547 | +0.102 |
| 4 | 0.468 | 0.648 | +0.181 |
| 5 | 2.335 | 2.232 | -0.103 |
| 6 | -0.992 | -1.031 | -0.039 |
| 7 | 0.434 | 0.379 | -0.055 |
| 8 | 1.128 | 1.248 | +0.120 |
| 9 | -3.270 | -3.317 | -0.047 |
| 10 | 2.066 | 2.042 | -0.024 |
| sigma | 2.141 | 2.153 | |

Every difference lies within the half-brackets added (0.155 mV for the new deck, 0.04 mV for the
old), and the sigma moves by 0.012 mV, against a standard error of about 0.5 mV on a sigma from
ten samples and 0.28 mV from thirty. The samples took 28 CPU-seconds each against 58 when run
alone, signoff's own set-up of a run included; on a machine loaded with eight other simulations
they took 39 to 58 s of wall time against 60 to 79 s. In the same run the rows at 0.03 V and
0.75 V read 4.34 and 1.61 mV sigma of ten with the comparator of that revision.

# The run with the common-mode rows

**Seen.** The `.ci/run` of the revision that added the offset rows at 0.03 V and 0.75 V,
node_kick, the pedestal figures and the model at tt and ff_hot took 1,962 s and
196.2 CPU-minutes alone on the 8 cores of this machine, against 30 minutes and 180 CPU-minutes.
The three offset rows' 90 samples took 2,961 s of run time, node_kick 948 s, hold 888 s and the
model benches 1,217 s (README, Time of the benches). A `.ci/run` of the same circuits and benches
an hour earlier, on the same machine and with nothing else running, took 2,568 s and
264.9 CPU-minutes and read every figure the same: the machine's own speed moved by about a third
between the two.

**Where it comes from.** The revision before these rows recorded 143.8 CPU-minutes. The rows add
the offset at two more common modes (2,041 s), node_kick at three corners (948 s), model08 at two
more corners (558 s) and hold's two more frames. The design costs too: the larger latch and tail
and the cs detector add 29 devices to the extracted bank, and the sampler's dummies are larger.
conv08 at tt took 418 CPU-seconds against 369 for the revision before, two runs side by side;
cmp_delay at ss_cold 127 against 107 CPU-seconds, four runs side by side.

**Levers not yet taken.** Six bisection trials from +-10 mV instead of seven from +-20 mV (the
same 0.31 mV bracket; the widest offset of the 90 samples is 4.49 mV), about 13 % of the offset
rows; a longer maximum step in hold and node_kick, whose figures are read at fixed times and
would have to be compared run for run; the agree bench's own conversion, which repeats conv08's
at tt. Each must be checked on the same seeds before it is taken. The budget stands in
signoff/pending (ci_budget) until then.
