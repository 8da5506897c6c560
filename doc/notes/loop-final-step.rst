Loop bench: the open-loop run fails on its last time point
===========================================================

Seen
----

The first preset run of the reworked loop bench at tt (signoff sim of bench
loop, schematic) ran the whole 22.375 ns and then stopped with "Timestep too
small; time = 2.2375e-08, timestep = 2.5e-24", naming the reset source
xqs1 of the first divider cell. The same deck failed in the same way without
KLU (8.2 minutes against 4.8 minutes with it), and with the last point of the
reference PWL moved 1 ns past the stop time.

Cause
-----

ngspice tried one more step of a few yoctoseconds at the stop time. The stop
time of 22.375 ns is no whole number of 2 ps steps, and the deck's largest
step is 2 ps, so the last step is cut to what is left. The earlier stop times
of the bench happened to avoid it.

Fix
---

Every transient of the loop bench ends on a whole number of its largest steps
(run in benches/loop.py). The same deck with a stop time of 22.376 ns ran
through with KLU.
