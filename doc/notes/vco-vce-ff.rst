VCO: core Vce above 1.6 V at ff_m40
===================================

Seen
----

The hand deck (schematic) at ff_m40 (band 0, vi = 0.80 V, ideal 200 uA
reference) gave a differential amplitude of 1.48 V peak and Vce = 1.70 V on
both core HBTs, with 1.55 V on the tail. At tt the same deck gave 1.46 V.

Cause
-----

Q = 12, a cold Vbe of 0.93 V and the highest band together give the largest
swing. The common emitter follows the upper base only in part, so the device
that is off sees the tank peak less the emitter level, and the sum of core and
tail Vce is set by the tank peak. The tail current also rose at ff_m40,
because the mirror reference was an rppd and the emitter resistors rsil
(vco-mirror-ratio).

Fix
---

A 34 ohm rsil was placed in series with the tail collector, and the mirror
reference became an rsil. A tail reduced by a sixth met
1.6 V at ff_m40 but left 0.21 V differential peak at ss_125 in band 31, so the
ratio stays at 30. The final deck gives at most 1.43 V on the core, 1.43 V on
the tail and 1.50 V on the follower tails at ff_m40, and 0.38 V differential
peak at ss_125 in band 31.
