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

## Parameters

`python3 -m guimon.model_bench --range 0.8|0.5` runs every block simulation at the corner that
signoff gives it, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and writes parameters.json beside
its figures. Nothing is read from another bench's run.

| parameter | simulation (benches/model/) |
|---|---|
| resistor values and geometry | kit.sp, each unit at its length and twice it |
| taps, switch resistances, reference current | taps.sp, operating point of each of the eight windows |
| comparator offset sigma | cmp_share.sp: each device's delvto stepped by 20 mV, the trip point found by bisection, the shift over the step as its share; sigma is the root sum of squares of share times the kit's Vth sigma of that device |
| comparator noise | cmp_noise.sp: `.noise` with the pair's drains held at 0.25 V, integrated from 1 MHz to 1 / (2 t_int), t_int being the simulated time from the reset's release to the outputs leaving vdd / 10 |
| hold errors and tracking residual | hold.sp: guimon_adc with the frame's edges from sources, five frames, hold read 0.5 ns before each decision |
| hold and isolation capacitances | kit.sp |

## Validation

On the twelve levels of the 0.8 V range at tt the model codes every one as the transistors do
(the agree bench, signoff sim agree, tt), 0.403 V included, which both read one code low. With
full-size sampler dummies (docs/notes/pedestal.md) one level differed: 0.697 V, 3 mV under the
coarse edge at 0.7 V, read as 55 by the model and 56 by the transistors, where the third coarse
decision is decided by about half a millivolt.

The offset sigma from the shares is 1.87 mV at tt (schematic comparator), against 2.13 mV from
30 Monte Carlo samples of the extracted bank (cmp_offset). Thirty samples estimate a sigma within
about 13 % (one sigma), so the two agree within that sampling error. With every offset scaled by
2.13 / 1.87 the 0.8 V range's yields are 0.998 (linearity), 1.0 (SNDR) and 1.0 (no missing
code), and at 1.5 times the offset 0.96, 0.992 and 0.99, with the parameters of signoff sim
model08 at ss_cold. The 0.5 V range's stretch yield (no missing code) falls from 0.926 to 0.902
with the same scaling.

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
