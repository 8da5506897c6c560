Restart: the integral pump's dump node collapses at wake
=========================================================

Seen
----

In the restart bench (signoff sim of bench restart at commit f4f7ef8, schematic)
the dump buffer tracked vi in standby, with po 7 mV above vi at tt. Within 5 ns
of wake the dump node, and po with it while hold was still asserted, fell to
0.02 to 0.06 V. Hold is released 15 ns after wake, and the bench printed the
figures below. At tt the release step is about -120 ppm of frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - dump_offset_mv
     - vi_release_mv
     - dump_wake_mv
   * - tt
     - -522.5
     - -2.36
     - -533.5
   * - ss_125
     - -374.9
     - -1.65
     - -511.5
   * - ff_m40
     - -545.6
     - -2.00
     - -497.4

A hand deck of the bias cell and cp_int alone, with the PFD outputs held in
reset and en raised with en_rf (scratch deck ``cpw.sp``, tt, schematic), shows
the cause. The NMOS gate vgn settled 5 ns after wake, while the PMOS gate vgp
took about 50 ns to fall from vdd to 0.75 V, and dump came back to vi only
100 ns after wake.

Cause
-----

In standby en parked vgp at vdd, and on wake only the 100 µA of the PMOS
reference (xpr1, xpr2) pulled the gates of the reference and the three output
sources (800 µm² of gate) down to their operating point. Until then the down
source sank up to 300 µA more than the up source delivered into dump, against
the 40 µA tail of the dump buffer. The references also ran from icp_i, which
the bias cell switches with its RF group and which takes 3 to 11 ns to settle,
so neither side could be faster than that. This is the integral pump's
counterpart of bias L4.

Fix
---

The pump's references now run from ihold, which the bias core keeps on in
standby, so vbn and vbp (the source gates) and both cascode gates keep their
operating point through standby. The pump is switched off by pass gates between
its dump-side switches and the dump node, which the PFD selects while it is
held in reset. The output side of the switches and its headroom are untouched,
and icp_i returns through a diode and is no longer used.

At wake the source devices pass from triode (no current, drain at the rail)
into saturation. Without correction this pulled vbp down by 48 mV and vbn up
by 58 mV, and both currents nearly doubled for 10 ns. Extra reference width
(xprx, xnrx) joins in standby only and parks both gates that far the other way,
as the bias cell does for its RF group. A 150 fF capacitor on the NMOS dump-side
node evens out the charges that the two sides exchange with dump when the pass
gates close. The dump buffer's Miller zero moved onto its output pole (7 kohm
instead of 1 kohm), which damps its recovery.

The PMOS reference keeps 100 µA, because its NMOS copy (xnb1) and its source
device (xpr1) set the up/down matching. Their areas, and so the spread of
mismatch_pct, are those of the first cut. The NMOS reference runs at ihold
(40 µA) and cancels from the up/down ratio.

Standby cost
------------

The PMOS reference stays on in standby. Because the parking width lowers vbn,
its NMOS copy carries less than its 100 µA run current there. A DC deck of
cp_int alone in standby (``sb.py``: en = 0, hold = 1, vi = 0.59 V, 40 µA into
ihold, icp_i off, schematic) gives the supply currents below, the 40 µA of
ihold included.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut (851e52f)
     - Commit 1ef453c
     - Added power
   * - tt
     - 103.0 µA
     - 125.5 µA
     - 27 µW
   * - ss_125
     - 102.8 µA
     - 126.7 µA
     - 27 µW
   * - ff_m40
     - 104.1 µA
     - 125.6 µA
     - 27 µW

The restart bench's standby_power_mw reads 3.779 mW at tt against 3.844 mW at
f4f7ef8. The fall lies outside cp_int and was not traced. In run, icp_i (100 µA from vcc, 0.25 mW) is wasted in the diode
xid until the bias cell stops supplying it.

Attempts
--------

The wake hand deck (``wake.py``: bias cell with its level shifters, cp_int and
the filter, PFD outputs held in reset, en and en_rf raised together, hold
released 15 ns after wake, schematic) measured each attempt.

1. Output sources switched at their source terminals, references from ihold,
   NMOS sources 3.2 um and PMOS sources 1.6 um long to keep the matching of a
   40 µA reference. In standby the sources floated to about a threshold above
   their gates, and at wake the step of the source nodes kicked vbp up through
   the gate capacitance of the outputs. The up current stayed below 60 % for
   30 ns and within 1 % of the down current only after 100 ns (tt). Not kept.
2. References from ihold, outputs switched at their cascode gates, which were
   joined at wake to cascode bias nodes held on 5 pF. The held nodes jumped by
   45 mV and recovered over 30 ns, the source gates were kicked by 28 and
   35 mV, the currents overshot by 40 % and the two came within 1 % of each
   other only 54 ns after wake (tt). Joining the cascode lines straight to the
   reference nodes slowed the PMOS turn-on to 5 ns and left 160 µA of
   difference 1 ns after wake. Not kept.
