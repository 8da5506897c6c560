cml2cmos: slow edges from the level shift
=========================================

Seen
----

The first cml2cmos took the input through a follower, a 6 kohm shift
resistor bypassed by 24 fF, and the comparator. Driven from a 320 MHz CML
source with 40 ps edges (hand deck cml_tt, schematic), out had 10 to 90 %
edges of 58 ps and a delay of about 200 ps, and the shifted input sp took
300 ps from 10 to 90 %.

Cause
-----

The 24 fF bypass carried only part of the edge past the resistor against the
comparator's gate and the NMOS source drain. The rest of the step followed the
6 kohm time constant.

Fix
---

The bypass capacitors went to 0.1 pF, the inverter chain to three stages
tapered by about three, and the comparator tail to 300 uA. out then had
46 ps and 39 ps edges at tt, 65 and 56 ps at ss_125, and 34 and 29 ps at
ff_m40.
