Divider header: the gate node stops the operating point
=======================================================

Seen
----

With the standby header in div23_hs and div23_ls, driven by an hv inverter
from en, divchain and cml2cmos in reset with bench bias sources and the clock
held at 1.6 V found no operating point at tt (scratch deck, schematic).
Dynamic and true gmin stepping and source stepping failed at the clock pair
of div23_hs. The deck converged by true gmin stepping with the header's gate
tied to vss, or with the header replaced by an rsil resistor.

Cause
-----

enb reaches only PSP devices (the inverter and the header's gate), which take
no junction gmin, so the node had no conductance of its own while ngspice
stepped gmin. A wider inverter NMOS (20 um) did not help.

Fix
---

enb has an rhigh of w = 0.5 um, l = 200 um to vss. The deck then converged by
true gmin stepping, as before the header. The chain draws 15.4 uA from vcc in
standby, most of it in the four resistors (divchain in standby, tt, scratch
deck on commit 056537a).

Later
-----

The header, the standby clamps and the en port were taken out of the cells
again before sign-off. With them and the VCO's steering start clamp together,
the loop bench's preset deck at ss_125 and the vco bench's band_00_40 deck at
tt found no operating point (dynamic and true gmin stepping, source stepping
and the transient operating point all failed, with singular matrices named
at xdiv.vcbd and xs.xdiv.x3.uf1). The same two decks, copied from that run
with only the cells swapped, converged by dynamic gmin stepping with the old
divider cells and the new VCO, and with the new divider cells and the old
VCO. Standby power stays pending until a header is found that leaves every
deck's operating point to Newton.

The header and clamps went back into the cells without the steering clamp.
The vco bench at tt met every row with the figures of the cells without the
header, and the power bench read standby_mw = 2.077 at tt (signoff sim of
benches vco and power at tt on commit 2b19a4f, schematic), but the restart
edge stopped following the trim (doc/notes/div-header-trim.rst), and the
header was taken out again.
