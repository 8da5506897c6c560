Divider header: the standby transient stops on floating nodes
=============================================================

Seen
----

With the header in the cells, the restart bench's settle deck inside the
power bench found its operating point in run and then stopped 0.936 us into
standby with a time step too small at the clock pair of div23_hs (signoff
sim of bench power at tt on commit 2b360bb, schematic). Up to that point the
core drew 0.53 mA from vcc in standby.

Cause
-----

With vcr at vss, vcb and ibias of every cell fall to vss, so the emitter
bleeds, the tails, the followers' sources and the clock-bias device are all
off. The upper emitter nodes (ud, uh, uf), the tails, vcb and the clock inputs
of div23_hs, the followers' source nodes and ibias are then left between
junctions and off devices, with no DC path, while the standby deck takes
steps of up to 200 ns.

Fix
---

Each cell has twenty hv NMOS clamps (w = 0.3 um, l = 3 um, as the bleeds),
gated by enb, from those nodes to vss. They are off in run, where enb is at
vss, and in standby they hold the nodes at vss, where no current flows.
