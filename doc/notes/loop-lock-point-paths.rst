Lock point: three definitions in three benches
==============================================

Seen
----

A rerun of the loop bench at ss_125 (schematic, 65 minutes) read err_ratio
0.2479 and agree_pct 8.48. Its raw phase error fell from 27 ps to 11.4 ps by
cycle 23 and rose slowly to 12.1 ps by cycle 38. The lock point that the bench
took the error from was 7.17 ps, while the model bench put the lock point on
the loop's own edge paths at 12.97 ps (9.36 ps at tt), and the model released
from the same start settled toward it. err_ratio at ss_125 therefore measured
mostly the gap between two definitions of the lock point.

Cause
-----

The loop bench and the pump bench took the lock point from a deck of PFD,
pumps and filter whose inputs were ideal sources with 30 ps edges through
50 ohm. In the loop, ref_pfd comes through the restart cell's replica path
and fb through cml2cmos, each with its own slew and with the arbiter, the fb
divider-by-4 and vi_mon as loads. The PFD and the switch drivers respond to
those slews, so the offset at the PFD inputs at which vi does not drift
differs by several picoseconds between the two decks. The model bench alone
measured it on the edge paths.

Fix
---

The lock point is measured once, by ``lock_point`` in model/blocks.py, on the
model bench's edge-path deck: restart cell, cml2cmos driven by a 0.4 V CML
source, tspc_div4, PFD, both pumps, filter, vi_mon and the VCO cell off. It is
the fb-minus-ref_pfd offset at vdd/2 at which vi does not drift, found by a
line through two decks 10 ps apart placed around the source delay that puts
fb on ref_pfd. The pump scale (up_scale) is an argument, so the same deck
gives the lock point with 3 % mismatch of either sign. The users are:

* the loop bench, for the 20 ps step, err_ratio, first_error_ps and
  settled_error_ps, at the preset vi;
* the model inside the loop bench, which takes the same two decks instead of
  running its own, and the model bench at vi = 0.6 V;
* the pump bench, for static_offset_ps, static_offset_up3_ps,
  static_offset_dn3_ps and static_offset_worst_ps at vi = 0.6 V, and for the
  spur run, which is now an edge-path deck with +3 % placed at that lock
  point.

The ideal-edge lock deck of the pump bench is removed. The pump bench now
needs restart, cml2cmos, tspc_div4 and vi_mon in its cell list.

Result
------

The pump bench at tt (``signoff sim signoff/pll.toml pump --corner tt``,
commit ab49f25, schematic) gave the figures below beside those of the
ideal-edge deck. The old per-mismatch values are those of the last recorded
run in pump-static-offset.rst, and the worst is that of the CI run of commit
7e898ab.

==========================  ================  ==================
Figure at tt                ideal-edge deck   loop's edge paths
==========================  ================  ==================
static_offset_ps            +5.9              +9.36
static_offset_up3_ps        +2.4              +5.84
static_offset_dn3_ps        +9.3              +12.95
static_offset_worst_ps      +9.41             +12.95
spur_dbc                    -60.8             -60.48
droop_pct                   0.40              0.399
vp_area_mvns_per_ps         5.53              5.40
==========================  ================  ==================

Every static offset moves up by about 3.5 ps, the gap between the two decks,
and the response to 3 % of either sign stays at about 3.5 ps. The names of
the figures are kept, and the static_offset row now judges the lock point that
the loop settles to, so it stays unmet and by more (12.95 ps against 4.5 ps).
The lock point with no added mismatch (+9.36 ps) is the 9.36 ps that the
model bench measured at tt, since both now come from the same decks. The
edge-path decks are heavier than the ideal-edge ones, and the pump bench took
28.3 minutes at tt on a loaded machine, so its limit is 45 minutes.

The loop bench at tt (``signoff sim signoff/pll.toml loop --corner tt -j 1``,
commit 88dda85, schematic, 66.5 minutes on a loaded machine) gave the figures
below beside those of the CI run of commit 7e898ab.

==========================  ================  ==================
Figure at tt                ideal-edge deck   loop's edge paths
==========================  ================  ==================
lock_point_ps               6.16              9.694
err_ratio                   0.079             0.162
settled_error_ps            +1.09             -2.77
agree_pct                   10.56             12.24
first_error_ps              19.94             19.93
==========================  ================  ==================

The preset vi was 0.594 V and the model's path_lock_ps in the same run is the
bench's lock point (9.694 ps). The raw error fell to 6.2 ps below the lock
point at cycle 20 and rose by about 0.15 ps a cycle to 2.7 ps below it at
cycle 41, so at tt the loop has not reached its lock point within 40 cycles,
and err_ratio now shows that tail, which the old lock point hid. The rows
lock_tt, lock and model_agreement stay met. ss_125 and ff_m40 were not run.

Later
-----

The pump bench went back to its PFD-and-pump lock decks with ideal edges for
static_offset and spur. On the edge paths it took 28 minutes at tt against 7,
and its planted fault reruns it at every corner, which took CI past its time
limit. The loop and model benches keep the edge-path lock point.
