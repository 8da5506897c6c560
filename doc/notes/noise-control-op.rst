Noise: the control deck with the pumps off finds no operating point at ss_125
=============================================================================

Seen
----

In the CI run of .ci/run on commit dc3cc56 the model bench at ss_125 stopped
its jitter estimate in noise_control_off (the VCO's control side with both
pumps held off): dynamic gmin, true gmin and source stepping failed, and the
transient operating point ended in "timestep too small" at the bias cell's
core transistor xbias.xq1. The same deck with the pumps on converged in
1.5 CPU-seconds, and at tt and ff_m40 both decks converged. The deck had
changed with the thick-oxide integral varactors and the new cp_int.

Cause
-----

The bandgap has a second, degenerate solution, and from the deck's own
starting point Newton falls towards it. The VCO decks of the same estimate had
met this before and start the bias cell from the operating point of
noise_vco_bias.

Fix
---

Both control decks now take the same .nodeset on every node of the bias cell,
from noise_vco_bias, so they wait for that deck. A copy of the failing deck
with the nodeset added converged in 1.9 CPU-seconds (against 45.6 failed).
Copies of the tt and ff_m40 decks with the nodeset give output and input
noise spectra within 1e-6 of the decks without it (scratch runs on the CI run's
own header and cells).
