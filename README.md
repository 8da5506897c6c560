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

Every figure below comes from one whole run of .ci/run on a clean clone of commit 12ee2a4 (env -i, empty HOME, CI=true), which ended with exit 2 in 89.4 minutes: SIGNOFF PASS for div23_hs and SIGNOFF FAIL for pll. The model bench at ss_125 stopped in one noise deck of its jitter estimate, which found no operating point once the VCO's steering start clamp was back, so every model row at ss_125 had no value; its other failed rows all stand in signoff/pending. model/noise.py now gives the clamp's nodes a nodeset in those decks (commit 0f10fa3), and the model rows at ss_125 below come from signoff sim of bench model at ss_125 on 0f10fa3 (schematic, 31 minutes alone), which met bandwidth, phase_margin, jitter and cold_lock and read relock and restart_phase as the CI run had printed them before it stopped. Circuit figures are schematic (transistor blocks with junction areas and estimated wire loads), except fmax, which is the drawn div23_hs on its extraction; model rows are the z-domain model on blocks measured at the corner in the same run.

| Row | Limit | tt | ss_125 | ff_m40 |
|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.114 | 0.141 | 0.106 |
| model_agreement (%) | at most 20 | 14.20 | 12.57 | 17.97 |
| wake_first_error (ps, placement of the 20 ps step), project row | 15 to 25 | 19.93 | 19.94 | 19.92 |
| coverage_9600 (vi, % of range) | 20 to 80 | 52.47 | 33.23 | 60.41 |
| coverage_9920 (vi, % of range) | 20 to 80 | 41.38 | 38.74 | 68.84 |
| band_overlap (%) | at least 30 | 48.18 | 47.19 | 45.64 |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 |
| lo_swing (mV pp differential) | at least 300 | 588.9 | 432.9 | 706.4 |
| fmax (GHz, extracted div23_hs loaded by a div23_ls) | at least 11.5 | 15.75 | 11.75 | 16.5 (top of the search) |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -60.41 | -64.21 | -58.78 |
| pump_range (droop, %) | at most 10 | 0.397 | 0.656 | 0.367 |
| pump_mismatch (%, 3 sigma of ten mismatch samples at tt) | within 3 | 2.23 | | |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +9.45, unmet | +10.06, unmet | +7.40, unmet |
| bandwidth (MHz) | 3 to 8 | 7.30 | 7.55 | 6.97 |
| phase_margin (deg) | at least 55 | 67.66 | 67.74 | 66.42 |
| jitter (ps rms, 10 kHz to 100 MHz, estimate) | at most 1.5 (stretch 1.1 at tt) | 0.0860 | 0.1204 | 0.0641 |
| cold_lock (µs, both channels, no cal_fail at any corner) | at most 50 | 40.58 | 40.67 | 40.54 |
| relock (ns, worst of eight cases) | at most 500 | 506.3, unmet | 790.6, unmet | 537.5, unmet |
| restart_phase (ps, first compared error at the wake after calibration), project row | within 8 | -12.20, unmet | -16.06, unmet | -10.30, unmet |
| arbiter_sense (decisions against the sense), project row | 0 | 0 | 0 | 0 |
| phase_flag (wrong decisions), project row | 0 | 0 | 0 | 0 |
| bias_wake (ns), project row, judged at tt | at most 25 | 9.81 | | |
| restart_frequency (ppm), project row, judged at tt | within 10 | +10.18, unmet | | |
| hold_leakage (pA), project row, judged at tt | within 30 | 65.13, unmet | | |
| restart_repeat (ps), project row, judged at tt | within 5 | -0.06 | | |
| power_locked (mW, logic estimate included) | at most 80 | 70.31 | | |
| power_standby (mW, logic estimate included) | at most 3 | 6.20, unmet | | |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 31, 0 | | |
| slack_setup, slack_hold (ns), route_violations | at least 0, at least 0, 0 | 4.411, 0.0913, 0 | | |

The restart rows are judged at tt alone in CI; their last figures at ss_125 and ff_m40 stand with the pending key restart_corners. doc/datasheet_rows.rst, the datasheet's row table and its figures are still those that `make datasheet` generated from the CI run of d077948, because this run's values.csv holds no model row at ss_125; the datasheet's text and limitations give this run's restart and relock figures.

The first divider cell div23_hs is drawn (layout/div23_hs.py, built by `make layout` from the kit's PCells) in two mirrored rows of latch slices about a central clock entry. signoff/div23_hs.toml signs it off alone: DRC clean in the kit's deck, LVS match, extraction (924 fF of wiring on 56 012 µm² at commit c7e4dc8), and the divhs bench, which drives the extracted cell through a copy of the VCO's divider follower at 0.36 V peak-to-peak, loads it with a div23_ls and steps the input by 0.25 GHz. Its planted layout fault layout_div23_hs_via is caught by LVS, and `signoff run --release` on it ended SIGNOFF PASS (commit db11a75). The benches of pll.toml simulate the schematic cell (pending key div23_hs_in_loop): with the extraction in every bench, the whole-core decks ran 1.6 to 2 times longer (the loop bench's closed run over 53 CPU-minutes at tt against about 28), and the CI run of 93c7d0c passed its time limit. What moved on the extraction is listed with that row: most of all the restart phase, whose first error at tt went from -1108 to -554 ps, and the chain's count at band 0 and vi 0.80 at ss_125, which read 30, 31, 31 where the schematic counts 31: the 30 is the second output cycle after reset, which starts 0.48 ns later on the extraction, and the chain divides by 31 after it (doc/notes/div-extracted-first-cycles.rst).

