.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------------------

===================================
beclocksynth design review findings
===================================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was changed before any block was sized. The table gives the
failing case, its severity, the fix and the run that covers it. The last
column also says whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 64-cycle count window one count is about 155 MHz, so the third
       search step can keep a band 120 MHz above the channel. The search then
       ends 90 to 153 MHz away, beyond a band's reach, in 3 to 12 % of cold
       starts.
     - blocks cold_lock
     - Every search step counts over 256 cycles of clk80 and the neighbour
       measurement over 512, which bounds the final error at 54 MHz.
     - model bench cold start over tank shift and window phase (row
       cold_lock). Not built yet.
   * - R2
     - At Ii = 500 uA the integral zero sits at 2.27 MHz, and the phase margin
       falls to 44 deg at ff_m40 with the gain spreads. The crossover had left
       out the integral path.
     - blocks phase_margin, bandwidth
     - Ii = 300 uA, Ci = 15 pF, Kvi = 500 MHz/V, Cp counted as the whole vp
       node, gains held within 15 %, crossover of the whole loop quoted.
     - model bench prints Kvp, Kvi and fz at each corner (rows bandwidth,
       phase_margin). Not built yet. The vco and pump benches measure the
       gains now.
   * - R3
     - Trapezoidal integration runs the tank about 1300 ppm slow at 50 steps
       a cycle. A preset taken from another bench leaves the loop 1000 ppm
       off, so a sound loop reads an error ratio of 0.54 to 0.69.
     - blocks lock, model_agreement
     - The loop bench calibrates band and vi in short open-loop runs of its
       own deck at its own step, to 200 ppm, and prints the residual.
     - loop bench, figure preset_ppm, at every corner. Covered now.
   * - R4
     - Above vi = 0.85 V at ss_125 the up current leaves saturation, and a
       narrower range alone fails coverage and overlap.
     - blocks pump_range, coverage
     - Integral range 0.40 to 0.80 V, confirmed on the pump bench at ss_125,
       and Kvi raised to 500 MHz/V.
     - pump bench droop_pct at every corner, vco bench coverage rows. Covered
       now.
   * - R5
     - The flip-flop delay alone spans 195 to 429 ps over corners, beyond the
       trim. A trim on one channel is 13 to 27 ps off on the other, and the
       arbiter aims at zero skew while the loop locks at its static offset.
     - blocks relock at ss_125
     - Matched copy of the retiming path in the PFD reference input, coarse
       first-cycle modulus offset and 4 ps delay trimmed per channel, trim at
       a range end sets cal_fail, phase measured from the settled phase, gear
       shift held in reserve.
     - restart cell built (matched path, 5-bit delay). Model relock row and
       the logic case of a trim at its range end are not built yet.
   * - R6
     - With the band 18 MHz off, vi rails and the count equals W, so lock was
       declared with a 48 ps static error.
     - functional
     - vi_mon window required for lock, running-sum loss of lock, cal_fail on
       an ACQUIRE time-out.
     - vi_mon built. Logic bench cases are not built yet.
   * - R7
     - At the plan's own rate the transistor loop and the VCO sweep take 2 to
       4 hours of CI.
     - blocks CI
     - Preset calibrated at the deck's own step, so a 2 ps step stands. Bench
       times are recorded. Faults aim at short benches.
     - bench wall times in the README. Covered now.
   * - R8
     - A DC-coupled varactor sees 2.4 V across its oxide, a three-level latch
       does not fit at ff_m40, and a DC-coupled LO buffer reaches Vce 1.86 V.
     - removes margin
     - AC-coupled varactors with gates near 1.0 V, two-level CML with emitter
       followers, AC-coupled LO buffer.
     - vco bench at ff_m40 (divider_range), operating points in each block's
       comments. Covered now.

2 Cases from a second reading of the plan
=========================================

A second reading of the plan, without simulation, raised the six cases below.
Each held for the plan as it stood. The table gives the case, what was done and
where it is covered. Cases whose part is not built yet stand in
signoff/pending under the key given, with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Case
     - Action
     - Covered by
   * - S1
     - On wake the retiming flip-flop enables the PFD at the instant the same
       reference edge reaches it through the matched path. If the PFD counts
       that edge, up stays high until the first feedback edge and the loop runs
       a whole reference cycle out.
     - restart raises pfd_en on the falling reference edge that follows the
       release, so the first edge compared is always the next rising one.
     - The loop bench releases the oscillator, divider and PFD through the
       restart cell on transistors at every corner, and its row
       wake_first_error holds the first compared error to the planned 20 ps
       step. The first run missed that row by a fault of the same kind in the
       bench's own reference stimulus (doc/notes/loop-first-compare.rst). With
       the stimulus mended, a rerun at tt read 20.6 ps. The row stays open at
       ss_125 and ff_m40, where the loop bench gives no value yet.
   * - S2
     - Four 2/3 cells divide by 16 to 31 only, so N plus an offset wraps at
       31, and an offset set by the 80 MHz logic lasts about four divider
       cycles instead of one.
     - Not built yet. The first count must be N minus the offset, applied from
       reset by a cell clocked by the divider output and removed after one
       output cycle.
     - pending key restart_modulus_offset.
   * - S3
     - The restart trim is taken only at a channel calibration. A 60 C warm-up
       after calibration moves the restart latency by about 20 ps, and relock
       grows to about 535 ns.
     - Not built yet. The PFD reference path must hold a replica of the
       divider and cml2cmos delay, and the trim must be updated from early at
       each wake.
     - pending key relock_trim_temperature, with a relock case trimmed at
       -40 C and woken at 125 C.
   * - S4
     - The relock budget counts only hold leakage as restart frequency error.
       Tail current and varactor bias restart about 55 ns before they must be
       settled, and a 3 mV residue on the integral varactor bias is 150 ppm.
     - Not built yet. A restart bench (bias, VCO, divider, pumps and hold
       switch on transistors through standby and wake at each corner) must
       feed its frequency and phase transient to the relock model. The pump
       bench found the hold node leaking 1.4 to 58 nA at ss_125 in standby,
       because the dump buffer that bootstraps the hold switch loses its bias
       with en_rf.
     - pending keys restart_bench and hold_leakage_standby.
   * - S5
     - One count in a 64-cycle window is 155 MHz, so a dead pump or PFD with
       the VCO 5 MHz off still declares lock in 3.2 us and loses it only after
       25 us.
     - Not built yet. The logic must take lock from a phase detector that
       flags up or dn pulses wider than the reset pulse by a set margin, with
       a run of unflagged reference cycles required in ACQUIRE and WAKE.
     - pending key lock_detector_phase.
   * - S6
     - The 4.5 ps static offset holds only at mid-range. With vi near 0.72 V
       and 3 % mismatch the offset reaches about 19.5 ps, and the arbiter
       trims to zero skew instead of the lock point.
     - Not built yet. The pump bench measures the static offset with 3 %
       mismatch (9.3 ps at tt, 15.2 ps at ss_125, schematic), already above
       the 4.5 ps budget because the reset pulse is about 220 ps. Relock must
       be run with vi at both ends of its locked range and the mismatch in
       the worse sign, and the trim must aim at the settled offset.
     - pending keys relock_offset_range and pfd_reset_pulse.
