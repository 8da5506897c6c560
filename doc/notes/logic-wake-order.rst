Logic: pumps enabled on the restart edge's own clock
====================================================

1 Seen
------

In WAKE the sequencer raised en_cp, released hold and raised restart_req on
the same clk80 edge. The request is synchronised on two reference edges and
released on the third, so the first comparison came about 12.5 ns after
en_cp, while cp_int needs 15 to 21 ns from en_cp for its up and down sources
to match (doc/notes/restart-pump-wake.rst). At standby entry en_cp fell on the
edge where hold rose, with the PFD still pulsing, whereas the restart bench
sets hold first.

2 Cause
-------

The WAKE and STANDBY rows of the control decoder took en_cp from the same
timer term as the request and hold.

3 Fix
-----

The pumps are enabled on the first WAKE cycle, hold is released one clk80
cycle later and restart_req rises one cycle after that, 25 ns after wake as
before. The first comparison now comes about 37 ns after en_cp. At entry to
STANDBY, and to TRIM from ACQUIRE, hold is set while the pumps and the
oscillator stay on for one more clk80 cycle. Keeping cp_int enabled through
standby was not chosen, because its 0.10 mW adds to a standby budget that is
already exceeded.

The relock case of the logic bench reads the order from the controls that
the RTL drives into the model. The table below gives each change in clk80
cycles after the first one (make logic-bench at commit b146a5b, RTL around
the model).

.. list-table::
   :header-rows: 1

   * - Entry
     - Change
     - clk80 cycles
   * - STANDBY
     - hold rises
     - 0
   * - STANDBY
     - en_cp and en_vco fall
     - 1
   * - WAKE
     - en_cp rises
     - 0
   * - WAKE
     - hold falls
     - 1
   * - WAKE
     - restart_req rises
     - 2

The relock case still reads restart_req 37.5 ns after standby falls at the
model, relock_flag_ns = 321.9 and relock_settle_ns = 396.9. The model's pumps
are ideal from en_cp, so the earlier enable does not change its settling. The
effect on the transistor pumps is seen only in a restart bench run in this
order and timing.
