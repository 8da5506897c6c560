Restart bench
=============

1 Design
--------

The bench restart (benches/restart.py) takes the whole core of
circuits/synth.spice and circuits/divchain.spice on transistors through standby
and wake at one corner. It drives the controls through 1 kΩ and the 320 MHz
reference through 50 Ω with 30 ps edges, as the loop bench does, and presets
band and vi from the loop bench's starting point for the corner (band 12 and
0.591 V at tt). Its figures feed the relock model, and the project rows
bias_wake, restart_frequency, hold_leakage and restart_repeat are held on it.

The run is five decks, chained by the node voltages that each one writes at
its end (wrnodev), which the next takes as .ic. The coil's two inner nodes are
left out, because an inductor between two forced nodes has no defined current
at the operating point. The decks are listed below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Largest step
     - Length at tt
     - Content
   * - settle
     - 200 ns
     - 5 µs
     - operating point with every block on, unaided but for vi, then the
       logic's standby entry, settling in standby
   * - wake1
     - 2 ps
     - 57.4 ns
     - wake, restart, run window A, then the logic's standby entry
   * - standby
     - 200 ns
     - 100 µs less the two deck ends
     - the logic's standby levels
   * - wake2
     - 2 ps
     - 42.4 ns
     - the same wake, restart and run window B
   * - wake_closed
     - 2 ps
     - 109.7 ns
     - the same wake from the same standby state with a running reference,
       through 21 comparisons

Each wake deck runs in two parts. Until 2 ns before the releasing edge the
start clamp holds the tank still, and that part (NAME_quiet) runs at a largest
step of 20 ps; from there the deck runs at 2 ps from the quiet part's final
state, with every source's PWL taken up at the same instant, and the bench
joins the two traces. The first wake at ss_125 was run both ways from one
settle state on one set of cells: whole at 2 ps in signoff sim of bench restart
on commit ea6a288, and split in a scratch run of this bench's wake deck from
that run's settle state (schematic). The two gave the same run window to
0.04 ppm of frequency, 0.001 ps of restart latency and 0.7 µV of vi and vp, and
the split deck took 781 CPU-seconds (167 quiet, 614 released) against 1145.

Both open wake decks run the same stimulus from the same kind of state, so the
two run windows share their history (the VCO's self-heating, the varactor bias
taps) and differ only by what 100 µs of standby did. Both use the same largest
step, so the trapezoidal rule's frequency warping cancels in the comparison.
In these two decks the reference stays high after the releasing edge, so
pfd_en never rises and the VCO runs open loop on the held vi. The closed wake
starts from the state at the end of standby, as wake2 does, and its reference
keeps running at 320 MHz, so the restart cell enables the PFD and the loop
compares. The standby deck runs at reltol 1e-5 and gmin 1e-15, because the
drift of vi is a few µV a microsecond. A sixth deck, bias_wake, holds the bias
cell and its level shifters alone and measures the settling of its currents.

2 Wake sequence
---------------

The order and timing of the controls are not written in the bench. They are
read at each run from the sequencer itself: benches/wake_order.sv runs
rtl/pll_seq.sv in Icarus from reset through LOCKED, STANDBY and WAKE and prints
every control after each clk80 edge. The bench takes the levels before the
clk80 edge that samples standby high (entry) or low (wake) and every change in
the twelve cycles after it. pll_seq's outputs map onto the core's pins as
en_div to en_rf and restart_req to req, and the others by name.

Each change is placed at its clk80 edge plus 0.5 ns, the delay from the
reference edge through the logic clock divider and the logic's flip-flops to
the core's pins. clk80 edges fall on every fourth reference edge. The settle
deck holds req at its standby level throughout, because with req high at the
operating point the restart cell's latches left Newton without a solution at
tt.

The order read at commit 448c62e is given in the table below, in clk80 cycles
from the edge that samples the standby input.

.. list-table::
   :header-rows: 1

   * - Edge
     - Controls
   * - standby entry, cycle 0
     - en_cp falls, hold rises
   * - standby entry, cycle 1
     - en_vco, en_rf, en_out and req fall
   * - wake, cycle 0
     - en_vco, en_rf and en_out rise
   * - wake, cycle 2
     - en_cp rises, hold falls and req rises

The request is synchronised on the next two reference edges and released on
the third, so the releasing edge comes two clk80 cycles and three reference
periods after the wake edge (34.375 ns). In the open wakes the reference is
held high until those three edges, with its falling edge half a period before
each. No clk80 edge runs with the reference held, so the standby entry edge of
wake1 is placed 0.3 ns after run window A. The run window starts 2.7 ns after
the releasing edge and lasts 4 ns.

3 Figures
---------

