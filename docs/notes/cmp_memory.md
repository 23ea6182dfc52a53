# Comparator favoured its previous decision

**Seen.** cmp_delay at ss_cold: at +0.75 mV effective overdrive the flash comparator kept its
previous (low) output; op led on by 16 mV early in the evaluation and on then won.

**Cause.** The SR latch was a pair of NOR gates driven straight from op and on. The NOR whose
output swings as op rises loads op with its Miller capacitance; the other does not. Which side
is loaded depends on the latch's state, so the comparator carried about 1 mV of hysteresis.

**Fix.** Matched inverters on op and on, then a NAND latch. The latch's state no longer reaches
op and on (the output inverter's share of offset simulated at zero).
