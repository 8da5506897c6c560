mod_offset: floating stack nodes stop the settle deck
=====================================================

Seen
----

With mod_offset in synth, the power bench stopped on the restart bench's
settle deck at tt (signoff sim of bench power at tt on commit 056537a,
schematic). Dynamic and true gmin stepping, source stepping and the transient
operating point all failed, the last at the bias cell's core transistor. The
same deck found its operating point by dynamic gmin stepping with the cells of
that commit and mod_offset left out (p0 on n0, p1 and p2 on vdd), and also
failed with mod_offset and the divider cells as they were before the header.

Cause
-----

With m0 = m1 = 0 and n0 = 1, two nodes of mod_offset sit between two off
devices: the PMOS stack of the borrow gate (b0a) and the NMOS stack of p2
(p2n). PSP devices take no junction gmin, so such a node has no DC path, as
with tspc_div4 in reset (doc/notes/div-op-convergence.rst).

Fix
---

Every node between two series devices of mod_offset (twelve) has an rhigh of
w = 0.5 um, l = 200 um (about 0.65 Mohm) to its own rail. The settle deck then
found its operating point by dynamic gmin stepping (scratch copy of the deck,
tt). The bleeds draw at most about 2 uA each from vdd when their node follows
the other rail.

Later
-----

With the chain's all-zero reset state the cell's first-cycle flag clears as
div_rst falls, so m0 and m1 have no effect (doc/notes/div-reset-first-count.rst).
The cell was therefore taken out of synth and of the cell library again, and
p0 to p2 are back on n0 and vdd, so that no bench runs a cell that does
nothing. Its netlist stands in the history of this note. It goes back into the
mode path once a reset state with a whole first count is found.
