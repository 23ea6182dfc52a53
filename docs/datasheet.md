# Guimon datasheet

Guimon is a 6-bit, 2 MS/s coarse-fine monitor ADC in sky130A for 1.7 to 1.9 V and -40 to 125 C.
A 3-bit SAR on a res_high_po string selects one of eight segments, a ladder across that segment
feeds seven StrongARM comparators for the three fine bits, and a pin selects a 0 to 0.8 V or a
0 to 0.5 V input range. No code edge is trimmed.

Each figure names its source. **Extracted** figures simulate the flash bank (seven comparators
and the ladder) as Magic extracted it from layout/guimon_flash.py, with every other block as its
schematic. **Schematic** figures simulate every block as its hand-written netlist. **Model**
figures come from guimon/model.py with parameters that its own bench simulated at the named
corner. Unless a row names another run, transistor figures come from the whole
`signoff run signoff/guimon.toml` of the `.ci/run` of this revision in a fresh clone with an empty HOME.

## Pins

| pin | direction | function |
|---|---|---|
| vin | in | analog input, driven through the source's impedance (10 kOhm in every testbench) |
| vref | in | 0.8 V reference (through 10 Ohm in every testbench), 100 uA into the string |
| clk | in | 16 MHz, eight cycles a conversion |
| rst_n | in | asynchronous assertion, released through two flops (the first frame after the release is not valid) |
| range_hi | in | 1 selects 0 to 0.8 V, 0 selects 0 to 0.5 V (synchronised, and loaded at the end of each frame) |
| code5..code0 | out | the code, updated at phase 5 of each frame |
| valid | out | high for one cycle after the code of a good frame |
| range_q | out | the range that the code was converted in (1 is 0.8 V) |
| vdd, vss | supply | 1.7 to 1.9 V |

A frame changes range only at its end. A frame during which the pin moved is marked not valid.

## Conditions

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | -40 C | high |
| ff_hot | fast | 1.9 V | 125 C | low |

Every digital output is loaded by a sky130_fd_sc_hd__inv_1. The four crossings of the ranges
(docs/crossings.md) were run outside the sign-off, one bench a block.

## Transfer

| range | LSB | twelve levels, worst \|code - ideal\| | source |
|---|---|---|---|
| 0 to 0.8 V | 12.5 mV | 1 LSB at tt, ss_cold and ff_hot, and in each of three mismatch samples at tt | extracted |
| 0 to 0.5 V | 7.8125 mV | 1 LSB at tt, ss_cold and ff_hot | extracted |

The levels of the 0.8 V range are 0.00625, 0.06875, 0.16875, 0.28125, 0.38125, 0.397, 0.403,
0.58125, 0.697, 0.703, 0.74375 and 0.79375 V, converted in an order in which each level 3 mV
from a coarse edge follows a step of at least 0.4 V. The 0.5 V range converts the same levels
times 0.625. A level 3 mV from a coarse edge may read one code off, which the coarse-fine
architecture allows. The level 0.06875 V (0.04297 V in the 0.5 V range), half an LSB into code 5,
reads as 4 at ff_hot and in the whole 0.5 V range, because the sampler's pedestal near 0 V
(below) takes it down by about half an LSB of the 0.8 V range.

![transfer](img/transfer.png)

## Linearity and SNDR

