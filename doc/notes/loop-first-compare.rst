Loop bench: a feedback edge reaches the PFD before the first compared edge
==========================================================================

Seen
----

In the first whole sign-off run (CI run of commit 57d83f4, tt, schematic) the
loop bench read a first phase error of 40.0 ps instead of the planned 20 ps.
Right after the PFD was enabled, vp fell from 0.60 to 0.04 V and vi fell by
55 mV, and the error grew to 87 ps before the loop pulled it back at about
2 ps a cycle. err_ratio was 1.96.

Cause
-----

The bench moves the reference edges after the restart so that the first
compared reference edge lags the chosen divider edge by 20 ps. The chosen
divider edge was the second one after the release, but the falling reference
edge of the release cycle was left at its place. restart raised pfd_en on
that falling edge, 0.7 ns before the first divider edge, so the PFD took that
edge and held dn high for a whole reference period. An earlier cut, which
compared the first divider edge, shortened the release cycle instead and read
24.3 ps, because the matched reference path is 4.3 ps faster after a short
high phase.

Fix
---

The falling edge of a stretched reference cycle must be placed half a period
before the next rising edge, so that pfd_en rises after the divider edge that
is not compared and half a period before the compared one. This is the wake
sequence of the design itself: the first edge compared must come from the
first whole reference cycle after pfd_en. The change is to the bench stimulus
only (reference_pwl in benches/loop.py). It is not committed yet, because the
whole sign-off run that would judge it takes longer than was left, so
lock_tt, lock and wake_first_error stand in signoff/pending with the figures
of the run above.
