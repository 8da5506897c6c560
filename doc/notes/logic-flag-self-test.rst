Logic: self-test of the phase flag at each wake
===============================================

1 Seen
------

In the logic bench case flag_low_dead_pump the phase flag sticks low in
standby, both pumps die and the tank moves 5 MHz. pll_ctrl locked 322 ns
after the wake with the phase error at 166 ps (make logic-bench at commit
6caa340, RTL around the model). A 5 MHz offset moves a 16-cycle count window
by 0.008 of a count, so no count window separates this wake from a good one
within the 500 ns of relock.

2 Cause
-------

A flag stuck low looks exactly like a loop in lock. The WAKE rule reads wide
low over the clean run, and no other input of pll_ctrl tells the two apart
in time.

3 Fix
-----

The phase flag has a test input (flag_test) that pulls the latch's set node
low through two NMOS devices in series, one gated by flag_test and one by
the cell's inverted clk80. A test held for one clk80 cycle therefore sets the
latch in the low half of that cycle only, never during the clear, and the
flip-flop reads wide high for exactly the next cycle. The test uses the same
latch, flip-flop and output as a wide comparison.

pll_seq raises flag_test for the first clk80 cycle of WAKE and of ACQUIRE.
In WAKE this is two cycles before restart_req, so the PFD is still held in
reset by the restart cell. lock_detect clears test_seen while flag_test is
high and sets it on the next synchronised wide, which arrives three cycles
later and before detection starts at DETECT_FROM. Lock needs test_seen, and
the clean run still needs wide low after it. A flag that never answers leaves
the state to run out, so WAKE passes to ACQUIRE, which tests again and sets
cal_fail at its end. In ACQUIRE the PFD runs during the test, so a real wide
comparison can also set test_seen. That cannot hide a flag stuck low, which
never rises.

The table below gives the logic bench before and after the change (make
logic-bench, RTL around the model at its design centre).

==================================  ======================  ======================
Figure                              6caa340                 936f02a
==================================  ======================  ======================
failures                            1                       0
flag_low_dead_pump                  locked after 322 ns     never locks
cal_fail after the wake (µs)        none                    15.01
relock_flag_ns                      321.9                   321.9
relock_settle_ns                    396.9                   396.9
cold_lock_flag_worst_us             39.52                   39.52
reset_unknowns                      0                       0
==================================  ======================  ======================

The cold and relock cases also check that flag_test is high for one clk80
cycle of ACQUIRE and of WAKE, the latter ahead of restart_req. At commit addca05
the bench ran 277 checks with 0 failures and the figures above unchanged.

The test costs no relock time, because its answer is in before DETECT_FROM,
and no cold lock time, because ACQUIRE needs its count windows for longer
than the answer takes.

The flag bench at tt shows the test on the cell, with the PFD disabled
(benches/flag.py, deck flag_test). Its result is given in flag-design.rst.
