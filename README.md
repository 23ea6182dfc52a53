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
                                           │ isolated ──►│ coarse_iso      ▲ fwin, sel_lo4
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
reaches a coarse decision. While the window is 4/5, from phase 5 to the end of phase 0, the
tap-side switches are closed as well, so every conversion starts with the flash's capacitors on
window 4/5 whatever window the frame before ended on (sel_lo4 in guimon_adc).

## Results

The flash bank (its seven comparators and the ladder) is **extracted** from its drawn layout
(capacitance, Magic), and every other block is **schematic**. The model rows are **model**
figures: guimon/model.py with parameters that its own bench simulated at the row's corner from
the same netlists. Every figure comes from the whole `signoff run` of each configuration that
`.ci/run` made in a fresh clone with an empty HOME on the revision that these records follow
(the same circuits, benches and limits), one ngspice thread a run: signoff/guimon_flash.toml
ended in SIGNOFF PASS, and signoff/guimon.toml in SIGNOFF OPEN, with pedestal_span and
hold_droop_rest its failing rows, which stand on the pending list. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, high R and C), ff_hot (ff, 1.9 V, 125 C, low R and C). That `.ci/run`
took 4,057 s on this 8-core machine with nothing else running and 23,727 CPU-seconds
(395.4 CPU-minutes), over the 30 minutes and 180 CPU-minutes set for it;
[Time of the benches](#time-of-the-benches) gives each run.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| conv08_levels: 0.8 V range, twelve levels (fifteen frames), worst \|code - ideal\| | <= 1 LSB | 0 / 0 / 0 LSB | tt / ss_cold / ff_hot | met |
| conv08_mismatch: the same, three fixed-seed mismatch samples | <= 1 LSB | 0, 0, 0 LSB | tt | met |
| conv05_levels: 0.5 V range, the same levels scaled | <= 1 LSB | 0 LSB | tt | met |
| conv05_corners (the project's own): conv05 at every corner | <= 1 LSB | 0 / 0 / 0 LSB | tt / ss_cold / ff_hot | met |
| conv08_midcode, conv05_midcode (the project's own): the levels half an LSB into a code | 0 LSB | 0 / 0 / 0 LSB in each range | tt / ss_cold / ff_hot | met |
| power_typ: mean power at 2 MS/s, vdd and vref, logic included | <= 300 uW | 144.7 uW | tt | met |
| hold_droop: hold before each comparator edge, source stepped to the far end, and the first conversion after a jump between the end segments with the source still | <= 1.95 mV | 1.57 / 1.74 / 1.73 mV | tt / ss_cold / ff_hot | met |
| hold_droop_rest (the project's own): the same over the hold bench's other five frames (0.20625 and 0.60625 V stepped, 0.74375 V twice and 0.00625 V still) | <= 1.95 mV | 1.55 / 2.74 / 1.68 mV | tt / ss_cold / ff_hot | missed (pending) |
| pedestal_span (the project's own): hold error at the first coarse and the flash decision, six frames from 0 to 0.8 V, largest minus smallest | <= 1 mV | 2.17 / 1.43 / 2.19 mV | tt / ss_cold / ff_hot | missed (pending) |
| node_kick (the project's own): a 1 pF node behind the 10 kOhm at 0.05, 0.4 and 0.75 V | <= 7.8 mV | 4.80 / 4.72 / 5.14 mV | tt / ss_cold / ff_hot | met |
| cmp_offset: flash comparator offset, 0.4 V common mode, sigma of 30 | <= 2.5 mV | 1.38 mV | tt | met |
| cmp_offset_low_cm, cmp_offset_high_cm (the project's own): the same at 0.03 V and 0.75 V | <= 2.5 mV | 1.65, 1.41 mV | tt | met |
| cmp_offset_stretch | <= 1.5 mV | 1.38 mV | tt | not shown met: 1.38 mV from 30 samples, about 1.1 to 1.9 mV at 95 % |
| cmp_decision: decision time at 1 mV, 0.8 V common mode | <= 5 ns | 4.17 ns | ss_cold | met |
| flash_decision (the project's own, signoff/guimon_flash.toml): the bank alone, 1 mV | <= 5 ns | 2.32 / 4.26 / 2.11 ns | tt / ss_cold / ff_hot | met |
| cmp_reset_cs (the project's own, signoff/guimon_flash.toml): cs when the input switches close | <= 0.1 V | 0.5 / 0.3 / 10.9 mV | tt / ss_cold / ff_hot | met |
| model08_linearity: 500 draws, no missing code and \|INL\| <= 1 LSB (model) | >= 0.95 | 1.000 | ss_cold | met |
| model08_sndr: the same draws, SNDR >= 34 dB at 99.6 kHz (model) | >= 0.95 | 1.000 | ss_cold | met |
| model08_linearity_corners, model08_sndr_corners (the project's own, model) | >= 0.95 | 1.000, 1.000 / 0.988, 0.992 | tt / ff_hot | met |
| model05_linearity, model05_sndr (the project's own, model) | >= 0.95 | 0.996, 1.000 | ss_cold | met |
| model05_missing_stretch: 0.5 V range, no missing code (model) | >= 0.90 | 0.996 | ss_cold | met (stretch) |
| model_agreement, model_agreement_size: model against transistors on the twelve levels | <= 1 level, <= 1 LSB | 0 levels, 0 LSB | tt | met |
| skew_order (the project's own): fwin 1 ns ahead of every other logic output | <= 1 LSB | 0 LSB | ss_cold | met |
| rejoin_vlo (the project's own): 0.5 V range, fwin 1 ns ahead, vlo's error at the coarse decisions while the flash's capacitors rejoin a moved window | <= 0.5 mV | 0.072 mV | ss_cold | met |
| tracking_settle (the project's own): conv08 settle_mv after each step of 0.4 V or more | <= 1.95 mV | 0.53 / 1.42 / 0.25 mV | tt / ss_cold / ff_hot | met |
| taps_top (the project's own): worst fine tap of windows 0 and 7 | <= 2.0 mV | 1.54 / 1.84 / 1.63 mV | tt / ss_cold / ff_hot | met |
| logic_bench, logic_bench_reach, logic_reset (Icarus) | 0 / >= 64 / 0 | 0 / 64 / 0 | one run | met |
| flow_route, flow_setup, flow_hold (stock OpenROAD flow, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 3.38 ns / 0.093 ns | slow and fast | met |

Every level of both ranges converts exactly at every corner and in the three mismatch samples.
The comparator holds its offset over the whole common-mode range: lvt latch pfets of 30 / 0.35 um
take over from the pair while it is still in saturation near 0 V (docs/notes/cmp_offset.md). The
sampler's own pedestal is flat within 0.2 mV at the first coarse decision at tt
(docs/notes/pedestal.md). By the flash decision hold has moved with the flash's tap-side
capacitors, which start each conversion on window 4/5 and swing to the final window, through each
drawn comparator's in-to-ip coupling: from -1.35 mV at window 0 to +0.82 mV at window 7 at tt
(docs/notes/tap_caps.md). pedestal_span misses for that and stands on the pending list with its
attempts. hold_droop_rest misses at ss_cold in the frames at 0.74375 V with the source still,
where hold is still settling from the sampling edge 1 ns after it. signoff's own tables label every converter figure "schematic" and every
model figure too; the benches' netlists hold the flash bank as Magic extracted it.

Recorded, not rows (same runs): power 123.1 uW at ss_cold and 365.1 uW at ff_hot (272.1 uW before
the comparator's tail and latch grew); the pedestal's constant part, -0.13 / -1.27 / +1.18 mV at
tt / ss_cold / ff_hot; the comparator's offset sigma from the kit's matching constants and simulated
device shares at five common modes (model benches, schematic comparator: 1.39 to 1.82 mV at
ss_cold and 1.40 to 1.54 mV at tt, but 2.5 to 3.2 mV at ff_hot, where the model rows still meet
0.95); its `.noise` estimate (0.112 mV rms, ss_cold); and the logic's slack at the kit's 100 C
corners (setup 3.64 ns, hold 0.110 ns).

The logic's part of power_typ and of these powers comes from guimon.logic_power, which simulates
the kit's cell netlists of the synthesised logic. Those carry no junction areas or wiring, so the
logic's figure and the total read low.

Four planted faults are each a patch that signoff applies to a copy: top_switch_small (the top
tap switch copied from the one below) is caught by taps_top, string_unit_short (one string unit
typed 5.74 um long for 7.54 um) by model08_linearity, fine_bits_swapped (the fine code's low bits
swapped at the output register) by logic_bench, and ladder_tap_open (a routing loop that stops
one tap short) by LVS in signoff/guimon_flash.toml. A fifth, coarse_iso_tied (the flash's
tap-side switches on fwin and sel_lo4 alone), is caught by rejoin_vlo (docs/notes/rejoin.md). The datasheet
([docs/datasheet.md](docs/datasheet.md)) gives both ranges and the model's distributions; its
plots are made by docs/plots.py from the same run (`make plots`).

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
at a 26.0 um pitch, each 26.0 x 29.5 um. The input pair is one common-centroid array of two rows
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
row carry each tap to its comparator. The bank measures 235.4 x 35.5 um, 8,348 um2, against the
plan's 6,000 um2. `make layout-png` draws [the bank](docs/img/guimon_flash_layout.png) and
[one comparator](docs/img/guimon_cmp_layout.png) with KLayout's Python module.

signoff/guimon_flash.toml checks the bank alone: DRC in the kit's KLayout deck and in Magic,
LVS in netgen (491 devices, 15 ports), the capacitance extraction that every converter bench
then simulates (the `layout` key in signoff/guimon.toml), and the row flash_decision (its
decision time alone, benches/flash_delay.sp). Its planted fault ladder_tap_open, a routing loop
that stops one tap short, is caught by LVS. That DRC does not show the implant rules psd.5a and
nsd.5a (psdm or nsdm encloses diffusion and tap by 0.125 um) on this layout, so
tests/test_layout_implants.py checks them on the same GDS under `make test`, with no fault found
(docs/notes/implant_enclosure.md). The coarse comparator is not drawn: it simulates as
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

The `.ci/run` of the revision that these records follow, alone on this 8-core machine in a fresh
clone with an empty HOME, took **4,057 s** (67.6 minutes) and **23,727 CPU-seconds** (395.4
CPU-minutes, the user and system time that tests/run_all.sh prints at its end), against
30 minutes and 180 CPU-minutes: both are missed and stand on the pending list (ci_budget). This
machine runs the same benches about half as fast as the one that recorded 1,962 s and
196.2 CPU-minutes for the revision before: every bench whose deck and circuit did not change took
1.9 to 2.5 times as long (cmp_offset's 30 samples at tt 1,812 s against 920 s, flash_delay 142 to
176 s against 58 to 70 s, cmp_delay 271 s against 107 s). The hold bench now simulates eleven
frames (6.2 us against 3.7 us) and takes 890 to 1,021 s a corner here. On 2 cores the same work
would need about 200 minutes, over the 120 minutes that CI allows. The sign-off runs up to eight
simulations at once, one ngspice thread each; the conversions run at `reltol=1e-3` with KLU and
the short decks at `reltol=1e-4` (docs/notes/numerics.md).

Wall time of each run of that `.ci/run`, from its run folder (the table is generated by
`python3 -m guimon.run_times build/signoff/guimon build/signoff/guimon_flash`: a run lasts from
the first step's command file to the last step's log; signoff/guimon_flash.toml's LVS and
extraction leave no command file and are not listed: its report gives them 3 s each):

| configuration | bench | corner | runs | longest run (s) | sum of runs (s) |
|---|---|---|---|---|---|
| guimon | agree | tt | 1 | 1273 | 1273 |
| guimon | cells/guimon_flash | - | 1 | 4 | 4 |
| guimon | cmp_delay | ss_cold | 1 | 271 | 271 |
| guimon | cmp_offset | tt | 30 | 66 | 1812 |
| guimon | cmp_offset | tt_cm_0.03_win_0 | 30 | 68 | 1673 |
| guimon | cmp_offset | tt_cm_0.75_win_7 | 30 | 66 | 1723 |
| guimon | conv05 | ff_hot | 1 | 594 | 594 |
| guimon | conv05 | ss_cold | 1 | 674 | 674 |
| guimon | conv05 | tt | 1 | 630 | 630 |
| guimon | conv08 | ff_hot | 1 | 802 | 802 |
| guimon | conv08 | ss_cold | 1 | 907 | 907 |
| guimon | conv08 | tt | 4 | 886 | 3464 |
| guimon | faults/coarse_iso_tied | - | 1 | 208 | 208 |
| guimon | faults/fine_bits_swapped | - | 1 | 2 | 2 |
| guimon | faults/string_unit_short | - | 1 | 682 | 682 |
| guimon | faults/top_switch_small | - | 1 | 3 | 3 |
| guimon | flow | tt | 1 | 218 | 218 |
| guimon | hold | ff_hot | 1 | 890 | 890 |
| guimon | hold | ss_cold | 1 | 1021 | 1021 |
| guimon | hold | tt | 1 | 917 | 917 |
| guimon | logic | tt | 1 | 1 | 1 |
| guimon | model05 | ss_cold | 1 | 714 | 714 |
| guimon | model08 | ff_hot | 1 | 554 | 554 |
| guimon | model08 | ss_cold | 1 | 723 | 723 |
| guimon | model08 | tt | 1 | 603 | 603 |
| guimon | node_kick | ff_hot | 1 | 541 | 541 |
| guimon | node_kick | ss_cold | 1 | 564 | 564 |
| guimon | node_kick | tt | 1 | 562 | 562 |
| guimon | rejoin | ss_cold | 1 | 187 | 187 |
| guimon | skew | ss_cold | 1 | 716 | 716 |
| guimon | taps | ff_hot | 1 | 1 | 1 |
| guimon | taps | ss_cold | 1 | 0 | 0 |
| guimon | taps | tt | 1 | 1 | 1 |
| guimon_flash | cells/guimon_flash | - | 1 | 6 | 6 |
| guimon_flash | cells/sky130_fd_sc_hd__inv_1 | - | 1 | 1 | 1 |
| guimon_flash | drc | - | 1 | 11 | 11 |
| guimon_flash | faults/ladder_tap_open | - | 1 | 6 | 6 |
| guimon_flash | flash_delay | ff_hot | 1 | 142 | 142 |
| guimon_flash | flash_delay | ss_cold | 1 | 176 | 176 |
| guimon_flash | flash_delay | tt | 1 | 161 | 161 |

all: 130 runs, 23436 s of wall time summed over runs

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: guimon_sampler, guimon_string, guimon_tapmux, guimon_cmp, guimon_ladder, guimon_flash, the top guimon_adc, and guimon_ctrl_cosim (the logic in d_cosim behind kit-cell drivers) |
| `rtl/` | guimon_ctrl.sv (synthesisable SystemVerilog), its Yosys script and SPICE netlister (`make rtl`) |
| `benches/` | plain ngspice decks: conv08, conv05, skew (body in conv_frame.inc, levels in levels.inc), rejoin, hold, cmp_offset, cmp_delay, taps, flash_delay; the model's block simulations (`benches/model/`, filled in by guimon.model_bench); conv_gates and the configurations for the targets outside CI (gates.toml, crossings.toml) |
| `guimon/` | product Python: the error and noise model (model.py), its bench (model_bench.py) and the agreement bench (agree.py), the kit's matching constants (kit.py), levels and ideal codes, codes, INL and DNL from records, kick, droop, the logic's power |
| `sizing/` | ngspice sweeps of the kit's devices (`sizing/tables/`, generated by sweep.py) and size.py |
| `tests/` | pytest cases of the measurement code and the model (`tests/cases/`: made-up records and parameters), the implant enclosure check of the drawn bank's GDS, the logic's Icarus benches (`tests/logic/`), the planted faults (`tests/faults/`) |
| `flow/` | the logic through the kit's stock OpenROAD flow (sky130hd), its constraints, and the slack run at the flow's two corners and the kit's 100 C corners |
| `layout/` | guimon_flash.py (the drawn flash bank, gdstk) and plot.py (its pictures, KLayout) |
| `signoff/` | guimon.limits.toml (the locked limits, unchanged), guimon.toml (blocks and benches), guimon_flash.toml (the drawn bank), pending |
| `docs/` | datasheet, its plots (plots.py), design review table, crossings, design notes (`docs/notes/`) |
