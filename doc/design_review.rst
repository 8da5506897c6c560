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
