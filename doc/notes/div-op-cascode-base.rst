2/3 cells: forcing cascodes on the rail stop the operating point
================================================================

Seen
----

At the head of the op branch the vco bench stopped at tt as well as at
ff_m40. At tt (signoff sim vco, run folder build/sim_vco_tt0, schematic) every
reset-held band-end deck failed its operating point on every rerun, band_00_40
first. Newton, dynamic and true gmin stepping, source stepping and the
transient operating point all failed. The same deck converged by dynamic gmin
stepping with div23_hs replaced by 20 fF. div23_hs alone in reset, with an ideal
100 uA bias and a static clock, needed true gmin stepping at tt and source
stepping at ff_m40, so no one method served the whole deck.

The whole loop deck (synth and divchain on transistors, the loop bench's
preset0 deck with the chain's .ic lines removed and plain ``op``) failed at
every corner. The nodes that ngspice named (bank nodes of the VCO, nodes of the
restart cell, the chain and the bias core) changed from corner to corner.

Cut down further, a single latch failed dynamic gmin stepping with nothing
but its tail NMOS, the forcing pair xqf and the forcing cascode xqu. It passed
with the xqu collector straight on vcc, with the xqu base 0.3 V
below vcc, with an ideal tail, or with self-heating off in xqu.

Cause
-----

Each latch has a forcing cascode xqu whose base was tied to vcc and whose
collector is a latch output, one load resistor below vcc. In reset the forcing
pair pulls the whole tail through it, so its collector sits 0.3 V below its base
and the device works with its collector junction forward biased. Under gmin
stepping the output nodes are pulled far below vcc, the collector junction of
every xqu then conducts from the rail through the base, and the self-heating
model receives a device deep in saturation. Newton cannot follow that path,
and ngspice stops in the first steps of dynamic gmin stepping.

The warning "The temperature limiting function received NaN" comes from the
first iterate of every deck with self-heating HBTs, decks that converge
included (the VCO with bias and outbuf alone prints it too). It is not the
failure itself.

Fix
---

The xqu bases of all four latches of div23_hs and div23_ls now sit on vcu, an
rppd divider at 0.88 vcc (50 uA, 0.15 pF to vcc), level with the latch outputs
in reset. In reset the xqu collector junctions now sit at 0.01 to 0.03 V
instead of 0.3 V, and the forcing pair xqf keeps 0.29 to 0.30 V of Vce at
every corner (div23_hs alone, 100 uA bias).

Plain ``op`` with ngspice's default settings then converged in every deck
tried (hand decks, schematic):

============================================ ======== ======== ========
Deck                                         tt       ss_125   ff_m40
============================================ ======== ======== ========
div23_hs alone in reset, 100 uA bias         dynamic  dynamic  dynamic
vco bench, bands 0 and 31 at vi 0.40, 0.80   dynamic  dynamic  dynamic
vco bench, chain decks (band 31, band 0)     dynamic  dynamic  dynamic
whole loop deck, no .ic on the chain         dynamic  dynamic  dynamic
============================================ ======== ======== ========

Dynamic means dynamic gmin stepping. div23_hs still divides by 2 and by 3 at
11.5 and 14 GHz at ss_125 with 0.36 V p-p a side and 20 fF on each output,
with the same output swing as before (664 mV differential by 2, 675 mV by 3
at 11.5 GHz).

The vco bench then ran through at every corner with all 74 decks converging by
dynamic gmin stepping and every row met (vco-design). It needed KLU at ff_m40
for one deck (vco-bench-op-ff).
