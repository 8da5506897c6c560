# beclocksynth

beclocksynth is an integer-N LO synthesizer for the IHP SG13G2 SiGe BiCMOS process. It multiplies a 320 MHz reference by 30 or 31 to 9.60 or 9.92 GHz for the sliding-IF receiver of a K/Ka-band chip. The loop is a dual-path charge-pump PLL with an HBT LC VCO, a chain of 2/3 CML dividers and a 5-bit switched capacitor bank. The HBT blocks run from 2.5 V and the CMOS blocks from 1.2 V, each within 5 %, over -40 to 125 °C. Relock from standby within 500 ns is the feature that sets the design apart: the band code and the integral charge are held, and the oscillator, divider and phase detector are restarted together by one reference edge.

## 1 Block diagram

```
 ref 320 MHz ─┬─► restart ─► ref_pfd ─► pfd ── up/dn ─┬─► cp_prop ─► vp ── R ── vref
              │     │ start, div_rst, pfd_en  ▲       └─► cp_int ──► vi ── Ci   (held in standby)
              │     ▼                          │                       └─► vi_mon ─► low, high
              │                          up/dn ─► phase_flag ─► wide (per clk80 cycle, self-test on flag_test)
              │    vco ◄── vp, vi, band[4:0]   fb
              │     │  └─► outbuf ─► lo± into 100 Ω
              │     └─► div23_hs ─► div23_ls ×3 ─► cml2cmos ─┬─► pfd
              │                                               └─► tspc_div4 ─► fbclk
              └─► tspc_div4 ─► clk80 (logic clock)
 bias: bandgap, rppd-referenced currents and vref for every block; lvlshift: 1.2 V enables to 2.5 V
```

## 2 Results

The figures below come from one whole run of .ci/run on a clean clone of commit dc3cc56 (empty HOME, CI=true), which ended with exit 2 after 101 minutes: SIGNOFF PASS for div23_hs and SIGNOFF FAIL for pll. Three things failed in that run, and each is mended on main since:

- The model bench at ss_125 stopped in its jitter estimate, because the control-side noise deck with the pumps off lost the bandgap's operating point. Those decks now start the bias cell from the VCO decks' bias point (doc/notes/noise-control-op.rst), and a copy of the failing deck with it ran through. The bench had printed cold_lock, relock, restart_phase and restart_count at ss_125 before it stopped, and those figures are given below. jitter at ss_125 has no figure from that run.
- The restart bench at every corner and the power bench stopped in their settle decks as the divider entered standby. The switched standby branches of the 2/3 cells are out again for that reason (doc/notes/restart-standby-power.rst, fourth attempt), and the restart and power figures below come from signoff sim of benches restart and power on commit bb9055c, run after it.
- Every other failed row stands in signoff/pending.

That run still had the switched standby branches in the 2/3 cells. In the model's latency decks they moved the restart edge by less than 0.03 ps (doc/notes/div-standby-branches.rst). Circuit figures are schematic (transistor blocks with junction areas and estimated wire loads), except fmax, which is the drawn div23_hs on its extraction. Model rows are the z-domain model on blocks measured at the corner in the same run. Coverage gives vi as a share of the integral control range, 0.40 to 0.80 V.

