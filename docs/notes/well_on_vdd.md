# Input pair's n-well on vdd, not on the common source

**Seen.** With the pair's n-well tied to its common source and the source clamped to vss in
reset, the gate charge of a W L = 50 um2 pfet_01v8_lvt changed by about 150 fC as the source rose
from 0 to 1.1 V at the start of an evaluation (tt, gate at 0.4 V). On 0.25 pF of isolated input
capacitance that is a 0.6 V common-mode kick, which at 0.8 V common mode drives the pair out of
headroom.

**Cause.** The well follows the source, so the gate-to-well capacitance passes from accumulation
through depletion into inversion at every decision.

**Fix.** Well on vdd: the same step moves about 10 fC (simulated). At 0.8 V common mode the source
sits near vdd, so the well on vdd costs little body effect where headroom is shortest;
cmp_delay at ss_cold (1.7 V, -40 C, 0.8 V common mode) decides in 4.5 ns.
