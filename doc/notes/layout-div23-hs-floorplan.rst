Divider layout: fmax of the first floorplan
===========================================

Seen
----

The first floorplan of div23_hs (commit e6b761e) put the four latch slices in
one row, 180 um wide, with the clock coupling capacitors, the output
followers and every bias and reset device in a row under them, and the bias
resistors in a bank at the far right. It passed DRC and LVS. On its extracted
netlist the divhs bench at tt (commit 2807978, first cut of the bench with a
settling time of 14 input cycles) gave fmax_ghz = 10.0. At 11.5 GHz the cell
divided by 2 in every one of 20 periods, so the swallow was lost, and at
10.25 and 10.5 GHz the first swallow came late. The schematic with the same
bench divided without a miscount up to the top of the search, 16.5 GHz.

Cause
-----

Magic extracted 1.10 pF of wiring. The nets that set the speed carried the
most of it, because every slice-to-slice and slice-to-bias net ran the width
of the row.

========= ================ =====================================
Net       Wiring (fF)      Where it ran
========= ================ =====================================
ckp, ckn  74.0, 72.0       180 um side by side, 31.6 fF between
q2p, q2n  56.7, 62.7       to the followers and the far bank
q4p       25.2             from L4 back to L1, 135 um
========= ================ =====================================

Fix
---

The slices became two rows of two, row B mirrored under row A, so both rows
turn their clock tracks to a 22 um gap in which the clock enters through its
coupling capacitors. Each clock net has one metal4 spine from its capacitor's
bottom plate to both rows, 19.5 um (ckp) and 21.1 um (ckn) each way, with its
bias resistor hanging from it, and the two clock tracks of a row are
separated by a vss track. L1 and L4 share a column, as do L2 and L3, so q4p
and q2n cross between the rows beside the slices that use them. The
followers and the gate reference resistors moved over L2, and the
differential partners of the middle and follower channels no longer run side
by side.

On the second floorplan (commit 023db57) the wiring of ckp and ckn fell to
25.2 and 31.8 fF, q2p and q2n to 29.4 and 24.9 fF and q4p to 16.9 fF, and the
divhs bench at tt gave fmax_ghz = 15.5 without a miscount from 11.5 GHz up.

At ss_125 the same floorplan gave fmax_ghz = 11.5 (commits 023db57 and
feb51b0), with the swallow lost from 11.75 GHz up. Hand runs of the bench at
ss_125 on copies of the extraction with the wiring of some nets taken out
located the limit in the modulus path.

======================================= ============ ==========
Wiring taken out                        Extraction   fmax (GHz)
======================================= ============ ==========
none                                    feb51b0      11.5
ckp, ckn                                023db57      11.75
q2n, q4p, q4n, mout_p, mout_n, min_n    023db57      14.0
q4p, q4n                                feb51b0      11.5
q2n                                     feb51b0      12.25
mout_p, mout_n, min_n                   feb51b0      12.5 or more
======================================= ============ ==========

The last run stopped at 13.0 GHz on a time step too small. The middle
channel was then reordered so that the two sides of each output lie four
tracks apart, and the upper channel's two tracks 2 um apart, which brought
the coupling of mout_p to mout_n from 4.1 to 1.2 fF. With q2n also moved out
from under the ckn capacitor, the bench at ss_125 gave fmax_ghz = 11.75
(commit c7e4dc8).
