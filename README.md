# Guimon: a 6-bit, 2 MS/s coarse-fine monitor ADC on SKY130

Guimon turns an internal analog node into a code. One copy sits beside each analog peripheral of
an automotive SoC (sky130A, 1.7 to 1.9 V, -40 to 125 C). A pin selects the input range,
0 to 0.8 V or 0 to 0.5 V; the bench supplies a 0.8 V reference and a 16 MHz clock, and one
conversion takes eight clock cycles. A 3-bit SAR on a res_high_po string finds the coarse segment;
the string then lends that segment's two ends to a fine ladder, and seven PMOS-input StrongARM
comparators read three more bits. Nothing is trimmed: every code edge is a resistor ratio and one
comparator's offset.

```
                 10k     guimon_sampler                  (each comparator: both inputs
 vin ───────────/\/\───[TG]──┬── hold ─────┬─────────────┐  isolated onto matched 0.13 pF
                        smp  ═╧═ 0.2 pF    │ inp         │  before it fires)
                                      guimon_cmp    guimon_flash: 7 x guimon_cmp
                                       (coarse)      on guimon_ladder (8 x 8 kOhm)
                                           │ isolated ──►│ coarse_iso      ▲ ton = fwin
                                           │ inn = vlo   │ inn_j = f_j
          10 Ohm  guimon_string            │             │
 vref ───/\/\──── Rs (4.8 k) ──┬── t8     vlo ◄─────────┤ vlo (ladder bottom)
 range_hi ──────[TG 476 um]────┘  8 x 1 k vhi ◄─────────┘ vhi (ladder top)
                               t8 .. t0 ──► guimon_tapmux: vlo = tap c, vhi = tap c+1
                                                 ▲ sel_lo0..7, sel_hi1..8 (one-hot)
 clk, rst_n, range_hi ──► guimon_ctrl (rtl/guimon_ctrl.sv) ── smp, cclk, fclk, fwin, range_sw
                          ◄── cmp_c, q1..q7        ──► code[5:0], valid, range_q
```

Frame (eight 62.5 ns cycles): the sampler opens at phase 0's rising edge; the coarse comparator
decides against vlo in the low halves of phases 0, 1 and 2; the window moves to c/c+1 at phase 3;
the flash fires at phase 4's falling edge, 94 ns after the window's last move; the sampler tracks
from phase 5 for 187.5 ns; the code comes out at phase 5 with `valid` and `range_q`. The coarse
comparator stays isolated from phase 2's falling edge to phase 5, and the flash's tap-side
switches close only once it has isolated vlo (coarse_iso), so no skew of the logic's edges
reaches a coarse decision.

## Results

