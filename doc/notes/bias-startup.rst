Bias: start-up stuck at 0.66 V at ff_m40
========================================

Seen
----

A supply ramp of 2 µs (scratch deck ``bias_start_ff_m40.sp``, schematic) left
vbg at 0.656 V for the whole 20 µs run, while tt and ss_125 started.

Cause
-----

The kick was an hv NMOS follower from VCC into the collector node c2, so it
could lift c2 only to about VCC - Vgs, which leaves vbg near 0.66 V and the
core bases at 0.57 V, below Vbe at -40 °C. The kick was also released by an
hv NMOS on vbg, whose threshold at ff_m40 is about the same 0.66 V.

Fix
---

An hv PMOS (xmp_kick) pulls c2 towards VCC, and the kick is released by a
copy of the xq1 current (xmp_done), which flows only when the core runs. All
three corners now start, and vbg settles within 2 µs of the end of the ramp.