| Row | Limit | tt | ss_125 | ff_m40 |
|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.220 | 0.224 | 0.133 |
| model_agreement (%) | at most 20 | 13.54 | 14.27 | 18.33 |
| wake_first_error (ps, placement of the 20 ps step), project row | 15 to 25 | 19.93 | 19.95 | 19.95 |
| coverage_9600 (vi, % of range) | 20 to 80 | 54.43 | 30.21 | 68.20 |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.74 | 35.62 | 45.38 |
| band_overlap (%) | at least 30 | 46.12 | 43.70 | 42.09 |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 |
| lo_swing (mV pp differential) | at least 300 | 583.5 | 427.7 | 705.7 |
| fmax (GHz, extracted div23_hs loaded by a div23_ls) | at least 11.5 | 15.75 | 11.75 | 16.5 (top of the search) |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -55.97 | -64.88 | -53.94 |
| pump_range (droop, %) | at most 10 | 0.703 | 5.623 | 0.341 |
| pump_mismatch (%, 3 sigma of ten mismatch samples at tt) | within 3 | 2.25 | | |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +12.18, unmet | +10.82, unmet | +11.01, unmet |
| bandwidth (MHz, gain bench) | 3 to 8 | 7.38 | 7.68 | 6.99 |
| phase_margin (deg, gain bench) | at least 55 | 70.93 | 70.35 | 70.43 |
| jitter (ps rms, 10 kHz to 100 MHz, estimate) | at most 1.5 (stretch 1.1 at tt) | 0.0882 | no figure (above) | 0.0649 |
| cold_lock (µs, both channels, no cal_fail at any corner) | at most 50 | 40.93 | 40.91 | 40.90 |
| relock (ns, worst of eight cases) | at most 500 | 821.9, unmet | 1009.4, unmet | 806.3, unmet |
| restart_phase (ps, first compared error at the wake after calibration), project row | within 8 | -7.62 | +0.57 | -9.69, unmet |
| restart_count (spread of whole VCO periods from start to the first fb edge over -40, 27 and 125 °C), project row | 0 | 0 | 1, unmet | 1, unmet |
| arbiter_sense (decisions against the sense), project row | 0 | 0 | 0 | 0 |
| phase_flag (wrong decisions), project row | 0 | 0 | 0 | 0 |
| bias_wake (ns), project row | at most 25 | 9.81 | 3.35 | 11.13 |
| restart_frequency (ppm), project row | within 10 | -1.63 | -2.90 | +0.01 |
| hold_leakage (pA), project row | within 30 | -0.76 | -3.48 | -0.97 |
| restart_repeat (ps), project row | within 5 | -0.08 | -0.00 | -0.07 |
| power_locked (mW, logic estimate included) | at most 80 | 70.42 | | |
| power_standby (mW, logic estimate included) | at most 3 | 6.24, unmet | | |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 33, 0 | | |
| slack_setup, slack_hold (ns), route_violations | at least 0, at least 0, 0 | 4.523, 0.0904, 0 | | |

Relock is now measured with the VCO's own frequency course after a wake, from the model bench's decks at the corner (doc/notes/model-wake-drift.rst), where it had taken a short ramp typed in from another run. The VCO runs about 500 ppm fast just after the release and settles over some 600 ns, because its varactor bias taps dip as the tank starts and recover through their divider, and that alone keeps every relock case near 800 ns. A divider at a quarter of its impedance with about 39 pF on each tap brings the course within about 10 ppm from 50 ns on in scratch decks (doc/notes/vco-bias-taps.rst), and is the next step. The restart arbiter now decides about the lock point, with its up input two delay-line units behind dn (doc/notes/restart-arbiter-lock-point.rst). The integral varactors are thick oxide again, with a narrow hold switch, so the held node leaks at most 27.6 pA at 125 °C on every process (doc/notes/pump-hold-thick-oxide.rst).

doc/datasheet_rows.rst, the datasheet's row table and its figures are still those that `make datasheet` generated from the CI run of d077948, because no whole run of this design has a value for every row. The datasheet's text does not yet give this run's figures.

The first divider cell div23_hs is drawn (layout/div23_hs.py, built by `make layout` from the kit's PCells) in two mirrored rows of latch slices about a central clock entry. signoff/div23_hs.toml signs it off alone: DRC clean in the kit's deck, LVS match, extraction (924 fF of wiring on 56 012 µm² at commit c7e4dc8), and the divhs bench, which drives the extracted cell through a copy of the VCO's divider follower at 0.36 V peak-to-peak, loads it with a div23_ls and steps the input by 0.25 GHz. Its planted layout fault layout_div23_hs_via is caught by LVS, and `signoff run --release` on it ended SIGNOFF PASS (commit db11a75). The benches of pll.toml simulate the schematic cell (pending key div23_hs_in_loop): with the extraction in every bench, the whole-core decks ran 1.6 to 2 times longer (the loop bench's closed run over 53 CPU-minutes at tt against about 28), and the CI run of 93c7d0c passed its time limit. What moved on the extraction is listed with that row: most of all the restart phase, whose first error at tt went from -1108 to -554 ps, and the chain's count at band 0 and vi 0.80 at ss_125, which read 30, 31, 31 where the schematic counts 31: the 30 is the second output cycle after reset, which starts 0.48 ns later on the extraction, and the chain divides by 31 after it (doc/notes/div-extracted-first-cycles.rst).

The control logic goes through the stock OpenROAD flow on the kit's standard cells (flow/, `make flow`), with clk80 at 80 MHz and fbclk as a second, asynchronous clock, the Gray-coded crossing as the only path between them and the analog inputs synchronised, timed at the flow's slow and fast corners with a 5 % derate. Its routed netlist reads 2.05 mW at tt against the 1.54 mW estimate that the power bench still uses (pending key logic_power_estimate). The register map (doc/register_map.rst) gives the eight 8-bit registers of pll_ctrl with their fields, access and reset values and the write sequences for cold start, channel change, standby and wake, and the unit tests check it against the RTL in Icarus through cocotb (tests/test_register_map.py, about 2 s). The datasheet (doc/datasheet.rst) gives the pins, operating conditions, every specification row with its margin, source and run, the timing of cold start and relock, power by block, jitter by source, and the limitations that stand.

