Divider chain: divide by 30 for 31 at ss_125 and 11.5 GHz
=========================================================

Seen
----

With a 0.2 V level-shift resistor after each output follower, the chain
divided by 31 from 8.0 to 10.3 GHz at ss_125 but by 30 at 11.5 GHz (hand
deck cr_ss_125_11.5_15, schematic, 100 steps a cycle). The first cell alone,
with min tied to its own out_n, divided by 3 up to 14 GHz at the same corner.

Cause
-----

min of the first cell comes from L3 of the second cell, which is clocked by
the first cell's out. The loop from a clk edge through L2, the follower and
its shift resistor, the second cell's L3 and back to the first cell's L3 must
close within about one input cycle. The 0.2 V shift at 0.4 mA put 500 ohm in
series with the second cell's clock pairs and pushed the loop past 87 ps.

Fix
---

The shift resistors were removed and the followers drive the clock pairs
directly. The resistor in series with each follower's NMOS source went to
0.65 V, which keeps that drain below 1.2 V at ff_m40. The chain then divided
by 31 at 11.5 and 12.5 GHz at ss_125 and failed first at 13.5 GHz.
