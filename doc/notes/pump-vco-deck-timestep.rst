Pump bench: VCO decks stopped in their first femtoseconds
=========================================================

Seen
----

In the first whole sign-off run the pump bench stopped at ff_m40 in its VCO
gain deck, and in one mismatch sample at tt in its band deck, with "Timestep
too small". At ff_m40 the gain deck of band 22 (hand run of the bench's own
deck, schematic) reproduces it: the step fell to 1e-24 s at 17.6 fs, with the
trouble on vss#branch. Bands 14 to 21 ran through, so which deck failed
depended on the band that the search chose.

Cause
-----

Every supply of the deck was returned to the net vss, and vss was tied to
ground only through a 0 V source. No current returns to ground through that
source, so its branch current is the residue of milliampere currents that
cancel at vss. Its convergence test (abstol 1 pA) then fails as soon as the
capacitive currents grow, and a shorter step makes them grow further.

Fix
---

The pump decks tie vss to node 0 and return the supplies there. The band 22
deck then runs through, as it also does with the supplies returned to ground
and the 0 V source kept, which confirms the cause. Nothing else in the deck
(step, tolerances, gmin) was changed.