The bench prints the figures below, each as name = value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - freq_error_ppm
     - VCO frequency over window B against window A (rising zero crossings of
       clk_p - clk_n)
   * - wake_drift_ppm_per_ns
     - frequency of the second half of window B against its first half, over
       the time between their centres
   * - restart_latency_ps
     - first rising fb edge (cml2cmos output, the PFD input) after the release
       in wake2, less the reference edge that released it (at the synth port),
       less 31 VCO periods of window B: the phase error of the first compared
       edge against a loop that had never stopped
   * - latency_shift_ps
     - restart_latency_ps of wake2 less that of wake1
   * - wake_to_release_ns
     - start crossing vdd/2, less en_rf crossing vdd/2, in wake2
   * - hold_leakage_pa
     - least-squares slope of vi from 20 µs to the end of standby, times 15 pF
   * - vi_step_mv
     - mean vi over window B less mean vi over window A
   * - vi_release_mv
     - vi 0.5 to 1.5 ns after hold falls, less vi 1.0 to 0.1 ns before
   * - dump_offset_mv
     - po - vi over 1.0 to 0.1 ns before hold falls
   * - dump_wake_mv
     - dump - vi over window B
   * - vp_step_mv, vref_step_mv
     - as vi_step_mv, for vp and vref
   * - standby_power_mw
     - vcc and vdd power over the last 10 µs of standby
   * - first_compared_error_ps
     - closed wake, first rising fb edge after pfd_en rises less the first
       rising ref_pfd edge after it, both at the PFD's inputs, raw
   * - compared_error_20_ps
     - the same for the 20th comparison
   * - vi_change_20_mv, vp_change_20_mv
     - closed wake, mean over the quiet part of the cycle after the 20th
       comparison (0.8 ns after its later edge to 0.1 ns before the next
       comparison) less the mean over 0.5 to 0.1 ns before the first
   * - wake_PIN_clk80, standby_PIN_clk80
     - clk80 cycle of the first change of en_cp, hold, req and en_vco in the
       order read from the logic
   * - settle_*_ns
     - each RF current of the bias cell within 1 % of its value 2 µs later,
       from en_rf at the 1.2 V control (bias_wake deck)
   * - wake_ictl_pct, wake_ihold_pct, wake_vref_mv
     - largest change of the core outputs after en_rf (bias_wake deck)
   * - run_minutes
     - wall time of the bench

4 Results at the three corners
------------------------------

The project rows below are judged at tt, ss_125 and ff_m40. The figures were
printed by signoff sim of bench restart on commit d667f4b at tt and ff_m40 and
on commit 9c649d7 (the same bench and cells) at ss_125, with the wake decks in
two parts; all are schematic. CPU time is the
sum of the ngspice runs in the run folder's runs.tsv, and wall time is the
bench's run_minutes, on the shared machine with a load of about 14 on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_125
     - ff_m40
   * - bias_settle_ns (bias_wake)
     - at most 25
     - 9.806
     - 3.348
     - 11.126
   * - freq_error_ppm (restart_frequency)
     - within 10
     - +10.15, unmet
     - -13.51, unmet
     - +80.05, unmet
   * - hold_leakage_pa (hold_leakage)
     - within 30
     - 65.13, unmet
     - 8.49
     - 291.62, unmet
   * - latency_shift_ps (restart_repeat)
     - within 5
     - -0.06
     - -0.02
     - +0.06
   * - band, preset_vi (V)
     -
     - 12, 0.594
     - 7, 0.561
     - 18, 0.603
   * - restart_latency_ps
     -
     - -558.63
     - -199.12
     - -857.36
   * - vi_step_mv
     -
     - +0.160
     - -0.250
     - +1.772
   * - standby_power_mw
     -
     - 5.632
     - 4.415
     - 7.439
   * - CPU time (min)
     -
     - 21.1
     - 22.9
     - 24.5
   * - wall time (min)
     -
     - 27.5
     - 23.0
     - 24.7

At tt the decks took 23 s (bias_wake), 35 s (settle), 130 and 436 s (wake1
quiet and released), 333 s (standby), 108 and 201 s (wake2 quiet and
released). At ff_m40 they took 18, 32, 62 and 605, 438, 75 and 238 s, and at
ss_125 20, 39, 108 and 425, 427, 122 and 231 s. At ss_125 with whole wake
decks (signoff sim on commit ba2be34, the same cells) the bench read -13.62 ppm,
8.49 pA, -0.02 ps and 3.348 ns, and its decks took 26, 48, 1248, 352 and 645 s,
38.6 CPU-minutes and 53.4 minutes of wall time on the then more loaded
machine. The CI run of commit 12ee2a4, with whole wake decks and the earlier
cml2cmos, read +10.18 ppm, 65.13 pA and -0.06 ps at tt.

