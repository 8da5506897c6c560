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
     - logic bench: sixteen cold starts over both channels, -8 to +8 % tank
       shift and random window phase, every one on the nearest band with vi
       inside the window (worst search error 40.4 MHz at the design centre).
       Row cold_lock on the model bench at every corner (39.8 to 40.2 us,
       model on schematic blocks). Covered.
   * - R2
     - At Ii = 500 uA the integral zero sits at 2.27 MHz, and the phase margin
       falls to 44 deg at ff_m40 with the gain spreads. The crossover had left
       out the integral path.
     - blocks phase_margin, bandwidth
     - Ii = 300 uA, Ci = 15 pF, Kvi = 500 MHz/V, Cp counted as the whole vp
       node, gains held within 15 %, crossover of the whole loop quoted.
     - model bench prints Kvp, Kvi and fz at each corner, and rows bandwidth
       (7.18 to 7.68 MHz) and phase_margin (at least 66.2 deg) are met at
       every corner (model on schematic blocks). Covered.
   * - R3
     - Trapezoidal integration runs the tank about 1300 ppm slow at 50 steps
       a cycle. A preset taken from another bench leaves the loop 1000 ppm
       off, so a sound loop reads an error ratio of 0.54 to 0.69.
     - blocks lock, model_agreement
     - The loop bench calibrates band and vi in short open-loop runs of its
       own deck at its own step, to 200 ppm, and prints the residual.
     - loop bench, figure preset_ppm, at every corner. Covered. Since L1 the
       preset is taken with the pumps on and the PFD held off, in at most two
       runs. The model is released from the same start with the measured
       residual, and model_agreement reads 10.6 % at tt and 10.1 % at ff_m40
       (CI run of commit 7e898ab) and 8.5 % at ss_125 (that run's saved
       trace, doc/notes/loop-agreement-cycles.rst).
   * - R4
     - Above vi = 0.85 V at ss_125 the up current leaves saturation, and a
       narrower range alone fails coverage and overlap.
     - blocks pump_range, coverage
     - Integral range 0.40 to 0.80 V, confirmed on the pump bench at ss_125,
       and Kvi raised to 500 MHz/V.
     - pump bench droop_pct and vco bench coverage rows, now at all three
       corners. Covered.
   * - R5
     - The flip-flop delay alone spans 195 to 429 ps over corners, beyond the
       trim. A trim on one channel is 13 to 27 ps off on the other, and the
       arbiter aims at zero skew while the loop locks at its static offset.
     - blocks relock at ss_125
     - Matched copy of the retiming path in the PFD reference input, coarse
       first-cycle modulus offset and 4 ps delay trimmed per channel, trim at
       a range end sets cal_fail, phase measured from the settled phase, gear
       shift held in reserve.
     - restart cell built (matched path, 5-bit delay), the restart bench
       prints the restart latency at every corner, and the logic bench's
       trim_end cases give cal_fail at either end. Row relock on the model
       bench is unmet: the first fb edge comes about 1.1 ns early, beyond the
       trim (pending keys restart_latency_range and relock_trim_temperature).
   * - R6
     - With the band 18 MHz off, vi rails and the count equals W, so lock was
       declared with a 48 ps static error.
     - functional
     - vi_mon window required for lock, running-sum loss of lock, cal_fail on
       an ACQUIRE time-out.
     - vi_mon built. Logic bench cases railed_band and out_of_range give
       cal_fail, slip gives lost, and the planted fault that drops the window
       from the lock rule is caught by railed_band. Covered.
   * - R7
     - At the plan's own rate the transistor loop and the VCO sweep take 2 to
       4 hours of CI.
     - blocks CI
     - Preset calibrated at the deck's own step, so a 2 ps step stands. Bench
       times are recorded. Faults aim at short benches.
     - bench wall times in the README. Covered, and the split of the loop
       run is withdrawn (L7).
   * - R8
     - A DC-coupled varactor sees 2.4 V across its oxide, a three-level latch
       does not fit at ff_m40, and a DC-coupled LO buffer reaches Vce 1.86 V.
     - removes margin
     - AC-coupled varactors with gates near 1.0 V, two-level CML with emitter
       followers, AC-coupled LO buffer.
     - vco bench at ff_m40 (divider_range, now measured there), operating
       points in each block's comments. Covered.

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
       the stimulus mended and the error taken from the lock point, the row is
       met at all three corners (19.94 to 19.95 ps in the CI run of commit
       9a457f1, schematic).
   * - S2
     - Four 2/3 cells divide by 16 to 31 only, so N plus an offset wraps at
       31, and an offset set by the 80 MHz logic lasts about four divider
       cycles instead of one.
     - The first-cycle offset is replaced by the slip cell on transistors,
       which counts the fb edges after the release and holds the chain's own
       mode inputs at N - 1 for k whole cycles (0 to 31), so nothing wraps and
       no 80 MHz signal times a divider cycle (doc/notes/restart-latency-range.rst).
     - logic bench cases trim_carry and trim_end; model bench row
       restart_phase.
   * - S3
     - The restart trim is taken only at a channel calibration. A 60 C warm-up
       after calibration moves the restart latency by about 20 ps, and relock
       grows to about 535 ns.
     - The trim is refreshed from early at each wake, one step a wake. The
       replica of the divider and cml2cmos delay in the PFD reference path is
       not built, and the model bench measures a latency drift of -110 to
       -196 ps from -40 to 125 C.
     - logic bench case trim_drift; model bench relock cases trimmed at
       -40 C and woken at 125 C; pending key relock_trim_temperature.
   * - S4
     - The relock budget counts only hold leakage as restart frequency error.
       Tail current and varactor bias restart about 55 ns before they must be
       settled, and a 3 mV residue on the integral varactor bias is 150 ppm.
     - The restart bench (bias, VCO, divider, pumps and hold switch on
       transistors through 100 us of standby and a wake at each corner) is
       built and prints the frequency error, latency, hold leakage and vi
       steps that the relock model will take. Bias wakes within 11 ns (L4)
       and dump follows vi through the wake (L5), but the restart frequency
       error is still +56 to +181 ppm against 10 ppm (CI run of commit
       9a457f1, schematic).
     - restart bench at every corner in CI: project rows bias_wake (met),
       restart_frequency and hold_leakage (pending), and pending keys
       restart_wake_settling and vco_start_clamp.
   * - S5
     - One count in a 64-cycle window is 155 MHz, so a dead pump or PFD with
       the VCO 5 MHz off still declares lock in 3.2 us and loses it only after
       25 us.
     - The logic takes lock from the flag wide, with a run of 256 clean
       reference cycles in ACQUIRE and 64 in WAKE besides the count and the
       vi window. The phase flag (phase_flag) now makes wide on
       transistors (section 4, W2).
     - logic bench cases dead_pump, flag_low_dead_pump (never lock) and
       flag_high_cold, flag_high_wake (cal_fail); flag bench row phase_flag.
   * - S6
     - The 4.5 ps static offset holds only at mid-range. With vi near 0.72 V
       and 3 % mismatch the offset reaches about 19.5 ps, and the arbiter
       trims to zero skew instead of the lock point.
     - Partly built. The pump bench measures the lock point with no added
       mismatch and with 3 % of either sign set inside the pumps (worst
       +9.4 ps at tt, +10.1 ps at ss_125, +7.4 ps at ff_m40, schematic), still
       above the 4.5 ps budget. The model's relock cases run 3 % mismatch of
       either sign with vi on either side of the channel band. The arbiter,
       and the trim with it, still aims at zero skew of the first edges and
       not at the settled offset.
     - project row static_offset (pending, three attempts) and pending key
       relock_offset_range.

