Benches: operating point fails at ss_125 and ff_m40
===================================================

Seen
----

In the first whole sign-off run, the vco bench stopped at ss_125 (deck
band_03_40) and ff_m40 (deck band_00_40): dynamic and true gmin stepping,
source stepping and the transient operating point all failed, after the
bench's own reruns with rshunt = 1e9 and itl1 = 300. The pump bench stopped
at ff_m40 in its VCO gain deck (gains) and in one mismatch sample at tt
(deck band_08) with a time step too small at the first picoseconds, on the
branch of the ground source. All these decks hold the VCO with the bias cell
and div23_hs as its load.

Cause
-----

The same as in the loop deck (div-op-convergence): div23_hs in reset leaves
many nodes between junctions that carry no current, and Newton does not find
the operating point of the larger deck. The reruns change tolerances only.

Fix
---

Not made yet. The loop bench solves the divider alone and gives its node
voltages to the whole deck as .ic, which converges at every corner tried.
The vco and pump benches must do the same before their rows at ss_125 and
ff_m40, and the pump_mismatch row, can be judged. Until then those rows stand
in signoff/pending.
