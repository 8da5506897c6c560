Divider layout: first DRC run of div23_hs
=========================================

Seen
----

The first drawing of div23_hs in layout/div23_hs.py matched its schematic at
once (97 devices and 13 ports), but the kit's KLayout deck reported five
rules: pSD.b (28 places), LU.b (2), LU.d1 (1), M3.b (10) and
metal3_pin_Offgrid (8).

Cause
-----

The npn13G2 PCell draws its pSD 3.35 um either side of the emitter, so at a
7.0 um pitch neighbouring HBTs left a 0.30 um pSD gap against the 0.31 um
rule. A substrate tap placed beside the first follower merged with that HBT's
own active ring, which the deck then read as one tap reaching more than 6 um
beyond its contacts, and the bias NMOS at the left end lay more than 20 um
from any tap. Via pads 0.4 um wide on 0.3 um metal3 tracks left notches
between neighbouring pads of one net, and port labels at the middle of a
track fell off the 5 nm grid.

Fix
---

The HBT pitch became 7.1 um in the slices and in the bias row. The tap moved
clear of the HBT rings and a second tap went beside the bias NMOS. Every
metal3 track is now as wide as the via pads (0.4 um) on a 0.8 um pitch, and
labels are rounded to 10 nm. The second run (commit e6b761e) was clean, and it has stayed
clean through the second floorplan.