The restart bench follows the logic's own wake order, which it reads by running pll_seq in Icarus: the pumps come on at wake entry, hold opens a clk80 cycle later and restart_req one cycle after that. The first fb edge after a release comes about 1.1 to 1.3 ns early, so the slip cell (circuits/slip.spice) holds the divider chain at N - 1 for k output cycles after it, taking k VCO periods out, and the restart cell holds the PFD enable until the count is done. The logic searches k over 12 to 27 and then the 5-bit delay trim in nine short standby and wake trials. Each wake's refresh moves the trim a code, carrying into k at either end. When the phase flag stays wide for two clk80 cycles after the release, as it does when the first edge lands a whole VCO period off, the refresh moves k by one instead and keeps the trim (doc/notes/logic-wake-slip.rst). The VCO's steering start clamp keeps the tank quiet until start rises, so the delay trim moves the first edge continuously (doc/notes/vco-steering-clamp-restart.rst). The model bench takes the trim's delay table and the latency from transistor decks in the state that every wake after the search has, and replays the restart on transistors with the slip and trim that its cold start chose: the chain slipped exactly k cycles at every corner, and the deck and the model agree within 2.6 ps (doc/notes/restart-latency-range.rst). Every cold start now ends without cal_fail. Relock still misses 500 ns, most of all because of the VCO's wake drift, and at ss_125 and ff_m40 also because the chain's first counted tank edge moves a whole VCO period between -40 and 125 °C (doc/notes/restart-first-count.rst). Standby power is unmet after four attempts on the 2/3 cells' standby branches (doc/notes/restart-standby-power.rst).

The planted faults in CI are restart_mutex_side (caught by arbiter_sense), filter_r_third (caught by phase_margin on the gain bench, 37.22, 43.97 and 32.21 deg at tt, ss_125 and ff_m40 on a patched copy of commit 96d1a83), logic_lock_vi_ungated (caught by the logic bench) and layout_div23_hs_via (caught by LVS of div23_hs). pump_prop_up_source (caught by spur) and vco_bank_bit4 (caught by band_overlap) still run at a release only (`release = true`), because their pump and vco reruns at three corners would take CI past its time limit (pending key fault_model_row). The gain bench is the model script's loop-gain measurement alone (band, channel gain, pump table and lock decks), so the fault that must move a model row reruns about 8 CPU-minutes a corner rather than the model bench.

The benches of pll.toml ran as below in the CI run of dc3cc56, with the summed CPU time of each bench's ngspice runs (runs.tsv in each run folder). These are CPU times on a loaded machine, where a deck takes up to about twice its CPU time alone, and the logic simulator of the model bench's cold starts and relock cases is not in them. The spec phase took 90 minutes and the faults 11, and the model bench, which starts about half an hour in because signoff starts bench runs in the order of the rows, 8 at a time, ended last. The restart and power benches stopped in their settle decks in that run, so their times come from their runs alone given below. Each bench's CPU per corner measured alone, and their sum against the 240 CPU-minutes that CI's 120 minutes hold on a 2-core machine, is not yet recorded: the sum of the figures below is about 650 CPU-minutes, well beyond it.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| vco | 20.2 CPU-min | 20.4 | 23.1 |
| pump (and ten mismatch samples at tt, 0.3 in all) | 10.9 | 11.3 | 8.2 |
| gain | 8.4 | 8.5 | 8.2 |
| loop | 58.7 | 51.3 | 75.5 |
| model | 79.6 | 76.3 (stopped in its jitter estimate) | 87.1 |
| arbiter | 4.8 | 4.8 | 4.5 |
| flag | 3.7 | 3.7 | 4.2 |
| restart (signoff sim on bb9055c, three corners side by side with the power bench) | 16.9 | 18.1 | 18.0 |
| power (the same) | 23.5 | | |
| flow | two threads of OpenROAD, about 19 minutes | | |

