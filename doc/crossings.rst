.. ------------------------------------------------------------------------------
.. crossings.rst    short benches at the corner crossings
.. ------------------------------------------------------------------------------

=============================
beclocksynth corner crossings
=============================

1 Corners
=========

The sign-off corners pair slow transistors with 125 °C, low supplies and
worst-case passives (ss_125), and fast transistors with -40 °C, high supplies
and best-case passives (ff_m40). The crossings take the other combinations
that the ranges of the specification allow. Slow transistors are run cold,
fast transistors hot at low supply, and the passives are set against the
transistors at the temperature and supplies of the sign-off corner. The coil
Q follows the transistors, 10 when slow and 12 when fast.

The table lists the kit corner keys of each crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 10 10 10 10 10

   * - Crossing
     - MOS
     - res, cap
     - hbt
     - temp (°C)
     - vdd (V)
     - vcc (V)
     - coil_q
   * - ss_m40
     - ss
     - wcs
     - wcs
     - -40
     - 1.14
     - 2.375
     - 10
   * - ff_125
     - ff
     - bcs
     - bcs
     - 125
     - 1.14
     - 2.375
     - 12
   * - ss_125_bcs
     - ss
     - bcs
     - wcs
     - 125
     - 1.14
     - 2.375
     - 10
   * - ff_m40_wcs
     - ff
     - wcs
     - bcs
     - -40
     - 1.26
     - 2.625
     - 12

2 Benches and runs
==================

The configuration crossings/pll_crossings.toml holds the cells, simulator
settings and short benches of the sign-off configuration, with these four
corners and no rows. It is kept outside signoff/ so that CI does not run it.
signoff sim accepts it as it stands, without the locked limits, so its
figures are compared with the limits of the specification in section 3.

Each block is covered by its shortest bench, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Bench
     - Blocks
     - Rows held to it
   * - vco
     - VCO, divider chain, cml2cmos, outbuf, bias
     - coverage_9600, coverage_9920, band_overlap, divider_range, lo_swing
   * - pump
     - PFD, cp_prop, cp_int, filter, bias, VCO gains
     - spur, pump_range, static_offset
   * - restart
     - restart, bias wake, tspc_div4, vi_mon, lvlshift, whole core in standby
     - bias_wake, restart_frequency, hold_leakage

``make crossings`` runs the twelve pairs of bench and crossing two at a time
and logs each under build/crossings/. A pair whose operating point fails can
be repeated on its own target (for example ``make crossing-vco-ff_125``) with
``CROSSING_SPICE=rshunt=1e12 CROSSING_TAG=_rshunt``, which adds 1 TΩ from
every node to ground and logs under its own name. At 0.6 V that is 0.6 pA a
node, well below every figure below.

3 Results
=========

Every figure is from the schematic, printed by the bench named above each
table during the runs of ``make crossings`` on circuits unchanged since
commit 9a457f1. A figure marked (r) comes from the repeat with
rshunt = 1e12. A figure marked (s) comes from a scratch run described in
section 4.1, in which the vco bench used the default sparse solver of ngspice
in place of KLU. The pump_mismatch row is a 3-sigma figure over mismatch
samples at tt and is not judged here. The wall times were taken with other
work on the machine, so they vary by up to a factor of three.

The vco bench gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure (row)
     - Limit
     - ss_m40
     - ff_125 (s)
     - ss_125_bcs (s)
     - ff_m40_wcs
   * - vi_9600_pct (coverage_9600)
     - 20 to 80 %
     - 46.3 (band 13)
     - 75.9 (band 24)
     - 61.5 (band 24)
     - 73.9 (band 12)
   * - vi_9920_pct (coverage_9920)
     - 20 to 80 %
     - 28.7 (band 8)
     - 56.4 (band 18)
     - 44.2 (band 18)
     - 35.3 (band 7)
   * - overlap_min_pct (band_overlap)
     - at least 30 %
     - 47.1
     - 45.6
     - 51.5
     - 44.1
   * - miscount_bands (divider_range)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lo_swing_mvppd (lo_swing)
     - at least 300 mV
     - 558
     - 591
     - 523
     - 620
   * - kvi, kvp (MHz/V)
     -
     - 605, 285
     - 455, 248
     - 528, 298
     - 454, 295
   * - wall time (min)
     -
     - 7.6
     - 8.8
     - 10.3
     - 27.2

The pump bench gave the figures below, held to the limits of the
specification and to the project's static_offset row.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure (row)
     - Limit
     - ss_m40 (r)
     - ff_125
     - ss_125_bcs
     - ff_m40_wcs
   * - spur_dbc (spur)
     - at most -40 dBc
     - -57.3
     - -68.2
     - -57.7
     - -57.4
   * - droop_pct (pump_range)
     - at most 10 %
     - 0.25
     - 0.71
     - 0.80
     - 0.39
   * - static_offset_worst_ps (static_offset)
     - within 4.5 ps
     - +8.98, unmet
     - -4.22
     - +9.93, unmet
     - +7.70, unmet
   * - mismatch_pct, no samples
     -
     - -0.25
     - 0.36
     - -0.15
     - 0.25
   * - ip_ua, ii_ua
     -
     - 907, 283
     - 1192, 332
     - 1132, 335
     - 979, 281
   * - vp_area_mvns_per_ps
     -
     - 5.12
     - 6.02
     - 5.19
     - 5.89
   * - kvp, kvi (MHz/V)
     -
     - 252, 459
     - 226, 386
     - 256, 440
     - 274, 464
   * - wall time (min)
     -
     - 4.1
     - 6.1
     - 5.0
     - 8.2

