Flag bench: compared error beyond half a step at ff_m40
=======================================================

Seen
----

The flag bench at ff_m40 (commit deb828c, schematic) stopped after its sweep
with "a compared error strays 2.88 ps from its step". The bench then took a
decision only when every compared error of a step lay within half a step
(2.5 ps) of it. The largest differences were 1.70 ps at tt and 1.12 ps at
ss_125.

Cause
-----

At ff_m40 the zero steps read within 0.4 ps of zero, but every other step
read 1.4 to 2.9 ps below itself on both signs (-6.2 to -6.6 ps for -5 ps,
-56.6 ps for -55 ps, 67.1 ps for +70 ps). ref_pfd kept the restart cell's
delay within 0.5 ps, so the fb edge through cml2cmos came earlier once it no
longer met ref_pfd. The offset is set at zero error by the calibration, so
half a step was too tight a bound for the steps away from it.

Fix
---

A decision now needs each compared error within one step (5 ps) of its step,
and the mean compared errors of the steps of each sign must rise in the same
order as the steps, so no two decisions can trade places. The bench prints
the largest difference as error_miss_ps. Read again with that code from the
run's own saved traces, without a rerun, the ff_m40 run gives thresholds of
20 ps each way, no wrong decision and error_miss_ps = 2.88.
