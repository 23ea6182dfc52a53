# Hold droop after the window jumps across the string

## Failure

The hold bench gained five frames with the source still: two at 0.74375 V (window 7), then
0.06875 V (window 0), 0.00625 V and 0.79375 V (window 7 again). With the circuit as it was, the
first conversion after each jump moved hold further than hold_droop allows
(`signoff sim signoff/guimon.toml hold --corner C`, schematic sampler, extracted bank):

| corner | 0.06875 V after 0.74375 V | 0.79375 V after 0.00625 V | 0.00625 V after 0.06875 V |
|---|---|---|---|
| tt | 1.93 mV | 0.75 mV | 0.56 mV |
| ss_cold | 2.02 mV | 1.62 mV | 0.66 mV |
| ff_hot | 2.14 mV | 1.21 mV | 0.68 mV |

The codes stayed right. Only the first frame after a jump was affected, and the next frame at the
same window read about a third as much.

## Cause

The seven flash comparators' tap-side isolation capacitors (in of xc1 to xc7) were off the
ladder from phase 5 until the first coarse evaluation, so every conversion started with them on
the previous frame's final window. They rejoin the ladder in each coarse evaluation and from
phase 3 on, and after a jump from window 7 to window 0 each of them slews down by about 0.7 V
while hold is held. The flash's own input switches keep hold on each comparator's ip until the
flash fires, and the drawn bank couples each in to its own ip by 0.52 fF and to the next
comparator's ip by 0.14 fF (the extraction). Seven such couplings against the 1.8 pF or so that
hold carries in a conversion move hold by about 2.6 mV per volt of swing, and 3 mV at ff_hot.
The earlier pedestal probe's "hold settling after each coarse decision with a 15 ns time
constant" is the same effect: the capacitors charging through the ladder during each coarse
evaluation (docs/notes/pedestal.md).

## Fix

guimon_adc drives the flash's ton and coarse_iso inputs through an or gate each, with sel_lo4
as the other input. The capacitors therefore follow the ladder whenever the window is 4/5, which
is from phase 5 to the end of phase 0, and every conversion starts with them on window 4/5
whatever came before. The swing during a conversion is at most 0.4 V (to window 0) and 0.3 V (to
window 7), the same in every frame at a level. The window never rests on 4/5 in phases 1 and 2,
so the capacitors are still off the ladder while the SAR moves the window. sel_lo4 falls in the
same logic step as the window leaves 4/5 at phase 1, as fwin did before, and the coarse
comparator is in reset then.

## Attempts

| attempt | change | tt | ss_cold | ff_hot | pedestal_span, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| as before | capacitors off the ladder in tracking | 1.93 mV | 2.96 mV (2.02 mV on hold_droop's frames) | 2.14 mV | 2.73 / 1.92 / 2.78 mV |
| 1 | or with smp: the capacitors follow the ladder while the sampler tracks | 1.35 mV | 3.73 mV | 1.44 mV | 2.19 / 1.44 / 2.22 mV |
| 2, kept | or with sel_lo4 | 1.57 mV | 2.74 mV (1.74 mV on hold_droop's frames) | 1.73 mV | 2.17 / 1.43 / 2.19 mV |

Each figure is the worst droop over all eleven frames of one `signoff sim` run per corner, six
runs side by side on this machine, except where a figure names hold_droop's own frames.
Attempt 1 let taps_on fall at the sampling edge. taps_on couples to hold by 0.26 fF and to each
ip by 0.08 fF in the bank, and at ss_cold the comparators' input switches spread the charge over
about 3 ns, so the reference 1 ns after the edge moved by about 0.9 mV and every frame at ss_cold
read about 1 mV more. With sel_lo4 nothing on the flash switches at the sampling edge.

The kept circuit moves hold by -1.5 to -1.7 mV by the flash decision in every frame at window 0,
where the circuit before moved it by about 0.5 mV when the previous frame was at window 0 too.
This is now the largest droop at every corner (0.00625 V and 0.06875 V). The pedestal's span
falls by about 0.5 mV at every corner because the spread at the flash decision no longer depends
on the previous frame, but it stays over 1 mV. The spread left at the flash decision, -1.35 to
+0.82 mV at tt, follows the swing from window 4/5 to the final window (-0.4 to +0.3 V).

rejoin_vlo reads 0.072 mV at ss_cold (0.119 mV before). With coarse_iso_tied applied it reads
1.86 mV, against 8.00 mV before: the capacitors now sit on window 4 before phase 0, and the
phase 1 move from 4 to 2 gives the largest pull (docs/notes/rejoin.md).

## Left open

The two frames at 0.74375 V with the source still read 2.74 mV at ss_cold (2.96 mV before), in
hold_droop_rest, a row of the project's own. That is not the tap-side capacitors: hold moves
-2.6 mV between 1 and 3 ns after the sampling edge, while the sampler's charge spreads from the
hold capacitor to the eight comparators' isolation capacitors through their minimum input
switches, which conduct least near 0.74 V at ss_cold. The reference 1 ns after the edge catches
it half way. The row stands in signoff/pending.

## Cost

The hold bench now simulates 6.2 us instead of 3.7 us. In the `.ci/run` of this change each
corner took 890 to 1,021 s, on a machine that ran every unchanged bench 1.9 to 2.5 times slower
than the one that recorded 280 to 318 s for the 3.7 us deck (README, Time of the benches). The
circuit change itself costs no time: on the eleven-frame deck, six runs side by side, the kept
circuit took 939 / 975 / 1,004 CPU-seconds at ff_hot / ss_cold / tt against 1,021 / 1,160 /
1,083 for the circuit before, and conv08 at tt read the same codes and 144.7 uW.
