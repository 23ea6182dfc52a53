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

range_q gives the range of each code, and a frame changes range only at its end. A frame is
marked not valid when the synchronised pin differs from the range it converts in. The pin passes
two flops, so a move in the last two cycles of a frame marks the next frame instead.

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
| 0 to 0.8 V | 12.5 mV | 0 LSB at tt, ss_cold and ff_hot, and in each of three mismatch samples at tt | extracted |
| 0 to 0.5 V | 7.8125 mV | 0 LSB at tt, ss_cold and ff_hot | extracted |

The levels of the 0.8 V range are 0.00625, 0.06875, 0.16875, 0.28125, 0.38125, 0.397, 0.403,
0.58125, 0.697, 0.703, 0.74375 and 0.79375 V, converted in an order in which each level 3 mV
from a coarse edge follows a step of at least 0.4 V. The 0.5 V range converts the same levels
times 0.625. Every level reads its ideal code, the eight that sit half an LSB into a code among
them (midcode_err_lsb 0 in both ranges at every corner), and a level 3 mV from a coarse edge may
read one code off, which the coarse-fine architecture allows.

![transfer](img/transfer.png)

## Linearity and SNDR

The model draws 500 converters with a fixed seed. Each draw has its own string and ladder unit
errors (the kit's sheet and contact-head mismatch), one draw of every device of the coarse and
the seven flash comparators, and the hold node's errors, tap voltages and switch resistances that
the model bench simulated at the named corner. Each decision's offset is taken at its own common
mode, from the device shares that the model bench simulated at five common modes from 12.5 mV to
0.8 V, interpolated. The hold errors enter at each coarse decision and at the flash decision.
INL and DNL come from a slow ramp against the ideal edges (untrimmed, no end-point fit). SNDR
comes from 1024 samples of a 99.6 kHz sine at 2 MS/s, 98 % of full scale, with the comparators'
noise and the kT/C of the hold and isolation capacitors.

| figure (model, 500 draws) | 0 to 0.8 V, tt | 0 to 0.8 V, ss_cold | 0 to 0.8 V, ff_hot | 0 to 0.5 V, ss_cold |
|---|---|---|---|---|
| no missing code and \|INL\| <= 1 LSB | 1.000 | 1.000 | 0.988 | 0.996 |
| SNDR >= 34 dB | 1.000 | 1.000 | 0.992 | 1.000 |
| no missing code | 1.000 | 1.000 | 0.988 | 0.996 |
| worst \|INL\|, 95th percentile | 0.42 LSB | 0.48 LSB | 0.78 LSB | 0.75 LSB |
| worst \|DNL\|, 95th percentile | 0.50 LSB | 0.56 LSB | 0.97 LSB | 0.88 LSB |
| SNDR, 5th percentile | 36.7 dB | 36.5 dB | 34.5 dB | 35.1 dB |

The specification's rows judge the 0.8 V range at ss_cold (yield of at least 0.95 each) and, as a
stretch, the missing codes of the 0.5 V range (at least 0.90); the project's own rows hold the
same yields at tt and ff_hot and the 0.5 V range's linearity and SNDR at 0.95. ff_hot is the
weakest corner: there the comparator's offset from its device shares is 2.5 to 3.2 mV and the
hold errors are largest. The INL is taken against the ideal edges, untrimmed, so the pedestal's
gain error counts in full.

![linearity](img/linearity.png)

![sndr](img/sndr.png)

The model agrees with the transistors at tt. On the twelve levels of the 0.8 V range it codes
every level as the transistors do (levels_off 0, max_diff_lsb 0) (agree bench, tt, with its own transistor conversion).

## Comparator

| figure | value | source |
|---|---|---|
| offset sigma of a flash comparator, 30 samples, at 0.03 / 0.4 / 0.75 V common mode | 1.65 / 1.38 / 1.41 mV at tt; a sigma of 30 samples lies within about -20 % to +35 % of the true one at 95 % (1.31 to 2.22, 1.10 to 1.86 and 1.12 to 1.90 mV) | extracted |
| offset sigma from the kit's matching constants and simulated device shares, 12.5 mV to 0.8 V common mode | 1.40 to 1.54 mV at tt, 1.39 to 1.82 mV at ss_cold, 2.49 to 3.23 mV at ff_hot | model bench, schematic comparator |
| input noise, `.noise` at the decision point over the integration time | 0.112 mV rms (ss_cold), an estimate | model bench, schematic comparator |
| decision time, 1 mV overdrive, 0.8 V common mode | 4.17 ns at ss_cold | extracted |
| decision time of the bank alone, 1 mV | 2.32 / 4.26 / 2.11 ns at tt / ss_cold / ff_hot | extracted, signoff/guimon_flash.toml |
| common source when the input switches close | 0.5 / 0.3 / 10.9 mV at tt / ss_cold / ff_hot | extracted, signoff/guimon_flash.toml |

The offset holds over the whole input range. Near 0 V the input pair runs far above its
threshold with little pre-gain, so the latch carries more of the offset there; lvt latch pfets of
30 / 0.35 um take over from the pair early, and the offset at 0.03 V reads 1.65 mV against 1.38 mV at 0.4 V
(30 samples each). At 125 C the device shares give about 3 mV near 0 V (no Monte Carlo row is run there).

ngspice has no periodic noise analysis, so the noise is the `.noise` of the comparator held at
its decision point, integrated from 1 MHz to the inverse of twice the time that its outputs take
to leave the reset level. The model adds it to every decision.

![offset](img/offset.png)

![offset against common mode](img/offset_cm.png)

## Sampler and hold

| figure | value | source |
|---|---|---|
| hold droop before each comparator edge: 0.00625, 0.38125 and 0.79375 V with the source stepped to the far end, and the first conversion after a jump between the end segments with the source still | 1.57 / 1.74 / 1.73 mV at tt / ss_cold / ff_hot | extracted |
| the same over the other frames of the hold bench (0.20625 and 0.60625 V stepped, 0.74375 V twice and 0.00625 V still) | 1.55 / 2.74 / 1.68 mV at tt / ss_cold / ff_hot, against 1.95 mV | extracted |
| tracking residual after each step of at least 0.4 V, 0.8 V range | 0.53 / 1.42 / 0.25 mV at tt / ss_cold / ff_hot | extracted |
| pedestal at the first coarse decision, 0 to 0.8 V | -0.10 to +0.11 mV at tt, -1.46 to -1.07 mV at ss_cold, +1.05 to +1.76 mV at ff_hot | extracted |
| pedestal at the flash decision, 0 to 0.8 V | -1.35 to +0.82 mV at tt, -2.22 to -0.79 mV at ss_cold, -0.18 to +2.02 mV at ff_hot | extracted |
| pedestal span over both decisions (pedestal_span) | 2.17 / 1.43 / 2.19 mV at tt / ss_cold / ff_hot, against 1 mV | extracted |
| pedestal's constant part | -0.13 / -1.27 / +1.18 mV at tt / ss_cold / ff_hot | extracted |

The sampler tracks for 187.5 ns through the source's 10 kOhm. Its dummies are the length of their
switches and a 5.4 fF capacitor from hold to smp takes up their excess overlap, so the charge left
on hold at the sampling edge is nearly the same at every level. The flash's tap-side capacitors
follow the ladder while the window is 4/5, from phase 5 to the end of phase 0, so every conversion
starts with them on window 4/5. They swing to the final window during the conversion, 0.4 V down
for window 0 and 0.3 V up for window 7, and move hold by about 3 mV a volt through each drawn
comparator's in-to-ip coupling. The error at the flash decision therefore follows the window and
spans 1.4 to 2.2 mV over the range, and pedestal_span stays open for it. At ss_cold and 0.74375 V
the sampler's charge is still spreading to the comparators' isolation capacitors 1 ns after the
sampling edge, and hold moves a further -2.6 mV by 3 ns, which the other frames' droop row
(hold_droop_rest) misses.

![pedestal](img/pedestal.png)

![droop](img/droop.png)

## Input disturbance

The converter draws charge from its input at each sampling edge and when tracking starts. A node
of 1 pF behind the converter's 10 kOhm, held at its level through 1 MOhm, moves by at most 4.80 /
4.72 / 5.14 mV at tt / ss_cold / ff_hot over a conversion (node_kick, levels 0.05, 0.4 and 0.75 V,
extracted), against one LSB of the 0.5 V range. Each comparator closes its input switches only
once its common source is back below 0.1 V, so no reset charge returns to the input.

## Power

| corner | mean power at 2 MS/s, vdd and vref, logic included | source |
|---|---|---|
| tt | 144.7 uW (logic 16.6 uW) | extracted |
| ss_cold | 123.1 uW (logic 13.1 uW) | extracted |
| ff_hot | 365.1 uW (logic 22.7 uW) | extracted |

The converter's testbenches run the logic as RTL behind kit-cell drivers, and its own power is a
transistor run of the synthesised netlist with the same comparator outputs. That run simulates
the kit's cell netlists, which carry no junction areas or wiring, so the logic's figure and the
total read low.

## Area and layout

The flash bank is drawn (layout/guimon_flash.py): 235.4 x 35.5 um, 8,348 um2, against the
plan's 6,000 um2. Its seven comparators abut in one row at a 26.0 um pitch, each input pair a
common-centroid array of two rows with dummy fingers at both ends, and the ladder's eight units
lie side by side with a dummy at each end. DRC (Magic and the kit's KLayout deck) and LVS
(netgen) are clean in signoff/guimon_flash.toml; that DRC does not show the implant enclosure
rules psd.5a and nsd.5a, which the project's own test of the GDS finds met. The string, tap
multiplexer, sampler, coarse comparator and logic are not drawn.

![flash bank](img/guimon_flash_layout.png)

## Logic

guimon_ctrl maps to 129 sky130_fd_sc_hd cells. Through the stock OpenROAD flow (sky130hd,
5 % derate, 16 MHz) it routes with no violations, 3.38 ns of setup slack and
0.093 ns of hold slack at the flow's slow and fast corners, and 3.64 ns and
0.110 ns at the kit's 100 C corners. The fine code is the count of the seven flash outputs
that are high, so k wrong outputs read within k codes.
