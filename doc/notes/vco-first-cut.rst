VCO: first tank cut too fast and too large
=========================================

Seen
----

The first cut had a 0.60 nH coil, a 10 fF bank unit and no fixed capacitor.
The hand deck (schematic) at tt (ideal 200 uA reference, 30 fF loads on the buffers, band
16, vi = vp = 0.60 V) oscillated at 14.56 GHz, and the bank ends sat at 17.2
and 12.9 GHz. The differential amplitude was 1.40 V peak, the core HBTs reached
Vce = 1.81 V and the emitter-follower tails 2.01 V.

Cause
-----

The fixed tank capacitance (HBTs, buffers, varactors, coil substrate) was about
140 fF differential, a third of what 9.9 GHz needs with that coil. The high
tank impedance gave a large swing, and the follower tails hung straight off
out_div, so their collectors followed the tank peak.

Fix
---

The coil went to 0.40 nH, a 280 fF MIM capacitor was placed across the tank and
the bank unit grew to 26 fF (4.2 um square) with wider switches. A 600 ohm rppd
now sits between each follower output and its tail collector. The same deck
then gave bank ends of 10.9 and 8.8 GHz and a core Vce of 1.51 V at tt.
