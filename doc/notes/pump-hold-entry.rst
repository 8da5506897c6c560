Integral pump: vi steps when hold is set
========================================

1 Seen
------

Once the dump node tracked vi through the wake (restart-pump-wake.rst), the
restart bench at tt (signoff sim of bench restart, commit d5df2bd, schematic)
printed vi_release_mv = -0.03 but vi_step_mv = +1.90 and freq_error_ppm =
+76.7. When hold rises at the end of the first run window, vi rises by 1.55 mV
within 0.5 ns while po falls by 63 mV, and vi keeps that value through standby.
Standby leakage adds 0.44 mV (restart-hold-leakage.rst).

In the first cut the same edge is hidden. There, dump sat about 0.5 V below vi
when hold was set, and the bootstrap switch pulled po towards it as the hold
switch opened.

2 Cause
-------

The two halves of the hold switch opened one gate delay apart. xhp took its
gate straight from hold, and xhn took holdb from a 0.5 um inverter that drives
its 40 um gate. A hold deck at tt (scratch deck ``hold.py``, described in
section 4) shows vi rising by 2.7 mV within 125 ps of the hold edge. xhp turns
off first, and while xhn still conducts, its channel and overlap charge on the
po side flows into vi as well. vi then falls by 1.2 mV as holdb comes down and
xhn opens, which leaves +1.5 mV.

3 Fix
-----

Both gates are now driven from one stage, through an inverter on one side and
an always-on pass gate on the other, aligned by a weak cross-coupled pair and
buffered by two equal final inverters, as the PFD drives its switch pairs. The
two halves then open together. xhp is narrowed from 45 um to 38 um, so its
channel and overlap charge balance those of xhn at the restart bench's preset
vi. The release step depends on the same balance, so the width is chosen for
a small step at both edges, not for the smallest sum.

4 Attempts
----------

Each attempt was measured with the hold deck: the bias cell, both pumps, the
filter, vi_mon and the VCO switched off on vp and vi, the PFD outputs held
idle. Hold is set at 2 ns, the enables fall at 3 ns and rise again at 20 ns,
and hold is released at 35 ns, 15 ns after the wake as in the restart bench.
vi starts at the restart bench's preset (0.594, 0.565 and 0.61 V at tt, ss_125
and ff_m40). The set step is vi over 2.6 to 3.0 ns less vi over 1.0 to 2.0 ns,
the release step is vi over 40 to 45 ns less vi over 31 to 35 ns, and the net
step is vi after the release less vi before hold was set.

The first four rows come from the wake hand deck of the first cut (``entry2.py``,
release step and set step only) and the rest from the hold deck. All are at tt
and schematic.

.. list-table::
   :header-rows: 1

   * - Change
     - Set step
     - Release step
     - Net step
   * - none (entry2.py)
     - +1.50 mV
     - -0.03 mV
     -
   * - holdb inverter 2u / 4u
     - +1.23 mV
     - -0.11 mV
     -
   * - holdb inverter 4u / 8u
     - +1.11 mV
     - -0.19 mV
     -
   * - xhp through two inverters and xhn through three
     - +1.15 mV
     - -0.52 mV
     -
   * - none (hold.py)
     - +1.485 mV
     - -0.105 mV
     - +1.319 mV
   * - matched drive, xhp 45 um
     - +0.113 mV
     - -0.608 mV
     - -0.583 mV
   * - matched drive, xhp 38 um (kept)
     - -0.123 mV
     - -0.094 mV
     - -0.294 mV
   * - matched drive, xhp 32 um
     - -0.341 mV
     - +0.378 mV
     - -0.034 mV

A faster holdb alone halves neither step, and a delayed drive moves charge from
one edge to the other. With matched drive the width of xhp trades the set step
against the release step, and 32 um would give the smallest net step at tt
only by a set step of a third of a millivolt.

5 Results
---------

The hold deck gives the steps below for the committed cell (commit 3f221fe,
schematic). The last column is dump less vi over the 4 ns before the release,
which po carries into vi when the switch closes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set step
     - Release step
     - Net step
     - dump - vi at release
   * - tt
     - -0.123 mV
     - -0.094 mV
     - -0.294 mV
     - -26.8 mV
   * - ss_125
     - -0.112 mV
     - -0.175 mV
     - -0.312 mV
     - -18.7 mV
   * - ff_m40
     - -0.192 mV
     - +0.172 mV
     - -0.088 mV
     - -13.6 mV

The set step meets about 0.1 mV at tt and ss_125 and reads 0.19 mV at ff_m40,
against 1.5 mV before. The net step also holds 0.03 to 0.08 mV that vi loses
between setting hold and the release, while po follows the dump node's wake
transient.

The restart bench (signoff sim of bench restart at tt, commit c4bbf3f,
schematic, 34.7 minutes on a shared machine) gives the figures below, beside
those of commit 1ef453c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 1ef453c
     - Commit c4bbf3f
   * - freq_error_ppm
     - +74.05
     - +15.67
   * - vi_step_mv
     - +1.836
     - +0.194
   * - vi_release_mv
     - -0.096
     - -0.105
   * - dump_offset_mv
     - -20.46
     - -20.49
   * - hold_leakage_pa
     - 66.55
     - 65.13
   * - standby_power_mw
     - 3.779
     - 5.587

The leakage of 65 pA over 100 us of standby raises vi by 0.43 mV, so the hold
switch's own share of vi_step_mv is about -0.24 mV, close to the hold deck's
-0.29 mV. standby_power_mw had already risen to 5.576 mW in the CI run of
commit 9a457f1 (restart-standby-power.rst). The 11 uW more is about the
12 uW of cp_prop's standby replica (pump-prop-wake.rst). ss_125 and ff_m40 were not run on the restart bench.

6 Open
------

The net step of about -0.3 mV at tt and ss_125 is still more than the 0.2 mV
that the 10 ppm of restart_frequency leaves for the step and the leakage
together, and at tt the restart bench reads +15.67 ppm, where the leakage
alone stands for about +20 ppm. Part of the release step is the dump node's error 15 ns after the
wake (restart-pump-wake.rst), and a release once dump is within 2 mV of vi
would remove it.
