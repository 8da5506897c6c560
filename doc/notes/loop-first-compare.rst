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

The falling edge of a stretched reference cycle is placed half a period before
the next rising edge (reference_pwl in benches/loop.py), so that pfd_en rises
after the divider edge that is not compared and half a period before the
compared one. This is the wake sequence of the design itself: the first edge
compared comes from the first whole reference cycle after pfd_en. The change
is to the bench stimulus only. In a rerun of the loop bench at tt with the
corrected stimulus, outside CI, on the cells and header of the CI run of
57d83f4 (schematic), the first error was 20.6 ps and err_ratio 0.94, with a
mean error of 18.4 ps over cycles 36 to 40 (45 min).

The error then stayed between 18 and 21.6 ps for all 42 cycles and fell by
only about 0.1 ps a cycle, where the designed loop would take off about 11 %
a cycle. Either the lock point of the transistor loop sits near +20 ps at the
PFD inputs, or its gain is far below design. The first run shows that the
pumps do act, so the next step is to measure the static offset of the whole
loop at lock and the vp step per compared picosecond. lock_tt stays unmet.
