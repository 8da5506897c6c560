Restart: wake in the logic's own order
======================================

Seen
----

The restart bench now takes the order and timing of standby entry and wake
from pll_seq itself (doc/notes/restart-bench.rst). In that order en_vco, en_rf
and en_out rise on the wake edge, and en_cp, the hold release and req follow
two clk80 cycles later, so the release comes 34.35 ns after wake and the
first comparison about 12.5 ns after the pumps are enabled. The figures at tt
(signoff sim of bench restart at commit 0477618, schematic) are given below.
They are the figures of today's divider and VCO start.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Aim
   * - first_compared_error_ps (closed wake, five comparisons)
     - -1135.25
     - within 8 ps after the trim
   * - compared_error_5_ps
     - -1036.29
     -
   * - vi_change_5_mv, vp_change_5_mv
     - -95.32, -373.05
     -
   * - restart_latency_ps (open wake, trim 16)
     - -636.96
     -
   * - latency_shift_ps
     - -0.66
     - within 5 (restart_repeat)
   * - freq_error_ppm
     - +84.08
     - within 10 (restart_frequency)
   * - vi_step_mv
     - +1.92
     -
   * - dump_wake_mv
     - -20.27
     -

The closed wake of the bench run did not finish before the end of this
round. The closed-wake figures come from the bench's closed-wake deck run
alone from the same run's standby state, cut to five comparisons, and so the
bench's own vi_change_20_mv and vp_change_20_mv are not yet measured.

Cause
-----

The first fb edge after the release comes 1.14 ns ahead of ref_pfd, because
the divider chain leaves reset part way into its count
(doc/notes/restart-latency-range.rst). The trim cannot reach it, so the loop
starts its first comparisons more than a nanosecond from the lock point. The
dn pulses of the first five comparisons pull vi down by 95 mV and vp by
373 mV while the error closes by only 99 ps. The frequency error
after standby follows vi's step through the integral gain and is mostly the
hold leakage (doc/notes/restart-hold-leakage.rst), as before the change of
order. dump is still 20 mV off vi in the run window, because cp_int's dump
buffer needs longer than the two clk80 cycles from wake to the hold release
(doc/notes/restart-pump-wake.rst). At tt the two identical wakes restart within
a picosecond of each other.

Fix
---

Open. The divider and the VCO start are being changed elsewhere. The restart
bench reruns these figures on the new cells in whatever order pll_seq then
gives.
