Pump bench: each mismatch sample ran the whole bench
====================================================

Seen
----

In the CI run of .ci/run on commit 7e898ab each of the ten pump_mismatch
samples at tt ran the whole pump bench and took 7.6 to 9.4 minutes, while the
row reads only mismatch_pct, the DC match of the integral pump at mid-range.

Cause
-----

The bench ran the same steps in the nominal run and in each sample.

Fix
---

signoff runs a command bench once for each corner and once for each sample,
and sets SIGNOFF_SEED to the sample's seed only in a sample run (it is empty
in the nominal run). A sample run is judged only on the rows that have
samples, so it may print fewer figures. With SIGNOFF_SEED set, the pump bench
checks its cells, runs the DC current deck with no added mismatch, and prints
ii_up_ua, ii_dn_ua and mismatch_pct. A failed deck or an unread sweep still
ends the run with a non-zero exit, as in the nominal run.

The samples no longer give the spread of the lock point under device
mismatch (a sigma of 6.2 ps at tt in pump-mismatch.rst), because no row reads
it.

Result
------

``signoff sim signoff/pll.toml pump --corner tt -j 1`` on commit ab49f25
(schematic) ran the nominal bench and then the ten samples in 4 to 6 seconds
each (the bench's own wall_s 3 to 6 s), about 50 seconds for all ten against
about 85 minutes before. mismatch_pct ranged from -1.29 to +1.36 % with a
sigma of 0.76 %, and 3 sigma about the mean is 2.43 % against 3 %, as before.
