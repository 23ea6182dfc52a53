# Sampling pedestal: half an LSB across the range, kept for hold_droop

**Seen.** The model's hold bench (benches/model/hold.sp, guimon_adc with its logic replaced by the
frame's edges, tt, schematic sampler and extracted flash bank) read hold just before the first
coarse decision 6.1 mV under its tracked value at 0.00625 V, 3.4 mV under at 0.40625 V and
0.2 mV under at 0.79375 V. The architecture budgets 1 mV for the signal-dependent part. The
conversion benches did not show it, because their levels sit half an LSB into a code or 3 mV
from a coarse edge and hold_droop is measured from 1 ns after the sampler opens.

**Cause.** The half-size dummies assume that the switch's channel charge splits evenly between
its two ends. With 10 kOhm behind vin and hold near 1.2 pF, nearly all of it goes to hold at a
0.3 ns edge, so the dummies take up half of what they should. The nfet's charge falls as vin
rises and the pfet's grows, which turns the error into a slope across the range.

**First fix.** Dummies the size of the main devices (12 um, nf = 2, same L), which take up the
whole charge. The same bench, on copies of the run folder with only the dummies changed, read:

| dummies (n and p) | 0.00625 V | 0.20625 V | 0.40625 V | 0.60625 V | 0.79375 V | spread |
|---|---|---|---|---|---|---|
| 6 um (first cut) | -6.11 | -4.69 | -3.36 | -1.96 | -0.18 | 5.9 mV |
| 9 um | -1.89 | -1.04 | -0.28 | 0.48 | 1.33 | 3.2 mV |
| 12 um | 2.32 | 2.61 | 2.79 | 2.91 | 2.86 | 0.6 mV |

(mV, hold before the first coarse decision against hold before the sampling edge, tt.)

**Why it was not kept.** In the .ci/run with 12 um dummies hold_droop read 7.70 mV at ss_cold
against 1.95 mV, in the frame that samples 0.79375 V. The charge that the switch and its dummies
leave at the sampling edge lands first on the 0.2 pF of xch and reaches the comparators'
isolation capacitors (1.06 pF) through their input switches, which at ss_cold and 0.8 V take
about 3 ns. With 12 um dummies hold stood 13 mV above its settled value just after the edge and
7.7 mV above it 1 ns later, where the row takes its reference. With 6 um dummies the charge near
0.8 V is nearly nulled, and near 0 V, where it is large, the nfet input switches spread it within
the first nanosecond. signoff sim hold at ss_cold, on copies with only the dummies changed:

| dummies (n and p) | hold_droop at ss_cold |
|---|---|
| 6 um | 0.99 mV |
| 8 um | 2.74 mV |
| 12 um | 7.70 mV (.ci/run) |
| nfet 6 / 0.5 um, pfet 6 / 0.35 um | 5.19 mV |
| nfet 6 / 0.5 um, pfet 6 / 0.7 um | 5.23 mV |

The last two rows are dummies of half width and twice the length, which take up the whole
channel charge with only half the overlap of a full-size dummy. On the model's hold bench at tt
they flatten the pedestal to +1.04 .. +2.30 mV and +1.00 .. +2.59 mV over the five levels, but
near 0.8 V they leave about +2.3 mV, which fails hold_droop for the reason above.

**Kept.** Half-size dummies (6 um). The pedestal of -6.1 to -0.2 mV over the 0.8 V range stays
as a gain error of about half an LSB, over the architecture's 1 mV budget for its
signal-dependent part, and stands in signoff/pending. The model takes it from its hold bench at
each corner, so the model rows include it, and the conversion rows meet their limits with it,
although it takes 0.06875 V, half an LSB into code 5, to code 4 at ff_hot and in the 0.5 V range
(.ci/run). A pedestal that is flat and near zero at the top of the range needs the net charge
near 0.8 V nulled, for example by sizing the pfet dummy on its own against the nfet's half-width
dummy, or a faster path from xch to the isolation capacitors at ss_cold; neither has been run.
