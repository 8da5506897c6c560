Output buffer: output pair above 1.6 V Vce at ff_m40
====================================================

Seen
----

With the base bias at 0.58 vcc, a hand deck (schematic) of the VCO driving outbuf into
100 ohm (band 12, vi = 0.60 V) gave 555 mV differential peak-to-peak at
9.93 GHz at tt, and Vce = 1.66 V on the switching pair at ff_m40 (1.48 V at
tt).

Cause
-----

At ff_m40 the loads are lower in value and the collectors sit near 2.0 V,
while a Vbe of 0.93 V pulls the emitters down. The emitter also dips at each
crossing of the input.

Fix
---

The base bias went to 0.64 vcc, which lifts the emitters by 0.15 V. The same
deck then gave 1.51 V at ff_m40 and 1.32 V at tt, with the tail at 1.02 V and
0.85 V. The swing was 551 mV at tt, 629 mV at ff_m40 and 457 mV at ss_125.
The base-collector junction reaches 0.58 V forward at ff_m40 at the top of the
input swing.
