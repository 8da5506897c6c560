Restart: ref_pfd replica did not track the release path
=======================================================

Seen
----

At trim code 16 the release edge (start) should leave at the same time as
ref_pfd. The first cut put start 79 ps after ref_pfd (scratch deck
``rs_tt_16_+20.sp``, tt, schematic). Node timing showed the difference in
three places.

Cause
-----

The trim caps hung on NMOS switches. A cap left charged for a long time
before the release crept up to VDD through the switch, while the replica's
caps, toggled every cycle, sat near VDD - Vt, so the release edge carried
more charge. The pull-up stack of each flip-flop output NOR had the reset
PMOS next to the output, and its inner node had discharged in the release
flip-flop but was still charged in the replica, which is reset every cycle.
Last, rel also feeds the pfd_en flip-flop, whose input node is low before a
release, while the replica's matching load was left high from the previous
cycle, which put rep 21 ps ahead of rel.

Fix
---

The trim caps now sit behind pass gates, the reset PMOS is at the top of the
NOR stack, and the replica's dummy input load is grounded between samples.
The pass gates brought the difference from 79 to 32 ps, the NOR stack order
to 27 ps and the grounded load to -1.4 ps at tt. After the trim was resized
the difference at code 16 is -0.9, -0.8 and -1.1 ps at tt, ss_125 and ff_m40.
