Flag bench: run time above 5 minutes
====================================

Seen
----

The flag bench took 7.96 minutes at tt (commit edbe8a1), 7.50 minutes at
ss_125 (commit 9adf3c8, 7.36 minutes of ngspice CPU time) and 9.1 minutes at
ff_m40 (commit deb828c) against the 5 minutes a corner it was planned for.
The machine's load average was about 10 on 8 cores in these runs. Nearly all of the time is the sweep deck, about
480 ns of transient.

Cause
-----

The deck is bound by device evaluation at every time point, not by the
solver (the first calibration deck at tt spent 15.3 s of its 16.9 s loading
the matrix). A 60 ns cut of the ss_125 sweep deck took 46.7 s of transient with a
largest step of 20 ps.

Tried
-----

Three changes were timed on the same 60 ns cut, one deck each.

==========================================================  ==============
Change                                                      Transient (s)
==========================================================  ==============
none (largest step 20 ps)                                   46.7
largest step 50 ps                                          39.0
pumps and filter replaced by 250 fF and 120 fF              44.5
as above, and cml2cmos replaced by two inverters            37.9
==========================================================  ==============

A 50 ps step also moved the compared error of the first calibration deck at
tt by 2.3 ps against a 20 ps step (1.1 ps between 10 and 20 ps), which is
half of a 5 ps step. The last two rows give up the loop's own load on up and
dn and the loop's fb path, which the bench exists to keep.

Fix
---

Open. The bench keeps the 20 ps step and the loop's paths, and its entry in
signoff/pll.toml allows 20 minutes. None of the changes above brings it under
5 minutes.
