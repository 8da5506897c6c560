VCO bench: band-end operating point fails at ff_m40
===================================================

Seen
----

With the bleeds of div-op-convergence and div23_hs held in reset for the
operating point, the vco bench ran at tt and ss_125 but stopped at ff_m40 in
band_00_40 (signoff sim vco at ff_m40, schematic). Dynamic and true gmin
stepping, source stepping and the transient operating point failed on every
rerun, and band_00_80 and band_01_80 needed the last rerun. The first sign-off
run stopped in the same deck with the cells before the fix.

Cause
-----

ngspice's first Newton iterate from zero gives NaN in the self-heating of the
HBT models ("The temperature limiting function received NaN"), so both kinds of
gmin stepping fail at their first step of 10 mS. The same deck of band_00_40
converged at once by dynamic gmin stepping with the VCO, bias cell and outbuf
alone (div23_hs replaced by 20 fF), and with div23_hs in place but its HBTs
given selft=0. It failed with the div23_hs of the first cut as well. More gmin
steps (gminsteps=20), fixed source steps (srcsteps=30) and a gmin factor of 3
did not help.

The divider alone at ff_m40 reaches its operating point only through source
stepping (div-op-convergence), and with the VCO and bias cell in the deck that
no longer converges.

Fix
---

Not found. Turning self-heating off would change the device model and is no
fix. The rows of the vco bench at ff_m40 stay pending.
