# Logic and flow: failures met on the way

- **Transient step of the logic's transistor check.** ngspice takes the maximum step equal to
  tstep when no tmax is given: `tran 0.1n ...` ran about six times slower (130 against 21
  CPU-s a simulated us). tests/logic/ctrl_tran.sp now gives `tran 0.1n 1.5u 0 5n`.
- **Port buffers in the flow.** The stock flow's port buffer, held to its footprint, could not
  drive the estimated 0.1 pF of fclk: slew and capacitance violations. Fixed with
  `BUFFER_PORTS_ARGS = -buffer_cell` of a buf_4 (flow/config.mk).
- **No gating checks on the comparator clocks.** OpenSTA inferred none for cclk and fclk, whose
  gates reach only output ports. The SDC finds each gate from its enable net and adds data checks
  (hold at the launching edge, setup at the next opposite edge); the flow then added a delay
  cell on the coarse enable, which passes.
- **Bench levels on code edges.** The logic bench's first input levels sat exactly on code
  edges, where the behavioural model may read either code; they were moved into the codes.
