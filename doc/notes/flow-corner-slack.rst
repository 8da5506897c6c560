Flow: slack by corner in the final session
==========================================

Seen
----

The first run of the stock flow on pll_ctrl (flow/config.mk, 10.5 minutes on
two threads) wrote a per-corner report from a POST_FINAL_REPORT_TCL hook that
took the first path of find_timing_paths -scenes CORNER -sort_by_slack and read
its slack. It gave the values in the table below, against 4.72 ns of worst
setup slack in the same session's 6_finish.rpt and 4.718 and 0.0933 ns of
worst setup and hold slack in its 6_report.json.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup, find_timing_paths (ns)
     - Hold, find_timing_paths (ns)
     - Setup, report_checks (ns)
     - Hold, report_checks (ns)
   * - slow
     - -2.3486
     - 0.6499
     - 4.7181
     - 0.3739
   * - fast
     - -0.9706
     - 0.2686
     - 5.5772
     - 0.0933

The report_checks paths of the same hook, one for each path group, were all
met and agree with the flow's own metrics to four decimals.

Cause
-----

Not found. A separate OpenROAD session that reads 6_final.odb, 6_final.sdc and
6_final.spef on the same two Liberty corners returns 4.7181 ns from the same
find_timing_paths call, so the difference lies in the state of the flow's final
session (which extracts parasitics and then reads them back) and not in the
design.

Fix
---

flow/corner_slack.tcl writes report_checks text for each corner and check, at
four decimals, and benches/flow.py takes the worst slack of each section. The
bench also requires the least of the corners to match finish__timing__setup__ws
and finish__timing__hold__ws of 6_report.json within 0.6 ps, so a wrong read of
either report fails the run instead of giving a figure.

With set_clock_groups left out of a copy of 6_final.sdc, report_checks from
fbclk to clk80 ends only on the 14 flip-flops of the band counter's gray_meta,
and finds no path from clk80 to fbclk.
