# The flash's capacitors rejoined the ladder before the coarse comparator had isolated vlo

**Seen.** skew at ss_cold (schematic, signoff sim, one run), with the logic's fwin 1 ns ahead of
every other output and the flash's tap-side switches driven by fwin alone: 0.38125 V, converted
right after a frame at 0.00625 V, read 32 (ideal 30). Every other level of the bench read its
ideal code.

**Cause.** fwin rose in the same logic step as cclk fell, and nothing in the circuit held the
order. The flash's seven tap-side capacitors still held the previous frame's window 0/1; when
they rejoined window 4/5 they pulled vlo down for a few ns, and a coarse comparator that had not
yet isolated its inputs took the low vlo as its reference. In d_cosim both outputs move at the
same instant, so the conversion benches could not see it.

**Fix.** The order is made by the circuit. guimon_cmp has an output, isolated, that rises once
its inn-side switch gates have crossed mid-supply toward off; guimon_flash closes its tap-side
switches only when ton (fwin) is high and the coarse comparator's isolated output is high. So
that this holds through phases 3 and 4, where the flash settles on the final window, the logic
keeps cclk low from phase 2's falling edge to phase 5's rising edge: the coarse comparator stays
isolated with its last decision latched, and no coarse decision is pending then. The same skew
run then read every level at its ideal code (skew_order, 0 LSB at ss_cold). The flash isolates
hold at phase 4's falling edge, half a clock cycle before the sampler closes at phase 5.
