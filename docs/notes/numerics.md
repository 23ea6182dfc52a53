# Comparator decisions out of order under ngspice's default time-step control

**Seen.** Sweeping the held input of one guimon_cmp by -2..+2 mV around its tap (tt, 0.4 V
common mode, `tran 1n 75n`), the decisions came out in no monotonic order: 1 at -1 mV, 0 at
+1 mV. A 30-sample offset run then gave a sigma of 6.8 mV that meant nothing.

**Cause.** With ngspice's defaults (reltol 1e-3, trtol 7) the regeneration of the latch, a
growth with a time constant of about 50 ps, was integrated in steps of up to a nanosecond:
two consecutive time points were identical across a decision and the latch then flipped.
The same sweep with a 20 ps maximum step, or with `reltol=1e-4 trtol=1`, is monotonic, and the
two agree on the trip point to 0.25 mV.

**Fix.** `[spice] options = "reltol=1e-4 trtol=1"` in signoff/guimon.toml, for every bench.
