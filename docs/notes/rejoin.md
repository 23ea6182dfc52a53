# The flash's capacitors rejoining the ladder at a coarse decision

The seven flash comparators' tap-side capacitors are off the ladder whenever the SAR moves the
window, and rejoin it in the low half of phases 1 and 2 and through phases 3 and 4. At that
moment they still hold the previous window's taps and pull vlo by tens of millivolts for a few
nanoseconds. While the window is 4/5 (phase 5 to the end of phase 0) they follow the ladder
(docs/notes/tap_caps.md). guimon_flash closes its tap-side switches only when ton (fwin) and coarse_iso (the
coarse comparator's isolated output) are both high, so the coarse comparator has isolated vlo
before the pull starts, whatever the skew between fwin and cclk. The planted fault
coarse_iso_tied ties coarse_iso to vdd at guimon_flash, and the switches then follow fwin and sel_lo4 alone.

## Testbench

benches/rejoin.sp includes spice/guimon_adc.spice, so the fault's patch acts on it unchanged, and
defines its own guimon_ctrl with the ports of spice/guimon_ctrl_cosim.spice. Its outputs are
scripted, with fwin 1 ns ahead of every other output, the skew that skew_order uses.

| output | drive |
|---|---|
| fwin, cclk | PWL through sky130_fd_sc_hd__buf_2, fwin rising 1 ns before cclk falls and falling 1 ns before cclk rises |
| smp, smp_b | PWL through buf_2, opening the sampler at phase 0 |
| sel_lo0..7, sel_hi1..8 | one PWL a window bit, each select through a buf_2 of its own |
| fclk | 100 Ohm to vdd (the flash stays in reset) |
| range_sw | 100 Ohm to range_high x vdd (0: the 0.5 V range) |
| code0..5, valid, range_q | 100 Ohm to vss |

The capacitors first settle on window 7, the previous frame's final window, and follow the
ladder to window 4 at phase 5 (sel_lo4). The frame that follows rejoins them at phase 0 on
window 4, at phase 1 after the two-segment move to window 2, and at phase 2 after the move to
window 3. The
source is held at 0.134 V through 10 kOhm, and hold settles 7.3 mV above tap 2 at ss_cold, so the
phase 1 decision lies within reach of the capacitors' upward pull. Phases 5 to 7 are cut to one
clock cycle because the source is held, and the transient is 380 ns long. The capacitors then
have one cycle on window 4 before phase 0 instead of three.

At each decision, vlo and hold are read 0.5 ns before fwin rises, with the window settled for
30 ns and the capacitors off. The coarse comparator's isolated inputs (xdut.xcc.in and
xdut.xcc.ip) are read as its isolated output crosses mid-supply, before its tail turns on. The
error is |(in - vlo) - (ip - hold)|. The ip term takes out the charge of the comparator's own
opening switches, -1.3 to -1.5 mV on each input in the ss_cold run below, which is common mode
and is not vlo's. vlo_err_mv is the worst of the three decisions, and the row rejoin_vlo holds it
at ss_cold to 0.5 mV, the architecture's budget for DAC and ladder settling at a decision.

## Results

`signoff sim signoff/guimon.toml rejoin --corner C --samples 0`, one run a corner, with the flash
bank extracted and every other block schematic. The fault's runs were made in a copy of the tree
with tests/faults/coarse_iso_tied.patch applied (`patch -p1`). CPU time is user plus system time
of the whole command on one ngspice thread, beside other simulations on the machine.

| corner | circuit | phase 0 (7 to 4) | phase 1 (4 to 2) | phase 2 (2 to 3) | vlo_err_mv | phase 1 decision | CPU time |
|---|---|---|---|---|---|---|---|
| ss_cold | as designed | 0.072 mV | 0.006 mV | 0.057 mV | 0.072 mV | right | 245 s |
| ss_cold | coarse_iso_tied | 0.072 mV | 1.86 mV | 0.33 mV | 1.86 mV | right | 241 s |

Hold sits 7.3 mV above tap 2. As designed, the error grows with the distance between hold and the
tap (7, 55 and 119 mV at phases 1, 2 and 0), as a mismatch of the two switches' charge would.
With the fault the capacitors still rejoin window 2 before the coarse comparator has isolated
vlo, and the pull at phase 1 is caught. It is smaller than the 7.50 mV that the same run read
while the capacitors stayed on window 7 through phase 5 (then 8.00 / 14.58 / 18.70 mV at ss_cold /
tt / ff_hot, worst at phase 0), because the capacitors now start phase 1 on window 4 and follow
the start of each move until taps_on falls. Only ss_cold was rerun with them on window 4/5 in
tracking; ss_cold is the row's corner.

## Choice of the moves

The other moves that the SAR makes were run at ss_cold with the same deck and `--at` for the
window sequence and level (`--at prev=0 --at second=6 --at third=5 --at level=0.372`, and the
same with `--at third=7 --at level=0.435`).

| sequence | hold | phase 0 | phase 1 | phase 2 |
|---|---|---|---|---|
| 7, 4, 2, 3 (the deck) | 4.4 mV above tap 2 | 8.00 mV | 7.50 mV | 1.44 mV |
| 0, 4, 6, 5 | 5.5 mV below tap 6 | 11.90 mV | 5.66 mV | 1.36 mV |
| 0, 4, 6, 7 | 4.3 mV below tap 7 | 11.95 mV | 5.70 mV | 2.14 mV |

These figures are with coarse_iso_tied, from runs made while the capacitors stayed on the
previous window through phase 5, and were not rerun. As designed, the 0, 4, 6, 5 sequence reads 0.105, 0.015
and 0.047 mV. The move from window 0 to 4 at phase 0 pulls most, but the move from 4 down to 2 is
the worst two-segment move, and the deck keeps it with its own three-segment move at phase 0.

## Why skew no longer saw the fault

skew converts in the 0.8 V range, and its closest levels sit 18.75 mV from a coarse tap. Its
frame at 0.38125 V after one at 0.00625 V was reproduced on this deck with the fault at ss_cold
(`--at range_high=1 --at prev=0 --at level=0.38125`): hold settles 21.6 mV below tap 4, and the
phase 0 error is 16.0 mV, so the decision stays right. With `--schematic` the same run reads
33.8 mV against 21.9 mV, and the decision is wrong, as in docs/notes/fwin_order.md.

The same two runs with taps_on and vlo written out (a scratch copy of the deck) show why. In the
extracted bank taps_on reaches mid-supply 0.35 ns after fwin, against 0.17 ns in the schematic,
and vlo is still within 0.3 mV of its tap 0.5 ns after fwin, where the schematic's is 33.5 mV
down. The coarse comparator isolates 1.33 ns after fwin in both. Its isolated input follows vlo
through its own switch and holds only part of vlo's dip, which at isolation is about 70 mV
(extracted) and 77 mV (schematic), so the later start of the pull halves what it holds. A
conversion bench sees the slip only where it exceeds the gap between a level and its tap, whereas
this bench's figure reads 8.0 mV or more with the fault at each of the three corners, against the
row's 0.5 mV.
