# Comparator reset kicked the input pin

**Seen.** Each comparator closed its input switches about 0.6 ns after its clock rose, while
its clamp (nfet_01v8 0.42 / 0.15 um) took about 3 ns to pull the common source cs down from vdd.
The charge that the pair's channel had put on the isolation capacitors during the decision went
back onto hold with the sampler open, and from there to the vin pin. flash_delay's cs_close_v
(below) read 1.81 V on the extracted bank of that comparator at tt: cs had not yet left vdd.

**Cause.** The switches closed on clk and ckd alone (ckd is clk through four gates), so nothing
waited for cs. While cs is still above the gates by a threshold, the pair's channel exists and
holds the floating gates up. Closing the switches then shares that common-mode step with hold.

**Fix.** The last stage of the clock delay is a nor of c3 and cs (guimon_cmp_det), so ckd rises,
and the switches close, only once cs has fallen below the nor's trip point. Its nfets are three
times the width of its pfets, so cs must come close to the nfet threshold, and all four devices
are at L = 0.3 um so that the slow rising edge gives the clamp time to finish. The clamp is 1 um
wide. On clk falling nothing changes: clk opens both switches first, and the tail turns on when
ckd falls, through the nor's nfet on c3, one gate delay after the switches.

flash_delay prints cs_close_v, cs of comparators 1 and 7 at the instant their inp switch gate
(iso) rises through mid-supply after fclk rises, the worse of a cycle at 0.03 V and one at 0.8 V
common mode. The row cmp_reset_cs in signoff/guimon_flash.toml holds it under 0.1 V at every
corner. On the extracted bank (`signoff run signoff/guimon_flash.toml -j 2`, with the latch of
docs/notes/cmp_offset.md):

| corner | cs_close_v | flash_decision |
|---|---|---|
| tt | 0.54 mV | 2.32 ns |
| ss_cold | 0.35 mV | 4.26 ns |
| ff_hot | 10.9 mV | 2.11 ns |

ff_hot is closest because its gates are fastest after the trip point. With the nor's devices at
L = 0.15 um the development bench of the comparator alone (not kept) read 41 mV there on the
schematic, and a 2 um clamp did not help, because the switches then closed sooner.
