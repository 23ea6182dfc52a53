# Sampling pedestal: half an LSB across the range with half-size dummies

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

**Fix.** Dummies the size of the main devices (12 um, nf = 2, same L), which take up the whole
charge. The same bench, on copies of the run folder with only the dummies changed, read:

| dummies (n and p) | 0.00625 V | 0.20625 V | 0.40625 V | 0.60625 V | 0.79375 V | spread |
|---|---|---|---|---|---|---|
| 6 um (first cut) | -6.11 | -4.69 | -3.36 | -1.96 | -0.18 | 5.9 mV |
| 9 um | -1.89 | -1.04 | -0.28 | 0.48 | 1.33 | 3.2 mV |
| 12 um | 2.32 | 2.61 | 2.79 | 2.91 | 2.86 | 0.6 mV |

(mV, hold before the first coarse decision against hold before the sampling edge, tt). What is
left at 12 um is a common offset of about 0.2 LSB in the 0.8 V range, which shifts every code
edge alike.
