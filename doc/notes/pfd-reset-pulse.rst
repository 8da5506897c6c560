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

Consequence
-----------

The static offset with 3 % up/down mismatch scales with trst. The pump bench
gives 9.3 ps at tt and 15.2 ps at ss_125, against the planned 4.5 ps.
Shortening trst needs faster latch and output NANDs (wider stacks) or a reset
taken from a replica of the output chain.
