Reset pulse longer than 150 ps
==============================

Seen
----

With the output chains sized for the pump switch loads, the PFD testbench at
tt (pfd_tb, 250 fF on up and upb, 120 fF on dn and dnb) gives up and dn pulses
of 234 to 240 ps at lock, against the planned 150 ps. The pulse width follows
the phase offset linearly (a 20 ps offset changes the width difference by
18 to 26 ps).

Cause
-----

The reset loop is the four-input NAND on the latch nodes, the enable NAND, one
inverter and the three-input output NAND, followed by output chains whose
rise and fall times are 40 to 60 ps with the real loads. Two stages of delay
in the loop were removed (three inverters gave 300 ps), so the rest is the
gate and output delays.

Tried
-----

Moving en into the latch and output NANDs removed the enable NAND and the
inverter and gave 205 ps, but the width difference then grew to 35 to 48 ps for
a 20 ps offset, so that version was not kept.

Fix
---

The enable NAND and its inverter left the loop: the reset is now one gate on
the four latch nodes with en folded in, as two mirrored stacks. Without more
delay the output chains passed the pulse only in part, so two small inverters
follow it. ub and db are now low for about 205 ps at tt, and the switches
conduct for about 195 ps at tt, 280 ps at ss_125 and 135 ps at ff_m40
(switch-pair testbench, schematic). A shorter pulse needs the output chains
out of the pulse width, which pump-static-offset.rst describes.