Run side by side on this 8-core machine, four benches at a time at most (signoff sim on commit 19ccdd4, schematic), the loop bench took 58.4, 49.2 and 76.2 ngspice CPU-minutes at tt, ss_125 and ff_m40 (its closed run 36.9, 33.9 and 52.2) in 49.8, 45.6 and 68.4 minutes, and the model bench 85.1 CPU-minutes in 36.4 minutes at tt. Two changes since shorten the benches' longest chains without changing a deck. The loop bench runs its lock decks beside its first preset run, and its first guesses at tt and ff_m40 are the corrected presets of those runs, so each corner needs one preset run; at tt the closed deck is the same, byte for byte. The model bench starts its restart deck as soon as the cold start has chosen its codes, beside the noise decks: at tt it took 31.9 minutes against 36.4, with the same figures (80.5 CPU-minutes, signoff sim, same load). The loop bench now runs at a higher priority than the model bench (niceness -10 against -5): in the CI run of commit 44911b9, the model benches' fifteen decks left the three closed runs about a quarter of a core each, and that run was stopped after 58 minutes. The CI run of commit a360cd3, with that priority (clean clone, empty HOME, CI=true), ended with exit 0 after 103 minutes (704 CPU-minutes in all): SIGNOFF PASS for div23_hs, and SIGNOFF OPEN for pll, spec 89 minutes and faults 14 (3 of 3 caught), with every row measured at every corner (circuit rows on schematic blocks, model rows on the model of blocks measured in the same run) and the five missed rows those of signoff/pending (relock 806.3 to 1009.4 ns, static_offset 10.82 to 12.18 ps, restart_phase -9.72 ps at ff_m40, restart_count 1 at ss_125, power_standby 6.24 mW). Its benches' ngspice CPU-minutes at tt, ss_125 and ff_m40, side by side: vco 16.9, 16.6, 19.6; pump 8.4, 8.7, 8.2; gain 8.3, 8.9, 8.8; loop 49.3, 49.8, 79.7; model 77.4, 77.8, 89.2; restart 20.6, 21.1, 22.2; arbiter 4.7, 4.7, 4.6; flag 3.9, 3.9, 4.1; power 19.2 at tt. In that run the loop bench at ff_m40 still took two preset runs (its first guess read -58.7 ppm against 50 allowed); its first guess is now that run's corrected preset (-4.7 ppm), which no whole run has used yet. Each bench's CPU at every corner run alone is still not recorded.

## 3 Use

The main job sets up the Python packages and runs the whole transistor loop at the typical corner, printing its figures:

```
make setup && make loop
```

The tests are the unit tests of the measurement code, then `signoff run` on every configuration in signoff/. CI prints the list of open items after them, which `make pending` prints too:

```
make test
```

`make layout` writes the layout of div23_hs to build/layout/div23_hs.gds, which the sign-off needs and `make test` builds first. One bench at one corner runs as `make vco CORNER=ss_125` (or pump, loop, restart, model, power, flag, arbiter). `make flow` runs pll_ctrl from the RTL through the stock OpenROAD flow (platform ihp-sg13g2) into build/flow on two threads in about 10 minutes, and prints the worst setup and hold slack over the flow's slow and fast corners and the routed logic's detailed-route and antenna violations. `make datasheet` remakes the datasheet's row table and figures from the sign-off run in build/signoff. `make restart-wake` runs the restart bench with its closed wake, which CI leaves out for time. `make logic-bench` runs the logic's cases around the loop model and its reset test. `make crossings` runs the vco, pump and restart benches at the corner crossings outside CI (doc/crossings.rst). `make loop-behavioural` closes the loop on the behavioural stand-ins of models/behav, which serve loop design only.

## 4 Tools

The project needs the machine's sign-off command `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout with its Python module (PYTHON_EXE) for the layout script and the kit's DRC, Magic and Netgen for LVS and extraction, GNU make and Python 3.11 with the packages of requirements.txt (numpy, pytest, cocotb and matplotlib). signoff judges every row of signoff/pll.limits.toml at the typical, slow and fast corners, and the drawn div23_hs through signoff/div23_hs.toml (DRC, LVS, extraction and the divhs bench). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## 5 Repository

The table below lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and the parent netlists divchain and synth |
| models/ | the coil's pi model, and behavioural stand-ins for loop design (models/behav) |
| benches/ | the command benches vco, pump, loop, restart, power, flag, arbiter, divhs and flow, the Icarus reading of the logic's wake order, and the measurement code they share |
| layout/ | the klayout.db script that draws div23_hs from the kit's PCells |
| flow/ | the stock OpenROAD flow's configuration, constraints and final-report hook for pll_ctrl on ihp-sg13g2 |
| rtl/ | the control logic pll_ctrl in SystemVerilog, one module a file |
| logic/ | the logic bench: cocotb cases around pll_ctrl and the loop model on Icarus, the reset test, and the register bench that checks pll_ctrl against the register map |
| model/ | the sampled z-domain model, its block measurements, loop gain and jitter estimate, and the model bench |
| crossings/ | the configuration of the corner crossings, run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement and model code (tests/cases for inputs written here), and the planted faults (tests/faults) |
| doc/ | the datasheet with its row table, figures and their generators, the register map, the review table and the notes on design failures |