The flash bank (its seven comparators and the ladder) is **extracted** from its drawn layout
(capacitance, Magic), and every other block is **schematic**. The model rows are **model**
figures: guimon/model.py with parameters that its own bench simulated at the row's corner from
the same netlists. Every figure comes from the whole `signoff run` of each configuration that
`.ci/run` made in a fresh clone with an empty HOME on this revision (signoff/guimon.toml and
signoff/guimon_flash.toml each ended in SIGNOFF PASS; the stretch and design-target rows that they
do not gate stand on the pending list), one ngspice thread a run. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, high R and C), ff_hot (ff, 1.9 V, 125 C, low R and C). That `.ci/run` took 1,525 s on this 8-core machine with nothing else
running, the planted faults' reruns included, and 8,627 CPU-seconds (143.8 CPU-minutes, user and
system time of everything that it started); [Time of the benches](#time-of-the-benches) gives
each run.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| conv08_levels: 0.8 V range, twelve levels (fifteen frames), worst \|code - ideal\| | <= 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | met |
| conv08_mismatch: the same, three fixed-seed mismatch samples | <= 1 LSB | 1, 1, 1 LSB | tt | met |
| conv05_levels: 0.5 V range, the same levels scaled | <= 1 LSB | 1 LSB | tt | met |
| conv05_corners (the project's own): conv05 at every corner | <= 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | met |
| power_typ: mean power at 2 MS/s, vdd and vref, logic included | <= 300 uW | 135.5 uW | tt | met |
| hold_droop: hold before each comparator edge, source stepped to the far end | <= 1.95 mV | 1.23 / 0.99 / 1.35 mV | tt / ss_cold / ff_hot | met |
| cmp_offset: flash comparator offset, 0.4 V common mode, sigma of 30 | <= 2.5 mV | 2.13 mV | tt | met |
| cmp_offset_stretch | <= 1.5 mV | 2.13 mV | tt | missed (stretch, gates nothing; pending) |
| cmp_decision: decision time at 1 mV, 0.8 V common mode | <= 5 ns | 4.37 ns | ss_cold | met |
| flash_decision (the project's own, signoff/guimon_flash.toml): the bank alone, 1 mV | <= 5 ns | 2.20 / 4.45 / 1.63 ns | tt / ss_cold / ff_hot | met |
| model08_linearity: 500 draws, no missing code and \|INL\| <= 1 LSB (model) | >= 0.95 | 1.000 | ss_cold | met |
| model08_sndr: the same draws, SNDR >= 34 dB at 99.6 kHz (model) | >= 0.95 | 1.000 | ss_cold | met |
| model05_missing_stretch: 0.5 V range, no missing code (model) | >= 0.90 | 0.926 | ss_cold | met (stretch) |
| model_agreement, model_agreement_size: model against transistors on the twelve levels | <= 1 level, <= 1 LSB | 0 levels, 0 LSB | tt | met |
| skew_order (the project's own): fwin 1 ns ahead of every other logic output | <= 1 LSB | 0 LSB | ss_cold | met |
| rejoin_vlo (the project's own): 0.5 V range, fwin 1 ns ahead, vlo's error at the coarse decisions while the flash's capacitors rejoin a moved window | <= 0.5 mV | 0.119 mV | ss_cold | met |
| tracking_settle (the project's own): conv08 settle_mv after each step of 0.4 V or more | <= 1.95 mV | 0.50 / 1.34 / 0.24 mV | tt / ss_cold / ff_hot | met |
| taps_top (the project's own): worst fine tap of windows 0 and 7 | <= 2.0 mV | 1.54 / 1.84 / 1.63 mV | tt / ss_cold / ff_hot | met |
| logic_bench, logic_bench_reach, logic_reset (Icarus) | 0 / >= 64 / 0 | 0 / 64 / 0 | one run | met |
| flow_route, flow_setup, flow_hold (stock OpenROAD flow, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 3.38 ns / 0.093 ns | slow and fast | met |

The 1 LSB errors are of two kinds. At tt and ss_cold, and in two of the mismatch samples, the
worst level is one 3 mV from a coarse edge (0.403 or 0.703 V) read one code off, which the
coarse-fine architecture allows. At ff_hot, in the third mismatch sample and in the 0.5 V range
at every corner, it is 0.06875 V (mid-code 5), read as 4: the sampler's pedestal, -6.1 mV near
0 V at tt (docs/notes/pedestal.md), takes that level half an LSB down in the 0.8 V range and
0.8 LSB in the 0.5 V range. The pedestal's signal-dependent part, 5.9 mV over the range, is over
the architecture's 1 mV budget and stands in signoff/pending. signoff's own tables label every converter figure "schematic"
and every model figure too; the benches' netlists hold the flash bank as Magic extracted it.

Recorded, not rows (same runs): power 116.6 uW at ss_cold and 272.1 uW at ff_hot; kick_mv, the
largest change of a comparator's isolated differential input across its own turn-on among the
decisions within 1 LSB of their trip point, 19.8 / 1.7 / 17.7 mV in the 0.8 V range (20.1 / 3.5 /
18.5 mV at the old tolerance: it is interpolated between time points in the middle of the pair's
turn-on, so it follows the time step; no row judges it); from the
model benches at ss_cold, the comparator's offset sigma from the kit's matching constants and
simulated device shares (1.97 mV at 0.4 V common mode, 2.60 mV at 0.25 V), its `.noise`
estimate (0.115 mV rms), the 0.5 V range's linearity and SNDR yields (0.390 and 0.752, which no
row judges), and the logic's slack at the kit's 100 C corners (setup 3.64 ns, hold 0.110 ns).

Four planted faults are each a patch that signoff applies to a copy: top_switch_small (the top
tap switch copied from the one below) is caught by taps_top, string_unit_short (one string unit
typed 5.74 um long for 7.54 um) by model08_linearity, fine_bits_swapped (the fine code's low bits
swapped at the output register) by logic_bench, and ladder_tap_open (a routing loop that stops
one tap short) by LVS in signoff/guimon_flash.toml. A fifth, coarse_iso_tied (the flash's
tap-side switches on fwin alone), is caught by rejoin_vlo (8.0 mV): with the bank drawn,
skew_order's conversion no longer sees it (docs/notes/rejoin.md). The datasheet ([docs/datasheet.md](docs/datasheet.md)) gives both ranges
and the model's distributions; its plots are made by docs/plots.py from the same run.

The rows still open stand in [signoff/pending](signoff/pending) with their reasons, and CI prints
it.

## Two commands

    make convert    # the converter at typical on the twelve levels: codes against ideal
    make test       # what CI runs: build, pytest, signoff run on each configuration, the pending list

Each does its own set-up. `make deps`, which both run first, installs the registry packages that
the project imports (requirements.txt: gdstk, numpy, pytest, matplotlib) with the Python that
runs `make`; then each builds what it needs from source (`make rtl`: Yosys synthesis of the logic
to sky130_fd_sc_hd and its transistor netlist, and the Icarus build for d_cosim; `make layout`:
the flash bank's GDS). `.ci/run` installs make and patch from Debian where missing and calls
`make test`. `make plots RUN=folder` remakes docs/img/ from the run folder of a whole `signoff
run signoff/guimon.toml` (build/signoff/guimon by default), after the same `make deps`.

**signoff** is a tool the project needs: the project's sign-off (`signoff help`). It runs the
project's benches at every corner and sample that the locked limits give and holds each figure to
the specification. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout

The flash bank, guimon_flash, is drawn: `make layout` runs layout/guimon_flash.py (gdstk) and
writes build/gds/guimon_flash.gds, which is never committed. Seven comparators abut in one row
at a 26.0 um pitch, each 26.0 x 25.5 um. The input pair is one common-centroid array of two rows
(AABBBBAAAABB over BBAAAABBBBAA, twelve 5 x 1 um fingers a device) with a dummy finger at each
end of both rows, inside an n-well ring and a
substrate guard ring. Its gate bars face a channel between the rows (the lower row's A, the
upper row's B, a cs poly shield between them) or the rows' outer edges, and each is contacted
straight up to its own met2 line over a met1 shield on vdd; turned over about the channel's
middle the array swaps A and B, so ip and in carry the same wiring (30.0 and 29.9 fF, 0.55 fF
between them, from the extraction). The latch, reset and input switches are mirrored about the
cell's axis; the two isolation capacitors lie side by side over the logic on one vss bottom
plate, a vss strip on met4 between them. The ladder lies on its side at the left (eight units and
a dummy at each end, one orientation, a substrate ring), and met2 tracks in a channel under the
row carry each tap to its comparator. The bank measures 235.4 x 31.5 um, 7,407 um2, against the
plan's 6,000 um2. `make layout-png` draws [the bank](docs/img/guimon_flash_layout.png) and
[one comparator](docs/img/guimon_cmp_layout.png) with KLayout's Python module.

signoff/guimon_flash.toml checks the bank alone: DRC in the kit's KLayout deck and in Magic,
LVS in netgen (462 devices, 15 ports), the capacitance extraction that every converter bench
then simulates (the `layout` key in signoff/guimon.toml), and the row flash_decision (its
decision time alone, benches/flash_delay.sp). Its planted fault ladder_tap_open, a routing loop
that stops one tap short, is caught by LVS. The coarse comparator is not drawn: it simulates as
its schematic, with 5 fF of estimated wire on each input in guimon_adc. The first drawing decided
in 7.8 ns and coupled each comparator's inputs by 5.2 fF, which moved hold by up to 10 mV; the
pair at L = 1 um and the shielded gate lines mended both (docs/notes/flash_layout.md).

## Outside CI

    make crossings    # each block's shortest bench at the four crossings (docs/crossings.md)
    make conv-gates   # conv08 at tt with the logic as its kit-cell transistors

One conv-gates run of an earlier revision with the same circuits, at the old `reltol=1e-4` (tt,
the flash bank extracted, the logic as its 129 kit cells of 1621 transistors; not rerun since) converted the fifteen frames to the same codes as conv08 with the logic in
d_cosim: max_err_lsb 1 at 0.403 V, 3 mV above the coarse edge at 0.4 V, settle_mv 0.49 mV,
power 133.8 uW with the logic's transistors in the same run (135.4 uW in conv08). It took 4,485
CPU-seconds on one thread (1 h 20 min of wall time, beside another `.ci/run`).

## Time of the benches

The `.ci/run` of this revision, alone on this 8-core machine in a fresh clone with an empty HOME,
took **1,525 s** (25.4 minutes) and **8,627 CPU-seconds** (143.8 CPU-minutes, the user and system
time that tests/run_all.sh prints at its end), against 30 minutes and 180 CPU-minutes; on
2 cores the same work needs at least 72 minutes. The sign-off runs up to eight simulations at
once, one ngspice thread each; the conversions run at `reltol=1e-3` with KLU and the short
decks at `reltol=1e-4` with the sparse solver (docs/notes/numerics.md). The conversion runs
took 296 to 465 s each with seven others beside them; conv08 at tt took 311 s with its three
mismatch samples and four other runs beside it (`signoff sim signoff/guimon.toml conv08 --corner
tt`).

Wall time of each run of that `.ci/run`, from its run folder (the table is generated by
`python3 -m guimon.run_times build/signoff/guimon build/signoff/guimon_flash`: a run lasts from
the first step's command file to the last step's log; signoff/guimon_flash.toml's LVS and
extraction leave no command file and are not listed: its report gives them 3 s each):

| configuration | bench | corner | runs | longest run (s) | sum of runs (s) |
|---|---|---|---|---|---|
| guimon | agree | tt | 1 | 465 | 465 |
| guimon | cells/guimon_flash | - | 1 | 2 | 2 |
| guimon | cmp_delay | ss_cold | 1 | 101 | 101 |
| guimon | cmp_offset | tt | 30 | 92 | 2111 |
| guimon | conv05 | ff_hot | 1 | 296 | 296 |
| guimon | conv05 | ss_cold | 1 | 320 | 320 |
| guimon | conv05 | tt | 1 | 359 | 359 |
| guimon | conv08 | ff_hot | 1 | 402 | 402 |
| guimon | conv08 | ss_cold | 1 | 452 | 452 |
| guimon | conv08 | tt | 4 | 445 | 1736 |
| guimon | faults/coarse_iso_tied | - | 1 | 62 | 62 |
| guimon | faults/fine_bits_swapped | - | 1 | 1 | 1 |
| guimon | faults/string_unit_short | - | 1 | 197 | 197 |
| guimon | faults/top_switch_small | - | 1 | 1 | 1 |
| guimon | flow | tt | 1 | 109 | 109 |
| guimon | hold | ff_hot | 1 | 224 | 224 |
| guimon | hold | ss_cold | 1 | 269 | 269 |
| guimon | hold | tt | 1 | 238 | 238 |
| guimon | logic | tt | 1 | 1 | 1 |
| guimon | model05 | ss_cold | 1 | 254 | 254 |
| guimon | model08 | ss_cold | 1 | 281 | 281 |
| guimon | rejoin | ss_cold | 1 | 92 | 92 |
| guimon | skew | ss_cold | 1 | 317 | 317 |
| guimon | taps | ff_hot | 1 | 0 | 0 |
| guimon | taps | ss_cold | 1 | 0 | 0 |
| guimon | taps | tt | 1 | 0 | 0 |
| guimon_flash | cells/guimon_flash | - | 1 | 2 | 2 |
| guimon_flash | cells/sky130_fd_sc_hd__inv_1 | - | 1 | 0 | 0 |
| guimon_flash | drc | - | 1 | 4 | 4 |
| guimon_flash | faults/ladder_tap_open | - | 1 | 3 | 3 |
| guimon_flash | flash_delay | ff_hot | 1 | 48 | 48 |
| guimon_flash | flash_delay | ss_cold | 1 | 63 | 63 |
| guimon_flash | flash_delay | tt | 1 | 59 | 59 |

all: 65 runs, 8472 s of wall time summed over runs

A whole `.ci/run` took 824 s and 1,820 s on schematic revisions, 3,125 s with the flash bank
extracted, 3,656 s with the model benches added, and 106 minutes (536 CPU-minutes) when the
planted fault coarse_iso_tied still reran a conversion, before the conversions' tolerance was
set for run time.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: guimon_sampler, guimon_string, guimon_tapmux, guimon_cmp, guimon_ladder, guimon_flash, the top guimon_adc, and guimon_ctrl_cosim (the logic in d_cosim behind kit-cell drivers) |
| `rtl/` | guimon_ctrl.sv (synthesisable SystemVerilog), its Yosys script and SPICE netlister (`make rtl`) |
| `benches/` | plain ngspice decks: conv08, conv05, skew (body in conv_frame.inc, levels in levels.inc), rejoin, hold, cmp_offset, cmp_delay, taps, flash_delay; the model's block simulations (`benches/model/`, filled in by guimon.model_bench); conv_gates and the configurations for the targets outside CI (gates.toml, crossings.toml) |
| `guimon/` | product Python: the error and noise model (model.py), its bench (model_bench.py) and the agreement bench (agree.py), the kit's matching constants (kit.py), levels and ideal codes, codes, INL and DNL from records, kick, droop, the logic's power |
| `sizing/` | ngspice sweeps of the kit's devices (`sizing/tables/`, generated by sweep.py) and size.py |
| `tests/` | pytest cases of the measurement code and the model (`tests/cases/`: made-up records and parameters), the logic's Icarus benches (`tests/logic/`), the planted faults (`tests/faults/`) |
| `flow/` | the logic through the kit's stock OpenROAD flow (sky130hd), its constraints, and the slack run at the flow's two corners and the kit's 100 C corners |
| `layout/` | guimon_flash.py (the drawn flash bank, gdstk) and plot.py (its pictures, KLayout) |
| `signoff/` | guimon.limits.toml (the locked limits, unchanged), guimon.toml (blocks and benches), guimon_flash.toml (the drawn bank), pending |
| `docs/` | datasheet, its plots (plots.py), design review table, crossings, design notes (`docs/notes/`) |
