Bias: Brokaw core latched with saturated HBTs
=============================================

Seen
----

The first core drove a PMOS common-source stage from the collector of xq1 and
took vbg from its drain. In a temperature sweep of the operating point at tt
(scratch deck ``bias_temp.sp``, schematic) vbg was 1.188 V at 27 °C and
1.205 V at 60 °C, and jumped to 1.94 V at 90 °C and 125 °C. In that state the
emitter of xq2 sat at 1.16 V and both collectors at 1.17 to 1.31 V, so both
HBTs were saturated.

Cause
-----

The collectors sat one PMOS Vsg below VCC, only about 0.25 V above the bases.
Once the core saturates, the mirror diode carries almost no current, the
saturated xq1 keeps the gate of the output PMOS low, and the output keeps the
bases high. This is a second stable state of the loop, not a convergence
artefact, and a start-up kick can land in it.

Fix
---

An NPN follower (xqf) now drives vbg from the collector of xq2, so the
collectors sit one Vbe above vbg and cannot fall below the bases. The follower
collector feeds the PMOS diode that is mirrored to every output, which keeps
every current equal to k vbg / rb. Series resistors in the collectors (xr_c1,
xr_c2) hold Vce below 1.4 V at ff_m40. The sweep from -40 to 125 °C shows a
single solution.