3 Findings on the first loop
============================

The first loop on transistors was reviewed against its own netlists, benches
and notes, with reruns of the pump and loop benches at tt and a .noise run of
the VCO's varactor bias ladder. The table gives each finding, the fix and the
run that covers it now. Figures are schematic. Where no other run is named,
they come from the CI run of .ci/run on a clean clone of commit 9a457f1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - PFD and pumps lock with fb 13 ps after ref, and the loop bench stepped
       from zero, so its 20 ps step lay 7 ps from the lock point. The preset
       missed the frequency that the closed run saw by about 180 ppm.
     - blocks lock, relock
     - Matched output sides and reset stack in the PFD, two-stage dump
       buffers in both pumps, the 3 % set inside the pumps' own sources. The
       loop bench measures its lock point at the preset vi in the same run,
       steps 20 ps from it, and takes its preset with the pumps on and the PFD
       held off.
     - Project row static_offset on the pump bench at every corner, unmet
       after three attempts (worst +9.4 ps at tt, +10.1 ps at ss_125, +7.4 ps
       at ff_m40, pending). Rows lock_tt and lock on the loop bench, met at
       every corner (err_ratio 0.079 at tt, 0.248 at ss_125, 0.052 at ff_m40,
       lock point 6.2, 7.2 and 4.8 ps, in the CI run of commit 9a457f1,
       schematic).
   * - L2
     - cp_prop's m = 10 cascodes add 1.03 pF to vp while the switches conduct,
       so vp keeps about half of each correction.
     - blocks bandwidth, phase_margin
     - Cascodes and sources sized for headroom: 0.83 pF added with the
       switches on (AC of the cell at tt), Cp trimmed to 0.63 pF. The pump
       bench prints the measured proportional response vp_area_mvns_per_ps
       for the model.
     - pump bench figure vp_area_mvns_per_ps at every corner (5.53 mV ns/ps
       at tt, 1.35 times Ip R, doc/notes/pump-detector-gain.rst). The model
       measures the same response on the loop's own edge paths and takes its
       proportional gain from it. Rows bandwidth and phase_margin are met at
       every corner.
   * - L3
     - cp_prop's dump node is a 6k to 6k divider, so 3 % mismatch moves it
       about 90 mV, and the spur bench's ideal mismatch sources never reached
       it.
     - blocks spur
     - The dump node follows vp through a two-stage buffer, and the bench
       sets the 3 % by the pumps' up_scale parameter and prints the mismatch
       it applied.
     - Row spur on the pump bench at every corner (-60.8 dBc at tt with the
       3 % inside the pumps).
   * - L4
     - Waking the bias RF group cut the master mirror off for 160 to 200 ns.
     - blocks relock
     - The RF group has its own always-on master and is switched at its
       cascode gates, with the gate line parked at its run level.
     - project row bias_wake on the restart bench at every corner: every RF
       current within 1 % of its final value 3.3 to 11.1 ns after en_rf,
       ictl and ihold moved by 0.002 % (doc/notes/bias-wake.rst).
   * - L5
     - Releasing hold joined an unbiased dump-buffer node to vi.
     - blocks relock
     - The dump buffer and the references of cp_int run from ihold, a core
       current that stays on in standby, and the pump is switched off at its
       dump side, so dump follows vi through the wake. Releasing hold now
       moves vi by 0.1 to 0.3 mV. Setting hold still steps vi by over a
       millivolt (vi moves +1.1 to +3.7 mV across standby and wake with the
       leakage), and the varactors' gate leakage is 64 pA at tt and 268 pA at
       ff_m40, so the frequency error at restart is still +56 to +181 ppm
       (CI run of commit 9a457f1, schematic; project rows
       restart_frequency and hold_leakage, pending, and pending key
       restart_wake_settling).
     - restart bench at every corner in CI: project rows restart_frequency
       and hold_leakage, and figures vi_release_mv and vi_step_mv.
   * - L6
     - The 2/3 cells in reset left emitters between junctions with no
       current, so operating points failed at ss_125 and ff_m40, and vcb sat
       at 1.35 V.
     - blocks every row at two corners
     - Every latch has small NMOS bleeds on its emitter nodes, the reset
       cascodes have rppd to vss, the forcing cascode bases sit at 0.88 vcc
       instead of vcc (the forward-biased collector junction was what stopped
       Newton), and the clock-bias device has 0.35 V of rppd in its drain
       (1.17 V at most across it). tspc_div4 grounds its inner nodes in reset.
     - vco, pump, loop and restart benches find their operating points with
       no .ic on the divider at every corner (doc/notes/div-op-cascode-base.rst).
       The vco bench needs KLU for one deck at ff_m40, for a reason not found.
   * - L7
     - A split loop run would not be the specification's row.
     - would void lock
     - The split is withdrawn. The loop bench makes one operating point and
       at most two preset runs, saves only its probes and runs with KLU.
     - loop bench at every corner in CI, its run time in README.

