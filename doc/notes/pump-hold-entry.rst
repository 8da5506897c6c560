Integral pump: vi steps when hold is set
========================================

Seen
----

Once the dump node tracked vi through the wake (restart-pump-wake.rst), the
restart bench at tt (signoff sim of bench restart, commit d5df2bd, schematic)
printed vi_release_mv = -0.03 but vi_step_mv = +1.90 and freq_error_ppm =
+76.7. The traces show where the step arises. When hold rises at the end of the
first run window, vi rises by 1.55 mV within 0.5 ns while po falls by 63 mV,
and vi keeps that value through standby. Standby leakage adds 0.44 mV
(restart-hold-leakage.rst).

The wake hand deck (``entry2.py``: bias cell, cp_int and the filter, hold
released 15 ns after wake and set again 60 ns after wake, tt, schematic) gives
the same: -0.03 mV at the release and +1.50 mV when hold is set.

In the first cut the same edge is hidden. There, dump sat about 0.5 V below vi
when hold was set, and the bootstrap switch pulled po towards it as the hold
switch opened. The first-cut figures (vi_step_mv less vi_release_mv and the
leakage) leave about +0.2 mV for this edge.

Cause
-----

Not established. The hold switch (xhn, xhp) is sized so that its charges cancel
when it closes, and they do (-0.03 mV at tt). When it opens, its gates are
driven at different speeds: xhp directly from hold, and xhn through the
0.5 um inverter holdb. The po side of the switch is then a small node, which the
bootstrap switch joins to dump only one and two gate delays later, so the two
halves of the switch do not return their charge alike.

Attempts
--------

The wake hand deck above measured each attempt at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - Release step
     - Step when hold is set
   * - none
     - -0.03 mV
     - +1.50 mV
   * - holdb inverter 2u / 4u
     - -0.11 mV
     - +1.23 mV
   * - holdb inverter 4u / 8u
     - -0.19 mV
     - +1.11 mV
   * - xhp driven through two inverters and xhn through three
     - -0.52 mV
     - +1.15 mV

None was kept. A faster holdb alone halves neither step, and a delayed drive
moves charge from one edge to the other.

Open
----

The step when hold is set is the largest part of freq_error_ppm at restart
(about +75 ppm at tt, against 10 ppm). A fix must open the hold switch with both
gates driven alike and with po held by the dump buffer before the switch opens,
and the restart bench must then show vi_step_mv less the leakage within
0.2 mV.
