Proportional pump: dump falls to ground at wake
===============================================

1 Seen
------

cp_prop parked its source gates at the rails in standby, as the first cut of
cp_int did, and had not been measured at wake. A wake deck (scratch deck
``wake.py``, described in section 4) shows the same failure as cp_int's first
cut. Within 6 ns of en_cp the down sources carry 450 uA while the up sources
are still off, and dump falls to 0.02 V. It comes back within 2 mV of vp 49 to
98 ns after en_cp, and at 25 ns it is still 0.03 to 0.32 V low.

2 Cause
-------

icp_p belongs to the bias cell's RF group, so it is off in standby and
returns 3 to 11 ns after en_rf. The NMOS gate line follows it through its pass
gates within about 6 ns. The PMOS line starts at vdd, and only the 100 uA of
the PMOS reference pulls the gates of the ten output sources and the cascode
line down, which took about 15 ns after icp_p had returned. The dump buffer, whose
own bias returns with icp_p, cannot absorb the difference, so dump collapses,
and its recovery from the rail is set by the buffer's slew.

3 Fix
-----

The PMOS gate line is parked in standby near its run voltage by a replica at
the reference's current density (10 um at about 10 uA through 75 kohm of
rhigh, 12 uW), instead of at vdd. A switch in the drain of the reference
cascode (xprs) opens in standby, so that the reference adds no current to the
parked line, and the pass gates between the reference and the output gates
are gone. The cascode line stays tied to the gate line through its resistor,
so the cascodes conduct in standby and the up sources pull dump to vdd, where
they are in triode and carry nothing.

At wake the up sources follow whatever the down sources draw while dump is
above vp, so the two currents rise together and dump comes down from vdd
instead of collapsing. The buffer's zero resistor is 4 kohm instead of
1 kohm, which damps its recovery.

4 Attempts
----------

The wake deck holds the bias cell with its level shifters, the PFD held in
reset, both pumps, the filter, vi_mon and the VCO switched off on vp and vi.
It starts from the standby operating point with hold set, and en_rf and
en_cp rise together at 2 ns. The currents are read in the drains of the
cascodes (xp2, xn2) and averaged over 0.5 ns, because trapezoidal ringing
alternates them by up to 10 uA from step to step. The match time is the last
instant after en_cp at which (up - dn) over their mean differs by more than
1 % from its value over 95 to 99 ns, and the dump time is the last instant at
which dump is more than 2 mV from vp.

The first rows and every attempt marked "within 1 %" use the first form of
the match (up and dn within 1 % of each other), which cannot pass where the
static mismatch of cp_prop exceeds 1 % (1.74 % at ff_m40). The table below
gives every attempt at tt (schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Match
     - dump within 2 mV
     - dump - vp at 14 ns
   * - none (commit 3f221fe)
     - 26.0 ns (within 1 %)
     - 65.2 ns
     - -512 mV
   * - PMOS line shares charge with a 1.0 pF capacitor parked at vss
     - 30.5 ns (within 1 %)
     - 60.1 ns
     - -255 mV
   * - the same with 1.5 pF
     - 69.1 ns (within 1 %)
     - 86.2 ns
     - +445 mV
   * - the same with 2.2 pF
     - 83.6 ns (within 1 %)
     - 99.6 ns
     - +489 mV
   * - output gates parked by the replica, pass gates kept
     - 13.5 ns (within 1 %)
     - 57.3 ns
     - -293 mV
   * - the same with a 60 uA buffer tail
     - 23.1 ns (within 1 %)
     - not within 100 ns
     - -132 mV
   * - whole PMOS line parked by the replica, 8 um xprs
     - 25.4 ns
     - 46.1 ns
     - -14 mV
   * - the same, 40 um xprs and a diode catch from dump to vp
     - 26.0 ns
     - 46.5 ns
     - -6 mV
   * - cascode line cut from the gate line and parked at vdd, dump tied to vp
     - 29.6 ns
     - not within 100 ns
     - -311 mV
   * - whole PMOS line parked, 40 um xprs, 4 kohm zero (kept)
     - 23.7 ns
     - 49.4 ns
     - -5 mV

Charge sharing lands the PMOS line within reach only for one capacitor at one
corner, and either side of it dump collapses one way or the other. With the
pass gates kept, the reference node sits at vdd in standby and kicks the
parked line up by 60 mV at wake, so the down side still leads. Cutting the
cascode line lets the down side lead by the time the cascode line needs to
come down, and the switch in the reference path moved the final mismatch to
-1.45 %. The 8 um xprs raised the up current by 0.6 %.

5 Results
---------

The wake deck gives the figures below for the committed cells (commit
c4bbf3f, schematic), with cp_int's in the same runs beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
   * - cp_prop match
     - 23.7 ns
     - 26.6 ns
     - 23.0 ns
   * - cp_prop dump within 2 mV of vp
     - 49.4 ns
     - 76.8 ns
     - 39.2 ns
   * - cp_prop dump - vp at 14 ns
     - -4.8 mV
     - -8.7 mV
     - +44.1 mV
   * - cp_prop dump - vp at 25 ns
     - -65.9 mV
     - -101.1 mV
     - -53.8 mV
   * - cp_prop final mismatch
     - +0.63 %
     - +0.22 %
     - +1.86 %
   * - cp_int match
     - 18.1 ns
     - 6.4 ns
     - 24.0 ns
   * - cp_int dump within 2 mV of vi
     - 25.8 ns
     - 63.7 ns
     - 19.0 ns

Before the change the same deck gave dump within 2 mV of vp at 65.2, 97.7 and
49.4 ns, and dump 512, 534 and 436 mV below vp at 14 ns. The final mismatch
was +0.49, +0.03 and +1.74 % in the pump bench, so the 40 um xprs still adds
about 0.1 %.

6 Open
------

Both pumps miss 25 ns at some corner. cp_prop matches within 26.6 ns at worst,
but its dump node overshoots by 54 to 101 mV on its way down from vdd and
settles 39 to 77 ns after en_cp, later than cp_int's 19 to 64 ns. The next
step is a dump node that does not start at vdd, which needs the cascodes off
in standby and a cascode line that comes down as fast as the NMOS gate line,
or a standby current for the reference. The bias cell keeps icp_p off in
standby, so the latter must come from the bias cell or from a new port.
