Logic: a wake a whole VCO period off was followed one code a wake
=================================================================

1 Seen
------

The logic bench case slip_wake_late trims channel 1 to slip 19 and delay 10,
then moves the restart latency by one VCO period (100.8 ps) in standby, as a
die does when it warms through the temperature at which the chain's first
counted tank edge changes. The first compared error of that wake (fb edge
less reference edge at the PFD) was +96.3 ps with wide set, and the refresh stepped the delay from 10 to 9, so
the next wake started at +89.9 ps. The case slip_wake_early, on channel 0
with the period taken off, gave -106.7 ps and then -100.4 ps.

2 Cause
-------

The refresh moved the delay by one code (6.3 ps) at every wake, whatever the
size of the error. A first edge a whole period off therefore took about 16
wakes to follow, each of them starting about 100 ps from lock.

3 Fix
-----

trim_search watches the synchronised phase flag from DETECT_FROM of each
wake. When wide is high in two clk80 cycles in a row, the refresh at that
wake moves the slip by one in the direction of early and keeps the delay
code. At slip 0 with early, or at slip 31 without it, the delay is stepped
as before.

One wide cycle is not enough. The flag's threshold lies about 25 ps beyond
the reset pulse, well below half a VCO period, and the 30 ps step of the case
trim_drift sets wide on its first comparison. A whole slip there would leave
the edge about 70 ps early. The table below gives how many comparisons in a
row kept the flag high after wakes of the model at its design centre with the
latency moved in standby (first error taken from the lock point).

=======================  =====================
First error (ps)         Wide comparisons
=======================  =====================
+26                      1
+41, -49                 4, 5
+56, -63                 5, 6
+100, -107               8
=======================  =====================

A clk80 cycle holds four comparisons, so five wide comparisons always reach
two cycles in a row and a single one never does. Between about 30 and 55 ps
the result depends on where the first comparison falls in the clk80 cycle.
An error in that band can then be slipped to the other side and back at
every wake, so after two whole slips in a row the next wide wake steps the
delay instead. A count that changes and changes back at the next wake still
gets both slips.

With slip 31 the second wide cycle is taken at the end of WAKE cycle 14. The
refresh moved from cycle 15 to 16 so that it keeps a cycle to spare.

The table below gives the logic bench on the RTL before and after the change
(make logic-bench, RTL around the model at its design centre, cases of
commit d6db791 in both columns).

=================================  ======================  ======================
Figure                             RTL of ea6a288          RTL of d6db791
=================================  ======================  ======================
slip_wake_late, codes after wake   (19, 9)                 (20, 10)
slip_wake_late, next first error   +89.9 ps, wide          -4.5 ps
slip_wake_early, codes after wake  (19, 21)                (18, 20)
slip_wake_early, next first error  -100.4 ps, wide         -2.3 ps
relock_flag_ns                     321.9                   321.9
relock_settle_ns                   443.7                   443.7
=================================  ======================  ======================

The trim_end cases now expect a whole slip wherever the model's flag, taken
once a clk80 cycle, was high in two cycles in a row before the refresh. The
search of trim_end_low ends at slip 12 and delay 31, 339 ps early, and the
next two wakes now take slips 11 and 10 with the delay kept (238.6 and
137.8 ps early) instead of stepping the delay one code each.
