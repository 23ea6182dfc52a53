# Tap ends inside their implant

**Seen.** The kit's rule psd.5a (psdm encloses diffusion or tap by 0.125 um, but at a butting
edge) was broken in four places of build/gds/guimon_flash.gds: both ends of the and gate's vss
tap (x = 231.0 and 234.4 um, y = 6.77 um) and the outer ends of the comparator row's logic-row vss
tap (x = 47.0 and 229.0 um, y = 35.72 um). The sign-off's DRC, Magic and the kit's KLayout deck,
passed the bank; tests/test_layout_implants.py, run on the same GDS, lists the four.

**Cause.** layout/guimon_flash.py drew the p tie's tap to the cell's edges, flush with its psdm,
so that abutting cells would join tap to tap. Between two comparators the neighbour's psdm covered
the joint, but at the end of a row, and on both sides of the lone and gate, the tap's end was the
implant's edge, with no enclosure.

**Fix.** The p tie's tap stops 0.2 um short of each cell edge, as the n tie's always did, while
the psdm and the met1 rail still run to the edges and join the neighbour's. The vss contacts and
the rail are unchanged; the joints between comparators are now 0.4 um gaps in the tap under a
continuous rail. tests/test_layout_implants.py finds no psd.5a, nsd.5a or bare diffusion on the
GDS that `make layout` writes.
