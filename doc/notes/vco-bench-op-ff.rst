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

Three attempts before the cause was found are recorded above: more gmin steps,
fixed source steps and a larger gmin factor. Turning self-heating off would
change the device model and is no fix.

The cause was the forcing cascodes of the 2/3 cells, whose bases were tied to
vcc (div-op-cascode-base). With those bases at 0.88 vcc, band_00_40 at ff_m40
converges by dynamic gmin stepping with ngspice's default settings, and so do
the band ends and chain decks at tt and ss_125.

Band 5 at ff_m40
----------------

With that fix the first run at ff_m40 (signoff sim vco, run folder
build/sim_vco_ff, schematic) stopped in band_05_40, with every method failed
and the trouble named at xbias.xq1. band_05_80 and bands 0 to 4 and 6 went
through. The deck is sensitive to the order in which the sparse solver meets
the devices rather than to a node without a path. Each of these single changes
made it converge by dynamic gmin stepping:

- self-heating off in any one of xq1, xq2 or xqf of the bias core (diagnostic);
- xq1 written as eight instances instead of m=8;
- an ideal 0.3 V or 0.4 V step in series with the xqf collector, either way
  (diagnostic);
- KLU in place of the default sparse solver, with the circuit unchanged.

The bias follower xqf works with its collector 0.29 V (tt), 0.26 V (ss_125)
and 0.23 V (ff_m40) below its base, since its collector is the master PMOS
diode at vcc less one Vsg. This is the kind of state that stopped the 2/3
cells, but moving its collector in either direction helped equally, so it is
not shown to be the cause. The bench now runs its decks with KLU, as the whole
loop deck does, and this remains open for the bias cell.