5 Results at commit 0477618
---------------------------

The figures below were printed by signoff sim of bench restart at tt at commit
0477618 (schematic), in the wake order read from pll_seq at that commit. They
are the figures of today's divider and VCO start. The closed wake of that run
did not finish in time, so its figures come from the bench's own closed-wake
deck (closed_wake_deck of the same commit) run alone from the same run's
standby state, with the wake edge at 2.0 ns instead of 8.5 ns and cut to five
comparisons. That deck is marked (5) in the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - band, preset_vi (V)
     - 12, 0.594
   * - f_run_ghz
     - 9.927718
   * - freq_error_ppm
     - 84.08
   * - wake_drift_ppm_per_ns
     - 13.20
   * - restart_latency_ps
     - -636.96
   * - latency_shift_ps
     - -0.66
   * - wake_to_release_ns
     - 34.352
   * - hold_leakage_pa
     - 64.32
   * - vi_step_mv
     - 1.9157
   * - vi_release_mv
     - -0.0155
   * - dump_offset_mv
     - -0.22
   * - dump_wake_mv
     - -20.27
   * - vp_step_mv
     - -0.6945
   * - vref_step_mv
     - 0.0008
   * - standby_power_mw
     - 5.576
   * - bias_settle_ns
     - 9.806
   * - first_compared_error_ps (5)
     - -1135.25
   * - compared_error_5_ps (5)
     - -1036.29
   * - vi_change_5_mv (5)
     - -95.32
   * - vp_change_5_mv (5)
     - -373.05

The decks of that run took 4 min (bias_wake and settle), 22 min (wake1),
5 min (standby) and 14.6 min (wake2) on the shared machine. At the same rate
the closed wake of 109.7 ns takes about 42 min, so the bench takes about
90 min at tt under load. Most of the time is the three wake decks at a 2 ps
step, which are longer than before by the logic's 34 ns from wake to the
release and by the clk80 cycle of the standby entry.

6 First-cut results
-------------------

The figures below were printed by signoff sim of bench restart at commit
f4f7ef8 (schematic, first-cut blocks with estimated wire loads), in the wake
order that the bench then wrote itself (release about 24.5 ns after wake). Each settle
figure is the same for all nine RF currents, which share one gate line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
   * - band, preset_vi (V)
     - 12, 0.591
     - 8, 0.570
     - 17, 0.570
   * - f_run_ghz
     - 9.9242
     - 9.8317
     - 9.9730
   * - freq_error_ppm
     - -82.51
     - -70.63
     - 29.30
   * - wake_drift_ppm_per_ns
     - -4.82
     - 1.11
     - -11.07
   * - restart_latency_ps
     - -605.11
     - -191.87
     - -861.59
   * - latency_shift_ps
     - 4.84
     - 92.86
     - -15.69
   * - wake_to_release_ns
     - 24.776
     - 24.983
     - 24.640
   * - hold_leakage_pa
     - 66.37
     - 35.85
     - 391.12
   * - vi_step_mv
     - -1.690
     - -1.428
     - 0.649
   * - vi_release_mv
     - -2.356
     - -1.655
     - -1.997
   * - dump_offset_mv
     - -522.5
     - -374.9
     - -545.6
   * - dump_wake_mv
     - -533.5
     - -511.5
     - -497.4
   * - vp_step_mv
     - 0.015
     - 0.010
     - -0.036
   * - vref_step_mv
     - 0.000
     - 0.000
     - 0.000
   * - standby_power_mw
     - 3.844
     - 3.167
     - 4.680
   * - settle_*_ns
     - 9.81
     - 3.35
     - 11.13
   * - wake_ictl_pct, wake_ihold_pct
     - 0.002
     - 0.002
     - 0.002
   * - wake_vref_mv
     - 0.000
     - 0.000
     - 0.000
   * - run_minutes
     - 15.45
     - 17.11
     - 19.88

The frequency error follows vi's step through the integral gain (-1.69 mV at
506 MHz/V is -86 ppm at tt), and the step is mostly the hold release onto a
collapsed dump node (doc/notes/restart-pump-wake.rst), partly offset by the
varactor leakage (doc/notes/restart-hold-leakage.rst). The latency and its
shift are not yet meaningful, because the VCO runs while its clamp is on
(doc/notes/restart-clamp-oscillation.rst). The wake drift is the VCO's own
settling after wake, which the two identical wakes cancel in freq_error_ppm but
the loop has to follow. A first version of the bench, which compared a wake
with a start from the operating point, found the HBT temperatures and the
varactor bias taps (10 mV) still moving 30 ns after wake.

The tt and ff_m40 runs shared the machine with each other and with other
benches, and ss_125 ran after them.
