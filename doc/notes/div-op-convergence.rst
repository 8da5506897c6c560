Divider chain: operating point fails in reset
=============================================

Seen
----

A deck of divchain and cml2cmos in reset with plain ``op`` (hand decks
op_old_cml_*, schematic, 100 uA bench sources on the bias inputs, the clock
held at 1.6 V) converged at tt and ss_125 only through true gmin stepping and
failed at ff_m40, where dynamic and true gmin stepping, source stepping and the
transient operating point all failed with NaN on every node. With tspc_div4
added on the cml2cmos output it failed at tt and ss_125 as well. In the vco
bench at ss_125 (signoff sim vco at ss_125, schematic, before the fix) both
chain decks failed their first operating point and ran only on the rerun with
rshunt = 1e9, and the first sign-off run stopped at ss_125 and ff_m40
(bench-op-convergence).

In reset the 50 uA clock-bias device of every cell had 1.35 V across drain and
source at tt and 1.44 V at ff_m40.

Cause
-----

While rst is high, frc takes the whole tail of each latch away from the clock
pair. The emitter nodes of the upper pairs (ud, uh) then sit between base-emitter
junctions of the data and hold pairs and the collector of the clock pair, none
of which carries current. The same holds for the emitters of the reset cascodes
(x1, x2), whose sources are switched off in reset, and for y2 while p is low. In
operation the forcing cascode emitter uf is left the same way. Such a node is
set only by junction leakage and by gmin.

ngspice's first Newton iterate from zero gives NaN in the HBT models of these
cells ("The temperature limiting function received NaN"), so dynamic gmin
stepping fails at its first step and true gmin stepping, which adds gmin across
the junctions only, has to carry the deck. A node with no path of its own makes
that fail too. tspc_div4 has three such nodes a stage in reset (r, a and b,
between off MOSFETs), and the PSP devices take no junction gmin, so with the
TSPC in the deck true gmin stepping failed even where the chain alone went
through.

The clock-bias device's drain sat at vcc - Vbe - 0.35 V with nothing between
it and vcb.

Fix
---

Every latch of div23_hs and div23_ls has three bleeds, hv NMOS of 0.3 by 3 um
with the gate on vcb, from ud, uh and uf to vss. They carry 5.4 uA at tt,
3.3 uA at ss_125 and 10 uA at ff_m40 and add well under 1 fF to the latch nodes.
A first cut with 50 kohm rppd from ud and uh to the tail converged as well, but
each resistor put about 5 fF on the emitter nodes, and the chain divided by 30
for 31 at 12.2 GHz at ss_125 with 0.36 V p-p a side (31 before). A 50 kohm
resistor from uf to ud made it divide by 30 at 11.5 GHz. With the NMOS bleeds
the chain divides by 31 at 11.5 and 12.2 GHz at that corner, as before.

x1, x2 and y2 have 100 kohm rppd to vss. The lower resistor of each frc and
frcp divider went from 170.93 to 199.7 um so that frc stays near 0.76 vcc with
the x bleed. A 0.35 V rppd now sits in the drain of the clock-bias device.
tspc_div4 grounds r, a and b of both stages in reset.

The plain operating point of divchain and cml2cmos in reset then converged at
every corner without options, .ic or uic (hand decks op_K_cml_*, schematic).

======== ================================
Corner   Method that converged
======== ================================
tt       true gmin stepping
ss_125   Newton from zero
ff_m40   source stepping
======== ================================

The largest voltage across any thin-oxide device of the chain in reset or over a
divide-by-31 transient is vdd, on the rst and p switches. The clock-bias device
sees 1.17 V at ff_m40, the tails 1.09 V at tt. The cml2cmos output inverters
reach 1.32 V from drain to source at ff_m40 at the edges of out (1.26 V
supply).

In the loop
-----------

The loop bench used to solve the chain and cml2cmos alone and hand their node
voltages to the whole deck as .ic. With the forcing cascode bases of
div-op-cascode-base, the whole loop deck finds its operating point by dynamic
gmin stepping at tt, ss_125 and ff_m40, tspc_div4 included, so the loop and
restart benches no longer carry that workaround.
