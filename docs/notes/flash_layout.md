# The drawn flash bank: slower decisions and an input coupling that moves hold

The bank is drawn by layout/guimon_flash.py (seven comparators abutted in one row, the ladder on
its side at the left, a channel of met2 tracks from the taps to the comparators' inn, the AND
gate at the right). DRC (KLayout deck and Magic's full rules), LVS (462 devices, 15 ports) and
the capacitance extraction pass: `signoff run signoff/guimon_flash.toml --only drawn`. The bank
measures 235.4 x 30.0 um, 7,061 um2, against the plan's 6,000 um2: each comparator came out at
26.0 x 24.0 um and the ladder's units are 33.6 um long. Two failures were found on the extracted
netlist.

## Decision time

**Seen.** flash_delay at ss_cold: 7.78 ns on the extracted bank, 4.53 ns on the schematic
(`signoff sim signoff/guimon_flash.toml flash_delay --corner ss_cold`, with and without
`--schematic`); cmp_delay, the locked row's bench, 7.70 ns at ss_cold against 5 ns.

**Cause.** A rising decision of comparator 7 at ss_cold: rst falls 0.8 ns after fclk, dp and dn
cross 0.85 V 2.6 ns later, op crosses 0.85 V 3.2 ns after that, q follows in 0.7 ns. The drawn
wiring adds 20.5 fF on cs, 11.6 fF on dp and dn, 9.8 fF on op and on and 9.1 fF on rst, against
the 2 fF a node the schematic assumed. Removing each node's wiring from the extracted netlist
(ngspice on a copy of the run) gave -0.53 ns (cs), -1.0 ns (dp, dn), -0.87 ns (op, on) and
-0.32 ns (rst, ckd). Device changes on the same netlist: tail 6 to 12 um -0.7 ns; latch pfets
in lvt (L 0.35 um) -0.7 ns; both with the latch nfets doubled, 6.57 ns; half the wiring on dp,
dn, op, on and cs alone, 5.59 ns; both together, 4.94 ns.

**Fix.** Open. Both are needed: a comparator whose latch row sits next to the pair (the dp and
dn risers now climb 12 um from the pair to the latch) and stronger latch and tail devices.

## Coupling between the isolated inputs

**Seen.** conv08 at tt on the extracted bank read 0.74375 V as 60 (ideal 59), and 0.16875 V and
0.28125 V one low (signoff sim conv08, tt, one run). Hold was 0.7431 V at the sampling edge and
0.7534 V when the flash fired: it rose by 1.6 to 3.6 mV during each coarse decision.

**Cause.** The extraction gives 4.6 to 5.2 fF between each comparator's ip and in, mostly the two
met1 gate lines of the common-centroid pair, which run side by side 0.26 um apart across the
array. While the flash is in reset its ip sits on hold, and its in follows each trial window
(fwin in the low halves of phases 0 to 2). Seven such couplings move hold by about 1.4 % of the
window's travel, 9.6 mV for a move from window 0 to window 7. A vss strip between the two
capacitors' top plates changed the coupling only from 5.17 to 4.64 fF.

**Fix.** Open: a grounded met1 line between the ip and in gate lines, which needs the channel
between the pair's two rows widened by about 0.5 um.
