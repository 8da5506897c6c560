TSPC divider: reset release and clock stage two
===============================================

Seen
----

In the first cut the reset opened a series PMOS above the third stage of each
toggle cell, and that PMOS was driven by the inverted reset, so it was off in
normal running (scratch deck ``tspc_tt_320.sp``, tt, schematic). The cells
toggled only through charge left on the floating output nodes. With the
polarity corrected, out still rose 0.17 ns after rst fell whenever ref was
high at that moment, instead of on a ref edge.

Cause
-----

During reset with the clock high the precharged node y of each cell was
evaluated low, so the pull-up of the output stage was on and the output rose
as soon as the reset let go. The second cell was clocked by the inverted first
output, which held its clock high during reset, so the same happened there.

Fix
---

Reset now cuts the pull-up of the first stage and grounds node x, so y stays
precharged and no node fights another. The second cell is clocked by the
first output through two inverters, low during reset. The first output edge
now follows the first ref edge after release by 0.33 ns at tt.

The deck also stopped with "timestep too small" at a clock edge while a
dynamic node was above VDD; a maximum step of 2 ps avoids it.