The restart bench gave the figures below, held to the project's rows.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Figure (row)
     - Limit
     - ss_m40
     - ff_125
     - ss_125_bcs
     - ff_m40_wcs
   * - bias_settle_ns (bias_wake)
     - at most 25 ns
     - 13.2
     - 5.0
     - 5.9
     - 11.0
   * - freq_error_ppm (restart_frequency)
     - within 10 ppm
     - not measured
     - +150.7, unmet
     - +28.9, unmet
     - +149.4, unmet
   * - hold_leakage_pa (hold_leakage)
     - within 30 pA
     - not measured
     - 304.3, unmet
     - -0.3
     - 243.7, unmet
   * - wake_to_release_ns
     -
     - not measured
     - 24.7
     - 25.0
     - 24.6
   * - standby_power_mw, without the logic
     -
     - not measured
     - 5.46
     - 5.16
     - 6.42
   * - wall time (min)
     -
     - 0.5 (stopped)
     - 19.5
     - 18.4
     - 19.1

4 Failures
==========

4.1 Operating points
--------------------

Four first runs stopped before their figures because ngspice found no
operating point. Dynamic and true gmin stepping, source stepping and the
transient operating point all failed, and every log names the Brokaw core
transistor of the bias cell (xbias.xq1) as the trouble. The table gives each
run and what its repeats gave.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Run
     - Failing deck
     - Repeats
   * - vco at ff_125
     - band_00_40
     - With rshunt = 1e12 the band table and targets were measured, with the
       figures of the sparse run. Both divider chain decks failed. The copy of
       the bench with the sparse solver ran every deck.
   * - vco at ss_125_bcs
     - band_17_80
     - With rshunt = 1e12 it failed at band_04_40. The copy of the bench with
       the sparse solver ran every deck.
   * - pump at ss_m40
     - currents_up3 (DC sweep at vi = 0.37 V)
     - With rshunt = 1e12 every deck ran.
   * - restart at ss_m40
     - settle (whole core)
     - With rshunt = 1e12 it failed at the same deck.

The bias cell works at these crossings, and the failures belong to the search
for the operating point. The evidence is as follows:

- Decks of the same run that differ only in a control voltage converged
  (band_00_80 beside band_00_40 at ff_125).
- The restart run at ss_m40 finished its bias wake deck before the settle
  deck failed. That deck gives vref = 0.6015 V and 185 µA into the ivco load,
  against 0.6006 V and 203 µA at tt. Its bias_settle_ns of 13.2 ns was
  computed by the bench's own code from that deck's output.
- In the sparse runs of the vco bench at ff_125 and ss_125_bcs every deck
  found its operating point by dynamic gmin stepping. The KLU solver of the
  bench was chosen for ff_m40, where band_05_40 converged only with it.
- The settle deck of the restart bench at ss_m40 failed with KLU and with the
  sparse solver, with and without rshunt = 1e12 and without its initial
  condition on vi. It converged only with rshunt = 1e9 and itl1 = 300, at
  vref = 0.6013 V. That shunt draws 0.6 nA from vi, twenty times the
  hold_leakage limit, so no restart figure at ss_m40 was taken from it.

The design notes on bench operating points record that rshunt = 1e9 once hid
a divider with no operating point of its own. The repeats here use a
resistance 1000 times higher, and the sparse runs use no shunt at all.

4.2 Rows missed
---------------

The static_offset row (within 4.5 ps) is missed at ss_m40, ss_125_bcs and
ff_m40_wcs, each time with the -3 % setting, as at the sign-off corners, where
the row stands in the pending list. ff_125 meets it at -4.22 ps.

The restart_frequency row is missed at ff_125, ss_125_bcs and ff_m40_wcs, and
the hold_leakage row at ff_125 and ff_m40_wcs. Both rows are missed at the
sign-off corners too and stand in the pending list. The held integral node
leaks 304 pA at ff_125, which is above the 268 pA of ff_m40.

coverage_9600 reaches 75.9 % at ff_125 and 73.9 % at ff_m40_wcs, against
65.1 % at ff_m40. The margin to the 80 % limit is small there, and the
trapezoidal step of the bench reads the frequency about 230 ppm low.

5 Open items
============

The following cases remain open:

- The restart bench at ss_m40 has no figure other than bias_settle_ns. The
  whole-core settle deck needs an operating point that does not rest on a
  shunt of 1e9, for example from a supply ramp.
- The vco bench with KLU finds no operating point in some decks at ff_125 and
  ss_125_bcs, and its figures there come from the sparse solver. The bench
  has no fallback between the two solvers.
