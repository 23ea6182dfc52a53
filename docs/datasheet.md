# Guimon datasheet (first cut)

6-bit, 2 MS/s coarse-fine monitor ADC, sky130A. Every figure below is **schematic**: the blocks
are hand-written SPICE with junction areas and estimated wire loads, none is drawn or extracted.
Every figure comes from the whole `signoff run signoff/guimon.toml` that `.ci/run` made on
2026-12-24 in a fresh clone on the first cut's circuit. The circuit has changed since (sampler,
range and tap switches, ladder unit, the flash's tap-side switch gating, the comparator's pair,
tail and rst driver) and the flash bank is now drawn; the README's table gives this revision's
figures, with the flash bank extracted.

## Pins (guimon_adc)

| pin | dir | what |
|---|---|---|
| vin | in | analog input, 0 to full scale, driven through the source's impedance (benches: 10 kOhm) |
| vref | in | 0.8 V reference (benches: through 10 Ohm); draws 100 uW-class current into the string |
| clk | in | 16 MHz; one conversion = 8 cycles |
| rst_n | in | asynchronous assert, synchronous release; the first frame after release is not valid |
| range_hi | in | 1: 0 to 0.8 V; 0: 0 to 0.5 V (asynchronous, synchronised, registered at phase 5) |
| code5..code0 | out | the code, updated at phase 5 of each frame |
| valid | out | high for the cycle after a good frame's code update |
| range_q | out | the range the code was converted in (1 = 0.8 V) |
| vdd, vss | supply | 1.7 to 1.9 V |

## Conditions

Supply 1.7 to 1.9 V, -40 to 125 C; corners judged: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
high R and C), ff_hot (ff, 1.9 V, 125 C, low R and C). Each digital output loaded by a
sky130_fd_sc_hd__inv_1.

## Transfer

| range | LSB | worst \|code - ideal\| on the twelve levels | where |
|---|---|---|---|
| 0 to 0.8 V | 12.5 mV | 0 LSB | tt, ss_cold, ff_hot; 3 mismatch samples at tt: 0 |
| 0 to 0.5 V | 7.8125 mV | 0 LSB | tt (other corners not run) |

Levels (0.8 V range): 0.00625, 0.06875, 0.16875, 0.28125, 0.38125, 0.397, 0.403, 0.58125, 0.697,
0.703, 0.74375, 0.79375 V, converted in an order with full-scale steps both ways; the 0.5 V range
uses the same levels times 0.5/0.8. INL, DNL and SNDR over the whole transfer come from the
model, which is not built yet (signoff/pending).

![transfer](img/transfer.png)

## Comparator (guimon_cmp, in guimon_flash)

| figure | value | where |
|---|---|---|
| input offset sigma, 0.4 V common mode, untrimmed | 1.67 mV (30 samples) | tt |
| decision time, 1 mV overdrive, 0.8 V common mode | 4.77 ns | ss_cold |
| kick on its own isolated input (largest near trip point) | 6.2 mV in the 0.8 V range | tt, conv08 |

![offset](img/offset.png)

## Sampler and hold

| figure | value | where |
|---|---|---|
| hold droop before the comparator edges, source stepped to the far end after sampling | 0.026 / 0.286 / 0.318 mV | tt / ss_cold / ff_hot |
| tracking | 187.5 ns through 10 kOhm onto about 1.9 pF (hold 0.5 pF and eight 0.16 pF isolation capacitors with their gates) | estimate |

![droop](img/droop.png)

## Power (2 MS/s, vdd and vref, logic included)

| corner | total | analog blocks, drivers and output loads | logic (its transistors) |
|---|---|---|---|
| tt | 122.0 uW | 107.7 uW | 14.3 uW |
| ss_cold | 105.1 uW | 93.7 uW | 11.4 uW |
| ff_hot | 214.2 uW | 194.1 uW | 20.1 uW |

The converter's transients run the logic as RTL in d_cosim behind kit-cell drivers; its own
power is a transistor run of the synthesised netlist with the same comparator outputs
(guimon.logic_power).

## Logic

118 sky130_fd_sc_hd cells, 1406 transistors (`make rtl`). Stock OpenROAD flow
(sky130hd, slow and fast corners, 5 % derate, 16 MHz): no route violation, worst setup slack
18.17 ns, worst hold slack 0.094 ns.
