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
 range_hi ──────[TG 420 um]────┘  8 x 1 k vhi ◄─────────┘ vhi (ladder top)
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
(capacitance, Magic); every other block is **schematic**. All figures come from the whole
`signoff run signoff/guimon.toml` that `.ci/run` made in a fresh clone with an empty HOME on this
revision's circuit (SIGNOFF OPEN: every failure is on the pending list; signoff/guimon_flash.toml
ended in SIGNOFF PASS), one ngspice thread a run. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-40 C, high R and C), ff_hot (ff, 1.9 V, 125 C, low R and C). The conversion benches convert
fifteen frames, and each level 3 mV from a coarse edge follows a step of at least 0.4 V. That
`.ci/run` took 3,125 s on this 8-core machine (other runs sharing it), the planted faults'
reruns included.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| conv08_levels: 0.8 V range, twelve levels (fifteen frames), worst \|code - ideal\| | <= 1 LSB | 1 / 0 / 1 LSB | tt / ss_cold / ff_hot | met |
| conv08_mismatch: the same, three fixed-seed mismatch samples | <= 1 LSB | 1, 1, 1 LSB | tt | met |
| conv05_levels: 0.5 V range, the same levels scaled | <= 1 LSB | 1 LSB | tt | met |
| conv05_corners (the project's own): conv05 at every corner | <= 1 LSB | 1 / 1 / 1 LSB | tt / ss_cold / ff_hot | met |
| power_typ: mean power at 2 MS/s, vdd and vref, logic included | <= 300 uW | 133.3 uW | tt | met |
| hold_droop: hold before each comparator edge, source stepped to the far end | <= 1.95 mV | 1.23 / 0.99 / 1.35 mV | tt / ss_cold / ff_hot | met |
| cmp_offset: flash comparator offset, 0.4 V common mode, sigma of 30 | <= 2.5 mV | 2.13 mV | tt | met |
| cmp_offset_stretch | <= 1.5 mV | 2.13 mV | tt | missed (stretch, gates nothing) |
| cmp_decision: decision time at 1 mV, 0.8 V common mode | <= 5 ns | 4.37 ns | ss_cold | met |
| flash_decision (the project's own, signoff/guimon_flash.toml): the bank alone, 1 mV | <= 5 ns | 2.20 / 4.45 / 1.63 ns | tt / ss_cold / ff_hot | met |
| skew_order (the project's own): fwin 1 ns ahead of every other logic output | <= 1 LSB | 0 LSB | ss_cold | met |
| tracking_settle (the project's own): conv08 settle_mv after each step of 0.4 V or more | <= 1.95 mV | 0.50 / 1.35 / 0.24 mV | tt / ss_cold / ff_hot | met |
| taps_top (the project's own): worst fine tap of windows 0 and 7 | <= 2.0 mV | 1.58 / 1.93 / 1.68 mV | tt / ss_cold / ff_hot | met |
| model08_linearity, model08_sndr, model_agreement, model_agreement_size | | not measured | | pending: the model is not built |
| logic_bench, logic_bench_reach, logic_reset (Icarus) | 0 / >= 64 / 0 | 0 / 64 / 0 | one run | met |
| flow_route, flow_setup, flow_hold (stock OpenROAD flow, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 18.37 ns / 0.102 ns | slow and fast | met |

Every 1 LSB error above is a level next to a coarse edge read one code off, which the
architecture allows (a coarse error next to an edge costs one code); no conversion run shows a
bubble. signoff's own tables label every converter figure "schematic"; the benches' netlists
hold the flash bank as Magic extracted it.

Recorded, not rows (same runs): power 115.1 uW at ss_cold and 269.1 uW at ff_hot; kick_mv, the
largest change of a comparator's isolated differential input across its own turn-on among the
decisions within 1 LSB of their trip point, 20.1 / 3.5 / 18.5 mV in the 0.8 V range. The planted
fault top_switch_small (the top tap switch copied from the one below) is caught by taps_top and
ladder_tap_open by LVS; coarse_iso_tied (the flash's tap-side switches on fwin alone) is no
longer caught by skew_order with the drawn bank and stands as a listed miss. The plots
([transfer](docs/img/transfer.png), [offset](docs/img/offset.png),
[hold droop](docs/img/droop.png), docs/plots.py) and the datasheet
([docs/datasheet.md](docs/datasheet.md)) still show the first cut's run.

The rows still open, and everything of the specification not built yet, stand in
[signoff/pending](signoff/pending), with their reasons; CI prints it.

## Two commands

    make convert    # the converter at typical on the twelve levels: codes against ideal
    make test       # what CI runs: build, pytest, signoff run on each configuration, the pending list

Both build what they need from source (`make rtl`: Yosys synthesis of the logic to
sky130_fd_sc_hd and its transistor netlist, and the Icarus build for d_cosim). `.ci/run`
installs what comes from a registry (pytest, numpy, gdstk; make and patch from Debian where missing)
and calls `make test`.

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

One conv-gates run (schematic, tt, the logic as 122 kit cells of 1419 transistors) converted
every level of the fifteen frames at its ideal code, max_err_lsb 0, settle_mv 0.84 mV, analog
power 122.0 uW, in 2,548 CPU-seconds on one thread (44 minutes of wall time beside other runs).
It ran with this revision's logic, sampler, comparator and flash; the ladder unit and the upper
tap switches were still being resized while it ran, so its circuit is not exactly this one.

## CPU time of the benches at tt

One ngspice thread each, measured with `signoff sim` on this machine (8 cores, other runs
sharing them); user CPU of the whole run, the kit's model load included. These were measured on
the first cut, when conv08 and conv05 converted 13 frames (7.3 us); they now convert 15 (8.3 us)
and were not timed again, nor were the new benches skew (a 15-frame conversion at ss_cold) and
taps (two operating points).

| bench | corner | CPU (one thread) | what runs |
|---|---|---|---|
| conv08 | tt | 248 s + 73 s | 13 frames + reset (7.3 us) with the logic in d_cosim; then guimon.logic_power's 1.9 us of the logic as 1406 transistors |
| conv05 | tt | 236 s | the same frames in the 0.5 V range |
| hold | tt | 84 s | 4 frames + reset (2.7 us) |
| cmp_offset | tt | 79 s a sample (30 samples in the row) | 12 one-frame trials of the flash bisecting comparator 4's trip point |
| cmp_delay | ss_cold | 45 s | 3 frames, three passes that set the overdrive |
| logic | none | a few seconds | the two Icarus benches |
| flow | none | about 2 min | the stock OpenROAD flow, 2 threads |

Measured by re-running each run's deck from the whole sign-off run with /usr/bin/time (user +
system). With the logic as 1406 kit-cell transistors, a conv08 run took over 25 CPU-minutes
(stopped there): docs/notes/cosim.md. A whole `signoff run` took 10 min 46 s on 8 cores (79
CPU-minutes) on the first cut; `.ci/run` in all took 824 s and 1,820 s on schematic revisions,
and 3,125 s with the flash bank extracted (this revision).

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: guimon_sampler, guimon_string, guimon_tapmux, guimon_cmp, guimon_ladder, guimon_flash, the top guimon_adc, and guimon_ctrl_cosim (the logic in d_cosim behind kit-cell drivers) |
| `rtl/` | guimon_ctrl.sv (synthesisable SystemVerilog), its Yosys script and SPICE netlister (`make rtl`) |
| `benches/` | plain ngspice decks: conv08, conv05, skew (body in conv_frame.inc, levels in levels.inc), hold, cmp_offset, cmp_delay, taps, flash_delay; conv_gates and the configurations for the targets outside CI (gates.toml, crossings.toml) |
| `guimon/` | product Python: levels and ideal codes, codes/INL/DNL from records, kick, droop, the logic's power |
| `sizing/` | ngspice sweeps of the kit's devices (`sizing/tables/`, generated by sweep.py) and size.py |
| `tests/` | pytest cases of the measurement code (`tests/cases/`: made-up records), the logic's Icarus benches (`tests/logic/`) |
| `flow/` | the logic through the kit's stock OpenROAD flow (sky130hd), slow and fast corners |
| `layout/` | guimon_flash.py (the drawn flash bank, gdstk) and plot.py (its pictures, KLayout) |
| `signoff/` | guimon.limits.toml (the locked limits, unchanged), guimon.toml (blocks and benches), guimon_flash.toml (the drawn bank), pending |
| `docs/` | datasheet, design review table, design notes (`docs/notes/`) |
