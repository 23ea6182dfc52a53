# Logic flow and timing

guimon_ctrl goes through the kit's stock OpenROAD flow on sky130hd by one script,
`flow/run_flow.sh`, which is the `flow` bench of signoff/guimon.toml. The flow synthesises
rtl/guimon_ctrl.sv itself (slang front end), repairs timing at its slow and fast corners and
routes the block. The script then times the routed database with the flow's final SPEF, with
flow/constraint.sdc unchanged, at four corners of sky130_fd_sc_hd, and prints the figures.

## Constraints

No clk reaches a gate in the RTL: every output is a register, or a gate of registers, so the
block has no clock-gating check and every interface pin is timed against an edge of clk. The
clock is 62.5 ns with 0.25 ns of uncertainty, and every cell and net carries a 5 % derate, early
and late.

| pins | launched or captured at | constraint |
|---|---|---|
| cmp_c, q1..q7 | out at a falling edge (coarse in phases 0..2, flash in phase 4), captured at the next rising edge | input delay 11.25 ns max, 0 min, from the falling edge |
| rst_n | asynchronous, two-flop synchroniser | false path |
| range_hi | asynchronous, two-flop synchroniser; drives range_sw directly in reset | 10 ns max to the first flop, no hold check, false path to range_sw |
| every output | rising edge: selects, smp, smp_b, range_sw, code, valid, range_q, the rises of cclk and fclk, the falls of fwin; falling edge: the falls of cclk and fclk, the rises of fwin | output delay 25 ns max, 0 min, against both edges |

The 25 ns output delay against both edges means that each output must settle within 6.25 ns of
the edge that launched it, so a comparator fired at the next edge sees at least 25 ns of
settling. The 11.25 ns input delay is that 6.25 ns for the comparator clock plus the 5 ns
decision time of the cmp_decision row. Loads are estimates: 0.1 pF on fclk (seven comparators),
0.05 pF on smp and smp_b, 0.02 pF elsewhere, with buf_2 drivers on the inputs.

## Corners and figures

| corner | Liberty | figures |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup_slack_ns, hold_slack_ns (worst of slow and fast; flow_setup and flow_hold) |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | as above |
| slow_100c | sky130_fd_sc_hd__ss_100C_1v60 | setup_slack_100c_ns, hold_slack_100c_ns (worst of the two, recorded only) |
| fast_100c | sky130_fd_sc_hd__ff_100C_1v95 | as above |

The kit's libraries stop at 100 C, so the 100 C corners stand in for 125 C. The flow itself
repairs only at its own two corners, with a hold margin of 0.1 ns. route_violations is the
detailed router's count from the route step's metrics.

## What fails the run

The script exits non-zero, with a message, when the flow fails, when the final database, the
final SPEF or the route metrics are missing, when a driver with a load has no parasitics from
the SPEF, when OpenSTA reports any warning (`[WARNING STA-`) in a flow step or in the slack
run, or when a log line warns about an SDC file, and when check_setup finds an unconstrained
endpoint, an output without an output delay, an input without an input delay, an unclocked
register, a loop or more than one clock at a register. The drivers that the SPEF leaves
unannotated (9 in the last run) drive nothing: unused adder sums, a tie cell's unused output
and the clock tree's dummy loads.
OpenSTA drops a constraint that it cannot apply with a warning only, which is why a warning
fails the run. Note that check_setup returns 1 when it finds nothing, so the slack script also
fails on any text that it writes.

Last run (signoff sim flow, one run, with the RTL of the logic sign-off repairs and the count
of ones as the fine decoder): route violations 0, setup slack 3.383 ns and hold slack 0.093 ns
at the flow's corners, 3.636 ns and 0.110 ns at 100 C, SPEF read. The setup path that binds
runs from rst_sync_n to coarse_fall[0], a falling-edge register, at slow.

## Failures met on the way

- **Transient step of the logic's transistor check.** ngspice takes the maximum step equal to
  tstep when no tmax is given: `tran 0.1n ...` ran about six times slower (130 against 21
  CPU-s a simulated us). tests/logic/ctrl_tran.sp now gives `tran 0.1n 1.5u 0 5n`.
- **Port buffers in the flow.** The stock flow's port buffer, held to its footprint, could not
  drive the estimated 0.1 pF of fclk: slew and capacitance violations. Fixed with
  `BUFFER_PORTS_ARGS = -buffer_cell` of a buf_4 (flow/config.mk).
- **No gating checks on the comparator clocks.** OpenSTA inferred none for cclk and fclk, whose
  gates reach only output ports. The SDC then found each gate from its enable net and added data
  checks. This was later found to time the flash gate on the wrong edges, and the gates were
  removed from the RTL (docs/notes/logic_signoff.md).
- **Bench levels on code edges.** The logic bench's first input levels sat exactly on code
  edges, where the behavioural model may read either code; they were moved into the codes.
