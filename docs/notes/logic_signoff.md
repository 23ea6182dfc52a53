# Logic sign-off: failures met on the way

The comparator clocks of guimon_ctrl are built from registers alone, the range switch is
defined after any power-up sequence, and the flash code is the count of its ones. The failures
below led there. Each names the run that showed it; the flow's constraints and corners are in
docs/notes/logic_flow.md.

## The flash clock gate raced its own enable

**Seen.** Guimon design review, section "Review of the first cut": timed at the RTL's real edges,
the routed logic had a hold slack of -0.30 ns at ff_n40C_1v95 and -0.09 ns at ss_n40C_1v60 at
the flash clock gate, while flow_hold read +0.094 ns. Both set_multicycle_path lines of the SDC
were rejected (STA-1551) with a warning only, and fwin was unconstrained. These figures were not
rerun here.

**Cause.** The RTL had `fclk = ~(~clk & en_flash)` with en_flash from a rising-edge register. At
phase 4's rising edge the enable rises one clock-to-Q after clk, and the gate's ~clk input falls
one inverter after clk, so when the clock tree reaches the register before the gate, fclk pulses
low and the flash decides at the wrong time. The SDC's data checks described an older
`fclk = ~(clk & en_flash)` and so checked the other edges. cclk and fwin had the same kind of
gate on ~clk.

**Fix.** No clk reaches a gate. Each low pulse of a comparator clock is a rising-edge register
ANDed with a falling-edge register, so at every clk edge only one input of a term moves while the
other holds the term steady:

| output | low (cclk, fclk) or high (fwin) | registers |
|---|---|---|
| cclk, fwin | low halves of phases 0 and 1 | coarse_rise[k] (rising edge, phase k) and coarse_fall[k] (falling edge of phase k to that of k+1) |
| cclk, fwin | phase 2's falling edge to phase 5's rising edge | coarse_hold (falling edge, to phase 3's falling edge) or win_final (rising edge, phases 3 and 4) |
| fclk | low half of phase 4 | flash_rise (rising edge, phase 4) and flash_fall (falling edge of phase 4 to that of 5) |

Each output moves at the same clk edge as before, so the d_cosim benches see the same frame.
With kit-cell transistors at tt (ngspice -b tests/logic/ctrl_tran.sp) every checked edge of smp,
cclk, fwin, fclk and the selects follows its clk edge by 0.39 to 0.71 ns, and fwin rises about
0.14 ns before cclk falls. That order is made by the flash bank, which closes its tap-side
switches only once the coarse comparator has isolated (docs/notes/fwin_order.md). The SDC now
times every interface pin from the edge that launches it, and flow/run_flow.sh fails on any
OpenSTA warning, a missing SPEF and any unconstrained endpoint. signoff sim flow (with the
count of ones as the decoder): route violations 0, setup 3.383 ns and hold 0.093 ns at the
flow's corners, 3.636 ns and 0.110 ns at 100 C.

## The range synchroniser's first flop was unconstrained

**Seen.** First run of flow/run_flow.sh with check_setup: "There is 1 unconstrained endpoint.
range_meta$_DFF_P_/D".

**Cause.** A false path from range_hi left the synchroniser's first flop with no constraint at
all.

**Fix.** range_hi must reach that flop within 10 ns (set_max_delay, clock latency ignored), with
no hold check, and is false to range_sw. check_setup then finds nothing.

## The range switch was unknown after a power-up with a late clock

**Seen.** The reset test with rst_n low from time 0 and released before clk first rises, run on
the RTL before this fix (tests/logic/run_logic.sh in a scratch copy): unknown_after_reset = 64,
range_sw unknown in cycles 2 to 9 after clk started and range_q through the frame after.
The earlier reset test read 29 of the 30 output bits and never read smp.

**Cause.** The range register loaded the synchronised pin while reset held and at phase 5. With
no clk edge while rst_n was low, the pin's synchroniser was still unknown at the two edges of the
release, so the register loaded an unknown and drove the switch with it until phase 5.

**Fix.** A third stage after the reset synchroniser, range_live_n, rises one edge after the
release. The switch follows the pin until then, and the register loads the synchronised pin at
every edge until then, so it holds the pin's value when it takes over. The reset test reads every
output bit (its width is counted from the module's ports by run_logic.sh and compared) in both
sequences: unknown_after_reset = 0 on the RTL and on the netlist.

## Double bubbles decoded far from the edge

**Seen.** The logic bench's 128 flash patterns on the earlier decoder (scratch copy as above):
failures = 845, with 1100111 (q1..q7) read as 3 where the thermometer's edge is at 7.

**Cause.** After the majority of three, the encoder took the thermometer to have one edge. Two
wrong outputs can leave two edges, and the encoder then mixed bits of both.

**First fix, and why it was not kept.** The count of ones after the majority of three reads
every lone bubble exactly and one wrong output next to the edge within 1 code, but ten patterns
with two wrong outputs read 3 codes off: two adjacent wrong outputs with one correct output
between them and the edge, such as 0110000 for a level of 0. Each of them is also a lone bubble
of the thermometer 3 codes away (1110000), so no decoder that reads lone bubbles exactly can
keep both within 2 codes. The bench with that decoder counted the ten apart.

**Fix.** The fine code is the plain count of ones, q1 + ... + q7. Each wrong output moves the
count by one, so k wrong outputs anywhere read within k codes of the edge: every single error
within 1 code and every double error within 2. A lone bubble away from the edge now reads one
code off instead of exactly. Near the edge, where the comparators' offsets make the bubbles that
occur, both decoders read alike. The bench's table of the 128 patterns is the count of each;
its lone-bubble frames expect one code off; the check over every thermometer with up to two wrong
outputs bounds each by its number of wrong outputs. tests/logic/run_logic.sh, RTL and --gate:
failures = 0, patterns compared 128, missed 0. The same bench on a scratch copy with the
majority put back before the count: failures = 1642.

## The transistor check expected an earlier frame

**Seen.** ngspice -b tests/logic/ctrl_tran.sp: checks_failed = 4, with the netlist of this
branch and with that of the RTL before these repairs. smp's rise, cclk's third rise and fclk's
fall and rise were expected 31 ns early or, for cclk, 125 ns early.

**Cause.** The deck still held the edges of an earlier frame, with the flash firing at phase 4's
rising edge and the coarse comparator released at phase 3.

**Fix.** Edges of the frame as built, and fwin's edges added: checks_failed = 0.

## Icarus has no unpacked array parameters

**Seen.** Compiling tb_guimon_ctrl: "sorry: unpacked array parameters are not supported yet".

**Fix.** The table of fine codes is an initialised array variable.