The model draws 500 converters with a fixed seed. Each draw has its own string and ladder unit
errors (the kit's sheet and contact-head mismatch), its own coarse and seven flash comparator
offsets, and the hold node's errors, tap voltages and switch resistances that the model bench
simulated at ss_cold. INL and DNL come from a slow ramp against the ideal edges (untrimmed, no
end-point fit). SNDR comes from 1024 samples of a 99.6 kHz sine at 2 MS/s, 98 % of full scale,
with the comparators' noise and the kT/C of the hold and isolation capacitors.

| figure (model, ss_cold, 500 draws) | 0 to 0.8 V | 0 to 0.5 V |
|---|---|---|
| no missing code and \|INL\| <= 1 LSB | 1.000 | 0.390 |
| SNDR >= 34 dB | 1.000 | 0.752 |
| no missing code | 1.000 | 0.926 |
| worst \|INL\|, 95th percentile | 0.80 LSB | 1.41 LSB |
| worst \|DNL\|, 95th percentile | 0.66 LSB | 1.17 LSB |
| SNDR, 5th percentile | 36.0 dB | 32.8 dB |

The specification's rows judge the 0.8 V range (yield of at least 0.95 each) and, as a stretch,
the missing codes of the 0.5 V range (at least 0.90). In the 0.5 V range the comparator's offset
is a larger part of the 7.8 mV LSB, and larger itself at the lower common mode, and the sampler's
pedestal of about -6 mV near 0 V is 0.8 LSB, so its INL and SNDR yields are lower. The INL
is taken against the ideal edges, untrimmed, so the pedestal's gain error counts in full.

![linearity](img/linearity.png)

![sndr](img/sndr.png)

The model agrees with the transistors at tt. On the twelve levels of the 0.8 V range it codes
every level as the transistors do (levels_off 0, max_diff_lsb 0) (agree bench, tt, with its own transistor conversion).

## Comparator

| figure | value | source |
|---|---|---|
| offset sigma of a flash comparator, 0.4 V common mode, 30 samples | 2.13 mV at tt | extracted |
| offset sigma from the kit's matching constants and simulated device shares | 1.97 mV at 0.4 V, 2.60 mV at 0.25 V common mode (ss_cold) | model bench, schematic comparator |
| input noise, `.noise` at the decision point over the integration time | 0.115 mV rms (ss_cold), an estimate | model bench, schematic comparator |
| decision time, 1 mV overdrive, 0.8 V common mode | 4.37 ns at ss_cold | extracted |
| decision time of the bank alone, 1 mV | 2.20 / 4.45 / 1.63 ns at tt / ss_cold / ff_hot | extracted, signoff/guimon_flash.toml |

ngspice has no periodic noise analysis, so the noise is the `.noise` of the comparator held at
its decision point, integrated from 1 MHz to the inverse of twice the time that its outputs take
to leave the reset level. The model adds it to every decision.

![offset](img/offset.png)

## Sampler and hold

| figure | value | source |
|---|---|---|
| hold droop before each comparator edge, source stepped to the far end | 1.23 / 0.99 / 1.35 mV at tt / ss_cold / ff_hot | extracted |
| tracking residual after each step of at least 0.4 V, 0.8 V range | 0.50 / 1.34 / 0.24 mV at tt / ss_cold / ff_hot | extracted |
| tracking residual of a full-scale step | 1.50 mV (0.8 V range), 0.45 mV (0.5 V range), ss_cold | model bench |
| pedestal, hold before the first decision against the tracked value | -6.1 mV at 0 V to -0.2 mV at 0.8 V, tt | model bench (docs/notes/pedestal.md) |

The sampler tracks for 187.5 ns through the source's 10 kOhm. Its pedestal falls nearly
linearly from -6.1 mV at the bottom of the 0.8 V range to -0.2 mV at the top, a gain error of
about half an LSB that the model includes.

![droop](img/droop.png)

## Power

| corner | mean power at 2 MS/s, vdd and vref, logic included | source |
|---|---|---|
| tt | 135.5 uW (logic 16.6 uW) | extracted |
| ss_cold | 116.6 uW (logic 13.1 uW) | extracted |
| ff_hot | 272.1 uW (logic 23.1 uW) | extracted |

The converter's testbenches run the logic as RTL behind kit-cell drivers, and its own power is a
transistor run of the synthesised netlist with the same comparator outputs.

## Area and layout

The flash bank is drawn (layout/guimon_flash.py): 235.4 x 31.5 um, 7,407 um2, against the
plan's 6,000 um2. Its seven comparators abut in one row at a 26.0 um pitch, each input pair a
common-centroid array of two rows with dummy fingers at both ends, and the ladder's eight units
lie side by side with a dummy at each end. DRC (Magic and the kit's KLayout deck) and LVS
(netgen) are clean in signoff/guimon_flash.toml. The string, tap multiplexer, sampler, coarse
comparator and logic are not drawn.

![flash bank](img/guimon_flash_layout.png)

## Logic

guimon_ctrl maps to 129 sky130_fd_sc_hd cells. Through the stock OpenROAD flow (sky130hd,
5 % derate, 16 MHz) it routes with no violations, 3.38 ns of setup slack and
0.093 ns of hold slack at the flow's slow and fast corners, and 3.64 ns and
0.110 ns at the kit's 100 C corners. The fine code is the count of the seven flash outputs
that are high, so k wrong outputs read within k codes.
