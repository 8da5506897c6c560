Model: VCO wake drift measured at the corner
=============================================

Seen
----

The model's VCO drift after a release was a ramp of wake_drift ppm/ns through
zero 4.7 ns after the releasing edge, held at the offset it reached at 6.7 ns
for the rest of the run. The rates were the restart bench's figures of other
commits, typed into model/bench.py for each corner, so the model held -89.7 ppm
at tt and -127 ppm at ff_m40 for the whole relock. At tt that offset cancelled
most of the 125 °C hold leakage, and a lower leakage read as a slower relock.

A copy of the model bench's latency deck at tt (band 12, vi 0.60 V, trim 16,
slip 1, run to 41 ns after the releasing edge, 783.5 CPU-seconds on a loaded
machine, schematic, circuits of commit ea6a288) showed no settled frequency at
its end. Read in runs of 31 tank periods against the mean of the deck's last two runs,
the tank fell from +180.8 ppm at 3.2 ns to +13.7 ppm at 31.3 ns and -4.5 ppm at
37.5 ns, still by about 3 ppm/ns.

Cause
-----

The varactor gates are biased from a divider on vcc of about 200 kΩ with
0.34 pF taps (vg115, vg100, vg085 and vbank). When the tank starts, the taps
are pulled about 4 mV low within the first few nanoseconds, and they recover
through the divider over microseconds. A deck of the VCO with its bias cell
alone, released from its start clamp at 0.2 ns (scratch deck at tt, band 12,
vi and vp 0.60 V, schematic, circuits of commit ea6a288) shows it. The table
below gives vg100 and the frequency against the mean of the deck's last four
runs of 31 periods. The deck ran at a 5 ps largest step to 600 ns
(663.7 CPU-seconds). A 2 ps copy to 60 ns (116.9 CPU-seconds) read about 10 %
more drift over its first 50 ns, so a course is only read at the step of the
latency deck.

.. list-table::
   :header-rows: 1

   * - Time after start (ns)
     - vg100 (mV)
     - Frequency (ppm)
   * - 0 (operating point)
     - 1001.83
     -
   * - 15.3
     - 996.70
     - +427.7
   * - 52.8
     - 998.06
     - +302.8
   * - 102.8
     - 999.18
     - +199.0
   * - 202.8
     - 1000.42
     - +99.3
   * - 402.8
     - 1001.39
     - +23.5
   * - 590.3
     - 1001.70
     - +0.4

The frequency moves by about -70 to -85 ppm for each millivolt that vg100 lies
below its operating point. In standby the
taps sit at the divider's own level, as in the deck's operating point, so
every wake repeats this course. The restart bench cannot see it, because its
restart_frequency compares two wakes at the same time after their release, and
its wake_drift_ppm_per_ns is a slope over 2.7 to 6.7 ns.

Fix
---

The model now follows a measured course (Params.drift_times and
drift_offsets, relative offset against time after the releasing edge,
interpolated, held at its first point before it and at zero after its last).
The model bench builds it at the corner's temperature from two decks of its
own:

- The latency deck at the corner's temperature and trim 16 runs on to 32 ns
  after the releasing edge. Its course is read in runs of 31 tank periods
  from 1 ns after the release, each frequency from a least-squares line
  through the run's crossings, against its last run. The first error is still
  read over the deck's first 14 ns, as at every other trim code.
- A deck of the VCO with coil and bias cell, at the same band, vi and vp and
  at the latency deck's 2 ps largest step, is released from its start clamp
  and runs to 600 ns. Its course is read the same way against the mean of its
  last four runs, which must lie within 1.5 ppm of the four runs before. A
  deck that has not settled fails the bench.

The latency deck's course, which carries the divider chain and output buffer
on the tank, is joined onto the VCO deck's course at the latency deck's last
run, and the VCO deck's course follows beyond it. WAKE_DRIFT is gone. The
loop bench leaves the drift out, because its deck starts with every block on.
The held frequency of a relock case is now vi's change over standby alone,
because the course ends at the frequency the loop left.

The tail of the course beyond 32 ns comes from the VCO without its divider and
buffer loads, which read about 25 % more drift at 9 ns than the latency deck
(scratch decks above, each against its own value at 37 ns). A course that ends
at 600 ns still leaves the taps about 0.1 mV from their level, about 10 ppm by
the sensitivity above.

Results
-------

The model bench at tt (signoff sim of bench model at tt on commit 1b072b8,
model on schematic blocks) ran every deck of its block measurement and then
stopped: its latency deck at 27 °C ended 31.99 ns after the releasing edge,
10 ps short of the course, because the deck's stop was set from the PWL edge
and the course from its 50 % crossing. The deck now runs 0.5 ns past the
course (commit fbb3370). The figures below were rebuilt from that run's own
deck outputs with the bench's code, the latency course read to 31.9 ns, and
the cold starts, relock cases and the restart on transistors at slip 20 and
trim 13 were run on the rebuilt parameters (scratch rerun, same commit, model
on schematic blocks).

.. list-table::
   :header-rows: 1

   * - Time after the releasing edge (ns)
     - Offset from the settled frequency (ppm)
   * - 3.2
     - +516.9
   * - 9.5
     - +408.8
   * - 31.4
     - +319.1
   * - 100.6
     - +182.0
   * - 201.2
     - +89.4
   * - 301.8
     - +44.9
   * - 500.0
     - +7.8
   * - 592.8
     - 0.0

The table below compares the model's figures with the last ones, which held
-89.7 ppm from 6.7 ns on (CI run of .ci/run on commit 12ee2a4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typed-in ramp
     - Measured course
   * - relock_ns
     - 506.3
     - 753.1
   * - cold_lock_us
     - 40.58
     - 40.88
   * - restart_slip_error_ps
     - -12.20
     - -13.56

The slowest case is relock_0_vi_high_dn3, which wakes -23.4 ps from the lock
point with +18.6 ppm held. The eight cases wake -29.4 to -10.6 ps and +18.6 to
+103.4 ppm from lock and relock within 743.8 to 753.1 ns, so the course, not
the start, sets the relock time. Both cold starts end without cal_fail. At the design centre the
same case relocked in 406.2 ns without drift and 815.6 ns with a course built
from the scratch decks above.

The course is taken at the corner's temperature (27 °C at tt), while the
relock cases wake with the restart latency at 125 °C. The bench's measurement
took 68.3 CPU-minutes on a loaded machine, of which 16.1 went to the tail deck
and 10.8 to the latency deck at 27 °C, which took 2.8 without the course.
