# Error and noise model

guimon/model.py converts a sample the way the converter does. The held input is

    held = vin - r_track (vin - v_previous) + e_hold,k(vin) + n_kTC

where r_track is the ratio of the tracking residual to the step, e_hold,k the hold node's error
at decision k (pedestal, kickback and droop together, interpolated over five levels) and n_kTC
the kT/C noise of the hold capacitance. Decisions 0 to 2 compare held with vlo of the SAR's trial
window plus the coarse comparator's offset. The flash compares it with each of f1..f7 plus that
comparator's own offset. Each decision adds the comparator's noise and the kT/C of its two
isolation capacitors. The fine code is the count of the flash outputs that are high, as in the
logic, so a wrong coarse decision puts the code in the neighbouring window exactly as the
transistors do.

The taps come from a nodal solve of the string, the range switch, the two tap switches and the
ladder in each window. Each resistor is drawn with sigma from the kit's sheet term
(2.06 % um / sqrt(W L)) and contact-head term together, evaluated for its own width and length.
The tap switches enter as the resistances that the operating point gives. The solve with no
draw must reproduce the operating point of every tap within 0.1 mV, or the bench fails
(taps_fit_mv, 5e-5 mV at ss_cold).

## Offset at each decision's common mode

The comparator's offset depends on its common mode. Near 0 V the input pair runs at a large
source-gate voltage with little pre-gain, and the latch pfets' share of a threshold step grows
from 0.24 at 0.4 V to 0.99 at 12.5 mV (ss_cold). The model therefore keeps, for the coarse
comparator and for each of the seven flash comparators, one draw of the threshold of every device
in guimon_cmp, each with the kit's sigma for its size. At a decision the comparator trips at

    trip(v_cm) + sum over devices of share_d(v_cm) dVth_d

where v_cm is the tap that the comparator faces (vlo of the trial window for the coarse
comparator, its own f1..f7 of the window for the flash), and trip and each share are interpolated
linearly between the simulated common modes and held beyond the ends. A comparator thus keeps the
same devices at every decision, and its offset moves with the tap as the transistors' does.

The draw at the reference common mode (half scale) takes the same random numbers as the earlier
model with a single offset sigma, and a second generator fills the directions of the device
space that leave that offset unchanged. The thresholds are still independent with their kit
sigmas, and a comparator whose shares do not depend on common mode gives exactly the yields of the
single-sigma model (tests/test_model.py).

## Parameters

`python3 -m guimon.model_bench --range 0.8|0.5` runs every block simulation at the corner that
signoff gives it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and writes parameters.json beside
its figures. Nothing is read from another bench's run.

| parameter | simulation (benches/model/) |
|---|---|
| resistor values and geometry | kit.sp, each unit at its length and twice it |
| taps, switch resistances, reference current | taps.sp, operating point of each of the eight windows |
| comparator trip point and device shares | cmp_share.sp at 1/64, 1/8, 1/4, 1/2 and 63/64 of full scale (f1 of window 0 to f7 of window 7): the trip point by bisection, then again with each device's delvto raised by 20 mV or its kit sigma if larger, the shift over the step as its share |
| comparator noise | cmp_noise.sp: `.noise` with the pair's drains held at 0.25 V, integrated from 1 MHz to 1 / (2 t_int), t_int being the simulated time from the reset's release to the outputs leaving vdd / 10 at half scale |
| hold errors and tracking residual | hold.sp: guimon_adc with the frame's edges from sources, five frames, hold read 0.5 ns before each of the three coarse decisions and the flash decision |
| hold and isolation capacitances | kit.sp |

At half scale each trial is bisected over +-40 mV in twelve steps (0.02 mV). Every other common
mode starts from its neighbour toward half scale, trip point and shifts alike, with seven steps
over +-2 mV (0.03 mV). A search whose window does not hold the trip point is repeated over the
whole +-40 mV and counted (8 of the 68 narrow searches at tt, 10 at ss_cold). Each trial is a
7 ns transient with the clock falling at 0.5 ns and q read at 6.9 ns. The bench fails if a
decision at the trip point takes more than a third of that span at any common mode (the slowest
is 0.97 ns at 0.79 V, ss_cold).

## Figures

Made with today's comparator (schematic), the schematic sampler and the extracted flash bank,
500 draws, seed 1. Each run is `signoff sim signoff/guimon.toml BENCH --corner CORNER --out
build/signoff/DIR` (one simulation at a time per run, others beside it on the machine); the CPU
time is that of the whole command, extraction of the bank included.

| bench, corner | run folder | yield_lin | yield_sndr | yield_nmc | INL p95 | SNDR p5 | sigma at 1/64, 1/2, 63/64 of full scale | CPU |
|---|---|---|---|---|---|---|---|---|
| model08, tt | build/signoff/f_m08_tt | 0.740 | 1.000 | 0.992 | 1.22 LSB | 35.5 dB | 3.83, 1.86, 1.52 mV | 347 s |
| model08, ss_cold | build/signoff/f_m08_ss | 0.614 | 0.978 | 0.946 | 1.39 LSB | 34.4 dB | 6.29, 1.97, 1.67 mV | 356 s |
| model08, ff_hot | build/signoff/f_m08_ff | 0.664 | 1.000 | 1.000 | 1.22 LSB | 35.4 dB | 3.05, 2.17, 1.92 mV | 295 s |
| model05, ss_cold | build/signoff/f_m05_ss | 0.096 | 0.444 | 0.660 | 1.98 LSB | 31.9 dB | 6.44, 2.60, 1.79 mV | 285 s |

