Noise: forced-tank deck without an operating point at ss_125
============================================================

Seen
----

In the CI run of .ci/run on commit 12ee2a4 the model bench at ss_125 stopped
in noise_vco_phases_0, the first forced-tank deck of the jitter estimate.
Dynamic and true gmin stepping, source stepping and the transient operating
point all failed, so the bench gave no model row at that corner. The same
deck had run at every corner with the load clamp.

Cause
-----

The steering start clamp adds four nodes (startb, start_h, steer, vfloor)
whose levels the deck's nodeset, taken from the bias cell alone, did not
hold. With start high, steer must settle one Vbe up on vfloor while xqs
shares the tail with the forced core, and Newton did not find that state
from zero.

Fix
---

model/noise.py gives those nodes a nodeset in every forced-tank deck (startb
at 0, start_h at vcc, steer and vfloor at 0.78 V). A copy of the failing deck
with these nodesets ran every noise analysis. The whole bench at ss_125 then ran
through (signoff sim of bench model at ss_125, commit 0f10fa3, schematic), with
jitter 0.1204 ps and the other model rows as the CI run of 12ee2a4 had printed
them.