4 Findings on the relock path
=============================

The whole restart path was reviewed after the first loop held lock at every
corner: the restart cell, the PFD, both pumps, the divider cells, the logic,
the model, the restart, loop and model benches and their notes, with reruns of
the loop bench at ss_125 and of the model and restart benches at tt. The table
gives each finding, the fix and the run that covers it. Figures are schematic
or model on schematic blocks, each with the run that made it. The last whole
run of .ci/run (commit d535e2c) did not finish inside the working session
(README section 2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The restart cell's early was 1 when the reference side won the
       arbiter, which is an fb edge that came late, while the logic and the
       model read it as the fb edge first.
     - breaks relock and every calibration
     - early is taken from the fb side of the mutex, with both mutex outputs
       equally loaded, so early is 1 when the first fb edge after the release
       reaches the PFD before ref_pfd. The logic and the model state the same
       sense where early enters them.
     - arbiter bench at every corner, project row arbiter_sense: 0, 0 and 0
       decisions against the sense at tt, ss_125 and ff_m40, with the first
       fb edge 20 ps and 5 ps either side of ref_pfd. Covered.
   * - W2
     - No circuit made the phase flag, and with wide low the logic declared
       lock about 300 ns after every wake whatever the phase.
     - breaks lock detection
     - phase_flag measures the time one PFD pulse is high alone and latches
       it per clk80 cycle. Lock in WAKE also needs a count window, and a
       flag_test pulse at the start of WAKE and ACQUIRE must come back on
       wide before lock is allowed, so a flag stuck at either level never
       gives lock. The model takes the flag's measured margins of each sign.
     - flag bench at every corner, project row phase_flag (0, 0 and 0 wrong
       decisions, thresholds 30/35, 35/40 and 20/20 ps at tt, ss_125 and
       ff_m40, self-test
       seen). Logic bench cases flag_low_dead_pump (never locks),
       flag_high_cold and flag_high_wake (cal_fail), 0 failures of 31 cases.
       The loop bench prints wide_cycles over cycles 20 to 40 (not read yet,
       because the loop bench of the run of d535e2c did not finish).
       Covered.
   * - W3
     - The pumps were enabled about 12.5 ns before the first comparison,
       while cp_int needs 15 to 21 ns to match, and the standby entry order
       of the benches differed from the logic's.
     - breaks the restart budget
     - pll_seq enables the pumps at wake entry, releases hold one clk80
       cycle later and raises the request one cycle after that, and sets hold
       a cycle before the pumps stop at standby entry. cp_prop parks its PMOS
       gate line near its run voltage in standby. The restart bench reads the
       order from the RTL in Icarus.
     - restart bench in the logic's own order, judged at tt in CI. The pumps'
       settling from en_cp is still 18 to 27 ns and their dump nodes 19 to
       77 ns (pending key restart_wake_settling). Partly covered.
   * - W4
     - wake_first_error read 20 ps by construction, because the loop bench
       stretches its release cycle.
     - misleads a figure
     - The row's description says that it checks the placement of the step.
       The restart bench's closed wake keeps a 320 MHz reference running and
       prints the real first compared error.
     - restart bench figure first_compared_error_ps: -1135 ps at tt in a
       cut-down copy of the closed wake (commit 0477618). The closed wake runs
       under make restart-wake, outside CI (pending key restart_closed_wake).
       The error itself is W5.
   * - W5
     - At trim 0 the first fb edge comes 0.93 to 1.18 ns before ref_pfd,
       beyond the offset and the trim, and the latency drifts -110 to
       -196 ps over temperature.
     - breaks relock and cold start
     - Built as the slip cell. A reset state whose first count follows p gave
       a count of 27 but stopped the operating point whenever a div23_ls
       resets with L3 set (doc/notes/div-reset-first-count.rst), and a
       first-cycle offset cell had no effect with the all-zero reset. The slip
       cell holds the chain at N - 1 for k cycles after the first fb edge and
       the restart cell holds pfd_en until it is done; the logic searches k
       and the delay and carries between them at each wake. Cold start now
       ends without cal_fail. The first compared error with the chosen codes
       still misses its 8 ps by about the static offset, because the trim
       aims at zero skew, and the latency's drift over temperature is not
       cancelled
       (doc/notes/restart-latency-range.rst).
     - model bench rows cold_lock, relock and restart_phase (cal_fail clear
       in every cold start, relock 506.3, 790.6 and 537.5 ns, restart_phase
       -12.20, -16.06 and -10.30 ps at tt, ss_125 and ff_m40, CI run of
       .ci/run on commit 12ee2a4, model on schematic blocks); logic bench cases trim_carry and trim_end; pending keys
       pll:spec:restart_phase, pll:spec:relock and relock_trim_temperature.
   * - W6
     - The tank started about 2 ns after en_vco with start still low, and
       two identical wakes differed by 90 ps of latency at ss_125.
     - breaks the restart's determinism
     - The steering clamp is back in the VCO, with the thin-oxide
       varactors kept. The tank stays within 0.1 mV until start rises, and
       the first fb edge follows the trimmed release within 0.2 ps, where it
       moved in whole VCO periods before (doc/notes/vco-steering-clamp-restart.rst).
     - restart bench row restart_repeat: -0.06 ps at tt and +0.06 ps at
       ff_m40 (signoff sim of bench restart, commit 5ad0381 with the clamped
       VCO, schematic); at ss_125 that bench stopped in its standby deck
       (pending keys vco_start_clamp and restart_corners).
   * - W7
     - Setting hold stepped vi by 1.5 to 1.9 mV, and the thin-oxide integral
       varactors leak 64 to 474 pA.
     - breaks relock
     - The two hold-switch gates are driven from one stage through an
       inverter and an equal-delay pass gate (set step 0.11 to 0.19 mV).
       Thick-oxide varactors cut the VCO's leakage to under 0.05 pA but are
       out with the steering clamp.
     - restart bench project rows restart_frequency (+15.67 ppm at tt,
       commit c4bbf3f) and hold_leakage (65.1 pA at tt, the same run),
       pending. Partly covered.
   * - W8
     - Standby drew 6.82 mW against 3 mW.
     - breaks power_standby
     - clk80 is gated to the band counter, band search and lock detector in
       standby (logic estimate 1.10 to 0.40 mW). A gated header on the 2/3
       cells was tried three times, the best at 2.077 mW, and is out, the
       last time because the restart edge stopped following the trim
       (doc/notes/restart-standby-power.rst, doc/notes/div-header-trim.rst).
     - power bench row power_standby (6.14 mW at tt, signoff sim of bench
       power on commit 93507fc), pending.
   * - W9
     - Three measures of the lock point disagreed by up to 5 ps at ss_125.
     - misleads err_ratio
     - One lock point on the loop's own edge paths (blocks.lock_point) serves
       the loop bench's step and err_ratio and the model. The pump bench
       keeps its own lock decks for time (pending key lock_point_pump).
     - loop bench lock_point_ps (9.694 ps at tt, commit 88dda85) and
       err_ratio (0.162, the same run); ss_125 and ff_m40 not yet run on the
       new lock point. Partly covered.

The smaller findings were covered as follows. The model takes the trim step
measured on the latency deck at two codes (6.33 ps at tt) and the VCO's drift
after a release from the restart bench's figure at tt, and the model bench
names its slowest relock case with the reason. The restart bench's comment on
the release time was corrected to the 34 ns after wake that pll_seq gives. The
alternating fb edge of about 0.3 ps in the locked cycles was not studied
further.

5 Findings on the drawn cell and the flow
=========================================

The drawn div23_hs, its extraction in the loop's benches and the logic's flow
were read against their benches. The table gives each finding, the fix and
the run that covers it. These findings carry ids of their own (D), because L1
to L7 name the findings on the first loop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The first floorplan of div23_hs, one row of latch slices, divided to
       10.0 GHz at tt against 11.5, because its wiring ran the width of a
       180 µm row.
     - breaks fmax
     - Two mirrored rows about a central clock entry, then shorter q2p and
       q2n and reordered tracks (doc/notes/layout-div23-hs-floorplan.rst).
     - divhs bench row fmax: 15.75, 11.75 and 16.5 GHz at tt, ss_125 and
       ff_m40, extracted (signoff run of div23_hs.toml on commit c7e4dc8).
       The margin at ss_125 is one 0.25 GHz step.
   * - D2
     - With the extracted cell in the loop, the model bench's latency deck
       at tt and -40 °C found no operating point on either solver.
     - stops the model rows
     - A deck away from 27 °C whose operating point both solvers miss starts
       from a DC sweep of temperature from 27 °C (doc/notes/bench-op-klu.rst).
     - model bench at tt, signoff sim on commit f09b2b1, and every whole run
       after it.
   * - D3
     - With the extracted cell the first fb edge after a restart comes
       -554 ps from ref_pfd at tt and 27 °C against -1108 ps on the
       schematic, so the restart error still lies beyond the trim.
     - breaks relock
     - None yet (restart_latency_range). The extraction moves the restart
       phase by half a nanosecond, so the schematic cell is no guide to it.
     - model bench latency_27_ps, signoff sim of bench model at tt on commit
       8a41492, extracted div23_hs.
   * - D4
     - The logic's clock tree, built by the flow from sg13g2_buf_16, drew
       1.29 of the routed logic's 2.87 mW at tt.
     - raises power
     - Tree buffers limited to sg13g2_buf_4, 2.05 mW in all
       (doc/notes/flow-clock-power.rst).
     - flow bench, setup slack 4.444 ns, hold slack 0.091 ns, no violation
       (signoff sim of bench flow on commit 04d731c).
   * - D5
     - The standby header in the 2/3 cells met standby power (2.077 mW at
       tt), but the restart edge stopped following the trim.
     - breaks relock
     - Header out again (doc/notes/div-header-trim.rst, W8).
     - model bench trim step, signoff sim at tt on commit 2b19a4f.
   * - D6
     - With the extracted div23_hs in every bench of pll.toml, the loop
       bench's closed run took over 53 CPU-minutes at tt against about 28 on
       the schematic, and the whole sign-off run passed its time limit.
     - stops CI
     - The loop's benches simulate the schematic cell; the extraction is
       signed off alone in div23_hs.toml (pending key div23_hs_in_loop).
     - CI run of .ci/run on commit 93c7d0c; the extracted figures at tt are
       listed with the pending row.
   * - D7
     - On the extraction, the vco bench's chain deck at band 0 and vi 0.80
       at ss_125 counted 30, 31, 31, where the schematic counts 31.
     - breaks divider_range on the extraction
     - Studied: the 30 is the second output cycle after reset, which on
       the extraction starts 0.48 ns later; every later cycle counts 31
       (doc/notes/div-extracted-first-cycles.rst). Open with the restart
       repair (restart_latency_range); the loop's benches run the schematic
       cell (pending key div23_hs_in_loop).
     - vco bench miscount_bands 1 at ss_125, CI run of .ci/run on commit
       93c7d0c; the chain deck on the extraction, scratch copy from the CI
       run of commit db11a75.

6 Findings on the restart as built
==================================

The restart as built was reviewed after the slip cell and the steering start
clamp were in: the restart, slip, divider and pump cells, the logic, the
model and their notes, with the model's latency decks probed at -40 and
125 °C, model relock cases run with one start error removed at a time, and a
whole-core deck run on the schematic and on the extraction of div23_hs. The
table gives each finding, the fix and the run that covers it. Figures are
schematic, or model on schematic blocks, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - On the ss process the chain's first counted tank edge after a release
       moves by a whole VCO period between -40 and 125 °C, because the
       first counted crossing is the first one after div23_hs leaves reset,
       and that moves about 350 ps with temperature.
     - voids relock at ss_125 and ff_m40
     - Not yet fixed. A chain released a reference cycle ahead of start
       oscillates on its quiet AC-coupled clock, and a static clock offset
       that holds it needs the drawn div23_hs redrawn (three recorded
       attempts in doc/notes/restart-first-count.rst). The logic now
       carries a whole slip at a wake whose phase flag stays wide for two
       clk80 cycles (doc/notes/logic-wake-slip.rst).
     - model bench figures restart_count_m40, restart_count_27,
       restart_count_125 and project row restart_count at every corner
       (pending: 20/20/20, 23/23/22 and 19/18/18 periods at -40, 27 and
       125 °C at tt, ss_125 and ff_m40 in the CI run of .ci/run on commit
       dc3cc56); logic bench cases slip_wake_late and slip_wake_early.
   * - T2
     - The arbiter and the trim converge on zero skew of the first edges
       while the loop settles at its static offset, so every wake starts
       about one offset from lock.
     - voids relock and restart_phase
     - The arbiter's up input reaches its latch two delay-line units after
       dn, which puts its decision point on the lock point and tracks it
       over corners (+9.28, +13.15 and +6.04 ps at tt, ss_125 and ff_m40).
       The model bench measures the point on transistors and the model
       decides early about it (doc/notes/restart-arbiter-lock-point.rst).
       A fixed skew cannot follow the 6 ps that 3 % pump mismatch moves the
       lock point.
     - arbiter bench row arbiter_sense, 20 ps either side of the measured
       point, at every corner; model bench figures arbiter_point_ps and
       arbiter_from_lock_ps and row restart_phase (-7.62, +0.57 and
       -9.69 ps at tt, ss_125 and ff_m40 in the CI run of .ci/run on commit
       dc3cc56, model on schematic blocks); pending keys
       pll:spec:restart_phase and relock_offset_range.
   * - T3
     - The model held its wake-drift ramp at the end value of a short
       window for the whole relock, from figures typed in from another run.
     - the relock row's evidence could not be trusted
     - The model bench measures the VCO's course after a wake at the
       corner: the latency deck runs on to 32 ns after the release and a
       deck of the VCO and bias cell runs to 600 ns, each read against its
       own settled end, and the model follows the joined course. It showed
       a drift of +517 ppm at 3.2 ns settling over 600 ns, from the
       varactor bias taps (doc/notes/model-wake-drift.rst).
     - model bench, printed course and row relock (821.9, 1009.4 and
       806.3 ns at tt, ss_125 and ff_m40 in the CI run of .ci/run on commit
       dc3cc56); pending keys pll:spec:relock and vco_wake_drift. A divider
       at a quarter of its impedance with about 39 pF on each tap is the
       next attempt (doc/notes/vco-bias-taps.rst).
   * - T4
     - The hold step and the thin-oxide varactors' gate leakage put the
       held frequency off by up to 80 ppm, and the held node leaked up to
       3 nA at 125 °C.
     - leaves restart_frequency and hold_leakage unmet
     - Thick-oxide integral varactors on taps 0.3 V higher, a 10 and 7 µm
       thin-oxide hold switch with a thick-oxide input selector, and
       vi_mon's input pair at half its gate area. A thick-oxide switch and
       input pair did not work at 1.2 V of gate drive
       (doc/notes/pump-hold-thick-oxide.rst).
     - restart bench rows restart_frequency (-1.81 ppm) and hold_leakage
       (-0.76 pA) at tt (signoff sim on commit 2eb768c), now at every
       corner; hold leakage at 125 °C within 27.6 pA on every process
       (model/blocks.hold_leakage on the same commit).
   * - T5
     - In standby each 2/3 cell drew about 410 µA in branches that hold no
       state.
     - voids power_standby
     - Switched stateless branches were built and drawn in every cell. They
       met standby power in the bench's standby deck and the restart edge
       followed the trim within 0.03 ps, but beside the new cml2cmos, cp_int,
       vi_mon and VCO the restart and power benches' settle decks stopped at
       standby entry, so the cells are back without the switch (fourth
       recorded attempt, doc/notes/restart-standby-power.rst).
     - power bench row power_standby, pending (2.115 mW at tt in the
       bench's own standby deck on commit a44da43 with the switch; the CI
       run of .ci/run on commit dc3cc56 for the settle decks that stopped).
   * - T6
     - The extraction of div23_hs costs no CPU in a whole-core deck, so the
       reason for simulating its schematic in the loop's benches does not
       hold.
     - the drawn cell is not back in the loop
     - Not yet done (pending key div23_hs_in_loop).
     - none yet.
   * - T7
     - Gates were eased for time: circuit faults at a release only, the
       model-row fault at a release only, the restart rows at tt alone, and
       the restart bench stopped at ss_125.
     - CI no longer checked what it had checked
     - cml2cmos parks its level shift and lower nodes when icml is off, so
       the restart bench runs at every corner, and its wake decks run at a
       20 ps step until 2 ns before the release
       (doc/notes/cml2cmos-standby-levels.rst, doc/notes/restart-bench.rst).
       filter_r_third runs in CI on the short gain bench. vco_bank_bit4
       and pump_prop_up_source still run at a release only.
     - restart rows at every corner in CI; gain bench rows bandwidth and
       phase_margin; pending key fault_model_row.
   * - T8
     - The model bench printed its band frequencies as 0.0000 GHz.
     - misleads a figure
     - Distinct names for the band list and the trim table
       (doc/notes/model-band-figures.rst).
     - unit test of the printed figures on a known band table.
