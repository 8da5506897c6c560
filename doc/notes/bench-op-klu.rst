Benches: KLU misses the operating point of whole-core decks
============================================================

Seen
----

In three sign-off runs, whole-core decks stopped with dynamic and true gmin
stepping, source stepping and the transient operating point all failed under
KLU: the vco bench's band_00_40 at tt and the loop bench's first preset at
ss_125 (commit e176588, with the divider's header and the steering clamp), the
loop bench's second preset at ss_125, which differed from the first only in
its .ic of vi, 0.5603 against 0.5650 V (commit ceb2aee, steering clamp alone),
and the loop bench's preset and closed decks at tt (commit d535e2c, neither). The same decks converged by dynamic gmin
stepping on the sparse solver, and with KLU once one block was changed back.

Cause
-----

Newton's first iterate from zero gives NaN in the self-heating of the HBT
models (doc/notes/vco-bench-op-ff.rst), and where the fallbacks then stop
depends on the order KLU factors the matrix in, which moves with any change of
the netlist. No block has a second state: the bias cell alone finds one
operating point in every enable state at every corner and crossing.

Fix
---

benches/spice.py runs a deck whose operating point KLU misses once as an .op
on the sparse solver, gives that point back to the KLU deck as .nodeset and
keeps KLU for the transient; only if that still fails does the deck run on the
sparse solver. Each such rerun prints a comment line in the bench's output and
keeps the first log as NAME_klu.log. The failing preset deck at ss_125 reached
its transient this way (KLU with the nodesets converged by dynamic gmin
stepping).

Later
-----

With the extracted div23_hs in place, the model bench's latency deck at tt
and -40 °C found no operating point with KLU, on the sparse solver, or with
1 Gohm shunts (signoff sim of bench model at tt on commit 8a41492). A DC sweep
of temperature from 27 °C to -40 °C on the same deck converged at both points
by dynamic gmin stepping (scratch copy of the deck). A deck away from 27 °C
whose operating point the sparse solver misses now takes the sweep's last
point as .nodeset (benches/spice.py, with tests), first with KLU and then on
the sparse solver.

In the CI run of .ci/run on commit db11a75 (schematic div23_hs without its
former estimated wire loads) the settle deck of the restart and power benches
at tt missed its transient operating point on every path: the sparse .op of
the deck converged, KLU with its nodesets failed, and so did the sparse
solver alone, so both benches stopped. The same deck on the sparse solver with
the .op's nodesets converged by dynamic gmin stepping (scratch copy of the
deck). benches/spice.py now gives those nodesets to the sparse rerun too, and
runs the deck on the sparse solver alone only after that (tests in
tests/test_spice.py).
