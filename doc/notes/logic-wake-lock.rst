Logic: lock in WAKE on a phase flag stuck low
=============================================

1 Seen
------

Lock in WAKE was taken from vi inside the vi_mon window, wide low and a run
of 16 clean clk80 cycles. With wide stuck low, locked rose about 300 ns after
every wake whatever the phase.

2 Cause
-------

Nothing in the WAKE rule needed the loop to run. The count windows that guard
ACQUIRE were not used in WAKE.

3 Fix
-----

Lock in WAKE now also needs one count window of the clean run's length
(2^wake_run_log2 clk80 cycles, 16 after reset) in which the fbclk count is
within one of the window length. The window shares the counters of ACQUIRE
and restarts when the state changes, because WAKE can pass straight to
ACQUIRE. Window and run both start at DETECT_FROM, so lock in a good wake
comes one cycle later than before.

Three cases were added to the logic bench. The table below gives their
results (make logic-bench at commit b146a5b, RTL around the model at its
design centre).

.. list-table::
   :header-rows: 1

   * - Case
     - Fault
     - Result
   * - flag_high_cold
     - wide stuck high from reset
     - never locks, cal_fail when ACQUIRE runs out
   * - flag_high_wake
     - wide sticks high in standby
     - never locks after the wake, cal_fail 15.01 µs after it
   * - flag_low_dead_pump
     - in standby wide sticks low, both pumps die and the tank moves 5 MHz
     - locked 322 ns after the wake with the phase error at 166 ps, lost
       31.9 µs after the wake (listed miss)

4 Open
------

The case flag_low_dead_pump stayed a listed miss after this fix. An offset of
5 MHz is 5.2e-4 of the channel, so a window of 16 clk80 cycles moves by 0.008
of a count, and the running sum in LOCKED leaves ±1 only 31.9 µs after the
wake. No other input of pll_ctrl (early, vi_low, vi_high) separates this wake
from a good one within the 500 ns of relock. A wake with wide stuck low and
working pumps locks after 322 ns and the loop does settle, so only the double
fault gives a false lock. The case is closed by the self-test of the flag
(logic-flag-self-test.rst).
