Flag bench: ref_pfd timing against clk80
========================================

Seen
----

The first flag deck drove ref_pfd from a copy of the restart cell's two output
inverters on ref. ref_pfd then rose 82 ps after the reference edge at tt, and
the comparisons came before clk80, which tspc_div4 raises 0.31 ns after the
same edge. With the restart cell itself on ref_pfd (trim 16) the delay is
0.50 ns at tt, 0.70 ns at ss_125 and 0.36 ns at ff_m40, so in the synthesizer
every comparison follows its clk80 edge. A deck with the restart cell took
53 s of transient for 27.5 ns at tt against 9 s without it, which would put the
sweep near 20 minutes a corner.

A second version calibrated the copy against the restart cell on the same ref
node and then fed it from a delayed source of its own. The compared errors of
the sweep then sat 1.5 to 2.7 ps above the steps asked for, because the copy's
input edge was faster from a source than from the loaded ref node.

Cause
-----

The delay from ref to ref_pfd is the restart cell's retiming path, which the
output stage alone does not have. In the second version the calibration and
the sweep drove the copy from different nodes.

Fix
---

The calibration deck runs the restart cell on ref_pfd and, beside it, the copy
fed by a source like ref's with the PFD's input inverter as load. Both delays
are taken from the source edges, and the sweep's ref_pfd source is shifted by
their difference. At tt the compared error at zero step is then within 0.4 ps
of zero, and the whole sweep runs without the restart cell.

The remaining difference between a compared error and its step grows with
the error (1.65 ps at a 50 ps lagging step in a scratch deck at tt) and
repeats every four cycles (about 0.4 ps), as the fb divider-by-4 and the PFD
load the input edges. The first comparison after a step can differ from the
next three by as much, so one cycle at no error between the two signs takes
the 80 ps return of fb and is not scored. The bench takes a decision only
within half a step of its step and prints the largest difference as
error_miss_ps.