3. The design above. Its wake figures are given in the results below.
4. Extra width on the dump buffer's tail and sink (7 um and 14 um), joined in
   standby only. The parked vbn had left both at about 0.53 of their run
   current, so the buffer's output gate had to move by 50 mV at wake. In the
   wake deck of pump-prop-wake.rst (hold set throughout, schematic) dump came
   within -0.05, -8.0 and +6.0 mV of vi 14 ns after wake (tt, ss_125,
   ff_m40), against -20.5, -29.4 and -9.1 mV, but within 2 mV only after 52.7,
   43.1 and 40.6 ns, against 25.8, 63.7 and 19.0 ns. The buffer then rang with
   the settling of the source currents (a period of about 40 ns at tt), and up
   and down came within 1 % of each other after 25.3, 8.6 and 28.2 ns against
   18.1, 6.4 and 24.0 ns. Not kept.

Results
-------

The table below gives the wake hand deck for the committed cell. Settling is
counted from the en edge to the last instant outside the tolerance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
   * - up and down within 1 % of each other
     - 18.5 ns
     - 15.2 ns
     - 21.4 ns
   * - dump within 2 mV of vi
     - 25.7 ns
     - 61.7 ns
     - 25.2 ns
   * - dump - vi 14 ns after wake
     - -20.7 mV
     - -29.7 mV
     - -20.0 mV
   * - vi step at a release 15 ns after wake
     - -0.10 mV
     - -0.32 mV
     - +0.30 mV

The first cut took about 100 ns for both (tt). The currents are read in the
drains of the cascodes, so they include the charging of p2 and n2 while dump
moves. What remains is the dump buffer's own recovery: the charges exchanged at
wake push dump 13 mV (33 mV at ff_m40) up within 2 ns, and the buffer then
undershoots by 20 to 30 mV before it settles, which drags the two branch
currents apart by up to 6 % at tt, 4 % at ss_125 and 18 % at ff_m40 during the
first 15 ns.

The restart bench (signoff sim of bench restart at commit 1ef453c,
schematic) gives the figures below, against those of commit f4f7ef8 in the
Seen section. Its release stays 15 ns after wake, before the restart edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
   * - freq_error_ppm
     - +74.05
     - +51.53
     - +205.04
   * - vi_step_mv
     - +1.836
     - +1.009
     - +4.456
   * - vi_release_mv
     - -0.096
     - -0.307
     - +0.284
   * - dump_offset_mv
     - -20.46
     - -29.77
     - -18.22
   * - dump_wake_mv
     - +0.41
     - -12.91
     - +0.52
   * - vp_step_mv
     - -0.996
     - -0.224
     - +0.528
   * - hold_leakage_pa
     - 66.55
     - 6.24
     - 383.87
   * - wake_drift_ppm_per_ns
     - +8.25
     - +6.36
     - -10.94
   * - latency_shift_ps
     - +0.50
     - +89.57
     - -20.64
   * - standby_power_mw
     - 3.779
     - 3.119
     - 4.596
   * - run_minutes
     - 17.24
     - 13.68
     - 21.53

The release step is now within 0.2 mV at tt, 0.31 mV at ss_125 and 0.28 mV at
ff_m40, and dump tracks vi within 2 mV in the run window at tt and ff_m40 but
sits 12.9 mV below it at ss_125. freq_error_ppm did not improve,
because setting hold at the end of the first run window now steps vi by about
+1.6 mV (pump-hold-entry.rst), a step that the collapsed dump node used to hide.
The hold-node leakage explains +20 ppm at tt, +2 ppm at ss_125 and +101 ppm at
ff_m40 (restart-hold-leakage.rst). The tt and ff_m40 runs shared the machine
with each other and with benches of other cells, and ss_125 ran after them. A
first ss_125 run of commit d5df2bd stopped in its standby deck with a time step
too small at 17.8 µs, in the HBT xqfn of cml2cmos.

Open
----

Three targets are unmet. The up and down currents come within 1 % of each
other 15 to 21 ns after wake against 10 ns, and dump comes within 2 mV of vi
25 to 62 ns after wake, so at the release 15 ns after wake it is still 20 to
30 mV off. A release that waits for 2 mV would have to come 26 ns (tt), 62 ns
(ss_125) and 25 ns (ff_m40) after wake, after the restart edge at 25 ns, which
the loop cannot accept, so the bench keeps its release at 15 ns. The release
step meets 0.2 mV at tt only, and dump_wake_mv misses 2 mV at ss_125. The next step is a faster dump buffer, whose
tail and output currents also run in standby, or a wake that exchanges less
charge with dump.

freq_error_ppm is 52 to 205 ppm against 10 ppm, set by the step when hold is
set and by the leakage.
