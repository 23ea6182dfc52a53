# Converter transient with the logic as kit-cell transistors: over 10 CPU-minutes

**Seen.** conv08 at tt with guimon_ctrl as its synthesised netlist of sky130_fd_sc_hd cells
(115 cells, 1391 transistors) and the analog blocks: one run was still going after 25
CPU-minutes on one thread (reltol 1e-4, trtol 1, 1 ns maximum step, 7.3 us). The logic alone
took 80 s for 1.5 us at the default tolerances.

**Cause.** The logic's transistors dominate: every clock edge forces short steps across the
whole matrix, and the tolerances that the comparators need apply to all of it.

**Fix.** The converter's transient benches run the same RTL in ngspice's d_cosim (Icarus),
behind kit-cell drivers (spice/guimon_ctrl_cosim.spice): every output reaches the analog
blocks through a sky130_fd_sc_hd__buf_2. The logic's own power is measured on its transistors
by guimon.logic_power, which replays that run's comparator outputs into the synthesised netlist
in the same corner's models, and is added to the bench's analog power for power_uw.

Measured on the first cut (schematic, tt, one thread): more than 25 CPU-minutes with the logic as
transistors (the run was stopped there); with the logic in d_cosim, see the README's CPU table.