The control logic goes through the stock OpenROAD flow on the kit's standard cells (flow/, `make flow`), with clk80 at 80 MHz and fbclk as a second, asynchronous clock, the Gray-coded crossing as the only path between them and the analog inputs synchronised, timed at the flow's slow and fast corners with a 5 % derate. Its routed netlist reads 2.05 mW at tt against the 1.54 mW estimate that the power bench still uses (pending key logic_power_estimate). The register map (doc/register_map.rst) gives the eight 8-bit registers of pll_ctrl with their fields, access and reset values and the write sequences for cold start, channel change, standby and wake, and the unit tests check it against the RTL in Icarus through cocotb (tests/test_register_map.py, about 2 s). The datasheet (doc/datasheet.rst) gives the pins, operating conditions, every specification row with its margin, source and run, the timing of cold start and relock, power by block, jitter by source, and the limitations that stand.

The restart bench follows the logic's own wake order, which it reads by running pll_seq in Icarus: the pumps come on at wake entry, hold opens a clk80 cycle later and restart_req one cycle after that. The first fb edge after a release comes about 1.1 to 1.3 ns early, so the slip cell (circuits/slip.spice) holds the divider chain at N - 1 for k output cycles after it, taking k VCO periods out, and the restart cell holds the PFD enable until the count is done. The logic searches k over 12 to 27 and then the 5-bit delay trim in nine short standby and wake trials. Each wake's refresh moves the trim a code, carrying into k at either end. When the phase flag stays wide for two clk80 cycles after the release, as it does when the first edge lands a whole VCO period off, the refresh moves k by one instead and keeps the trim (doc/notes/logic-wake-slip.rst). The VCO's steering start clamp keeps the tank quiet until start rises, so the delay trim moves the first edge continuously (doc/notes/vco-steering-clamp-restart.rst). The model bench takes the trim's delay table and the latency from transistor decks in the state that every wake after the search has, and replays the restart on transistors with the slip and trim that its cold start chose: the chain slipped exactly k cycles at every corner, and the deck and the model agree within 2.6 ps (doc/notes/restart-latency-range.rst). Every cold start now ends without cal_fail. Relock still misses 500 ns, most of all where the latency drifts over temperature, and the wake error sits at about minus the static offset, because the trim aims at zero skew. A standby header in the 2/3 cells met standby power (2.077 mW at tt), but with it the restart edge no longer followed the trim, so it is out again (doc/notes/div-header-trim.rst).

The planted faults in CI are restart_mutex_side (caught by arbiter_sense), logic_lock_vi_ungated (caught by the logic bench) and layout_div23_hs_via (caught by LVS of div23_hs); the first two took 221 s after the benches in this run. pump_prop_up_source (caught by spur, and moving the model's proportional response), vco_bank_bit4 (caught by band_overlap) and filter_r_third (caught by phase_margin, 37.66 deg at tt on a patched copy of 8cbb3cb) run at a release only (`release = true`), because each reruns a bench of 15 to 45 minutes at three corners (pending key fault_model_row).

The benches of pll.toml ran as below in the CI run of 12ee2a4, each time from the first to the last file written in its run folder, with the summed CPU time of its ngspice runs (runs.tsv in each run folder) after it. The machine has 8 cores, and signoff runs up to 8 bench runs at a time in the order of the rows. The model bench was the longest chain: after its cold starts it replays the restart on transistors with the chosen codes, one deck of about 14 minutes alone that ran some 25 minutes on the loaded machine, so it ended at about 87 minutes. div23_hs.toml ran beside it, and the two faults in CI took 221 s.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| vco | 18.8 min (37.3 CPU) | 19.0 min (37.4) | 21.2 min (41.4) |
| pump | 10.9 min (19.8) | 12.1 min (21.8) | 8.4 min (15.6) |
| loop | 47.8 min (55.2) | 45.6 min (53.1) | 64.8 min (72.9) |
| model | 66.3 min (182.7) | 61.7 min (150.4), stopped in a noise deck | 66.4 min (157.7) |
| power | 31.1 min (34.7) | | |
| logic | 0.8 min | | |
| flow | 9.4 min (two threads of OpenROAD) | | |
| restart | 29.9 min (29.9) | | |
| arbiter | 1.6 min (4.2) | 1.6 min (4.1) | 1.7 min (4.6) |
| flag | 4.3 min (4.3) | 4.0 min (4.0) | 4.2 min (4.2) |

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