The CPU time moves by about 20 % with the machine's load (the model08 run at tt took 286 s half
an hour earlier, with 0.5 ns hold steps and fewer simulations beside it). Side by side on the same
machine, the model08 bench at ss_cold took 277 s as it was before (one offset sigma, a copy of the
previous revision) and 296 s with the shares at five common modes (build/signoff/ab_new, the
same figures as f_m08_ss), so the change costs about 7 %, and the 281 s recorded for the .ci/run
becomes about 300 s.

docs/img/offset_cm.png draws the sigma at the five common modes of each run (`make plots
RUN=build/signoff/f_all`, a folder of links to the four runs), with the cmp_offset rows' figures
where the run folder holds them. The plot fails when a model run is missing from the folder.

With one sigma at half scale the model gave 1.0 and 1.0 for model08 at ss_cold and 0.390, 0.752
and 0.926 for model05 (the .ci/run before this change, as recorded in "The other long benches"
of the note on the simulator's time-step control).

Every failing draw of model08 is worst at the lowest codes, where the flash comparators' offset is
largest. The yields therefore follow the comparator's offset near 0 V, and the rows stay pending
until the comparator holds its offset over the whole range and the sampler's pedestal is flat
(signoff/pending).

## Checks of the bench's settings

Each change to the block simulations was checked on the same run folder at tt against the deck
as it was, on copies of the bench's decks run by hand:

| change | compared | result | CPU time, before and after |
|---|---|---|---|
| cmp_share: KLU instead of the sparse solver, trials of 7 ns (clock at 0.5 ns) instead of 14 ns (clock at 5 ns), both at reltol=1e-4 | shares at 12.5 mV and 0.4 V | sigma 3.8923 and 1.9321 mV both ways, every trip shift within one bisection step (0.02 mV) | 61 s, 41 s |
| hold: KLU instead of the sparse solver | the 20 hold errors | within 3 uV | 188 s, 198 s |
| hold: frames from 100 ns instead of 400 ns, stopped at the last flash decision (KLU) | the 20 hold errors, track_ratio | within 3 uV, track_ratio 6.482e-4 both ways | 198 s, 134 s |
| hold: steps of at most 1 ns instead of 0.5 ns (sparse) | the 20 hold errors, track_ratio | within 3 uV, track_ratio 6.480e-4 and 6.475e-4 | 147 s, 131 s |

KLU reads the same figures in both decks, but only cmp_share runs faster with it, so the hold bench
keeps the sparse solver. The CPU times of the hold rows were taken side by side, two at a time.

## Validation

On the twelve levels of the 0.8 V range at tt the model codes every one as the transistors do
(the agree bench, `signoff sim signoff/guimon.toml agree --corner tt`, build/signoff/f_agree:
levels_off 0, max_diff_lsb 0, 638 CPU-s), 0.403 V included, which both read one code low. With
full-size sampler dummies (docs/notes/pedestal.md) one level differed: 0.697 V, 3 mV under the
coarse edge at 0.7 V, read as 55 by the model and 56 by the transistors, where the third coarse
decision is decided by about half a millivolt.

The offset sigma from the shares at 0.4 V is 1.86 mV at tt (schematic comparator), against
2.13 mV from 30 Monte Carlo samples of the extracted bank (cmp_offset). Thirty samples estimate a
sigma within about 13 % (one sigma), so the two agree within that sampling error. Near 0 V the
shares give 3.83 mV at tt and 12.5 mV common mode, against about 4 to 6 mV from two mismatch
samples of the extracted bank at 0.03 V (cmp_offset with cm=0.03 and win=0, the reading that
keeps cmp_offset_low_cm pending), too few samples for a closer comparison.

## Failures met on the way

- **Decision times of the hold bench.** The first hold bench read the hold node before edges at
  t0 + (2k + 0.5) x 62.5 ns, which put the second and third coarse reads in phases 2 and 4 and
  mixed the flash's kick into the coarse errors. The coarse comparator decides in the low half of
  phases 0, 1 and 2 (t0 + (k + 0.5) x 62.5 ns) and the flash at t0 + 4.5 x 62.5 ns, which the
  bench now uses.
- **The pedestal.** The hold bench showed a signal-dependent pedestal of half an LSB, which the
  conversion benches did not see. Full-size dummies that flattened it failed hold_droop, so it
  stays, and the model carries it (docs/notes/pedestal.md).
- **The decoder.** The model first decoded with a majority of three before the count of ones,
  which its own bubble test found reading two adjacent wrong outputs 3 codes off. The logic and
  the model both use the plain count now (docs/notes/logic_signoff.md).
- **One offset sigma for every decision.** The model drew each comparator's offset from one sigma
  taken at half scale, 1.97 mV at ss_cold, while near 0 V the comparator's sigma is three times
  that. The yields at ss_cold were 1.0 (linearity) and 1.0 (SNDR). With the offset taken at each
  decision's common mode they are 0.614 and 0.978.
- **Edge times of the hold bench.** The frame's edges were written with four significant digits
  of nanoseconds, so past 1 us an edge and its end 0.3 ns later fell on the same or a rounded
  time (ngspice warned of non-increasing PWL points) and edges moved by up to 0.5 ns. Written to
  the picosecond, the hold errors at tt moved by up to 0.07 mV (0.79 V, first coarse decision).
