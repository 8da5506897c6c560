Loop bench: model and transistor traces of unequal length
=========================================================

Seen
----

In the CI run of .ci/run on commit 7e898ab the loop bench at ss_125 stopped
after it had printed its loop figures (err_ratio 0.2479): writing the model's
phase error beside the transistor loop's failed, because the closed run gave
41 compared cycles and the model 42. The rows lock, model_agreement and
wake_first_error then had no value at ss_125.

Cause
-----

The closed run stops 0.6 ns after its last reference edge, so whether the
last fb edge is compared depends on the corner's lock point and delay. The
bench wrote both traces as columns of one file, cut to the model's length.

Fix
---

Both traces are cut to the shorter one before they are written. The
agreement itself already needed only cycles 1 to 40, which both hold. With
the mended code, that run's own transistor trace and model parameters at
ss_125 give agree_pct = 8.48, computed without a rerun.
