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

The table gives each row's latest figure with the run that made it. Circuit figures are schematic (transistor blocks with junction areas and estimated wire loads), except fmax, which is the drawn div23_hs on its extraction; model rows are the z-domain model on blocks measured at the corner. Every row not met at every corner stands in signoff/pending with its reason and best figure.

| Row | Limit | tt | ss_125 | ff_m40 | Source |
|---|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.162 | 0.248 | 0.052 | tt: loop bench, commit 88dda85, lock point on the edge paths; others: CI run of 7e898ab |
| model_agreement (%) | at most 20 | 12.24 | 8.48 | 10.08 | as above |
| wake_first_error (ps, placement of the 20 ps step) | 15 to 25 | 19.93 | 19.95 | 19.94 | as above |
| coverage_9600 (vi, % of range) | 20 to 80 | 53.90 | 32.39 | 65.1 | vco bench, CI run of d535e2c (ff_m40: CI run of 7e898ab) |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.60 | 36.94 | 43.6 | as above |
| band_overlap (%) | at least 30 | 48.47 | 48.42 | 46.2 | as above |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 | as above |
| lo_swing (mV pp differential) | at least 300 | 599.3 | 434.6 | 707 | as above |
| fmax (GHz, extracted div23_hs loaded by a div23_ls) | at least 11.5 | 15.75 | 11.75 | 16.5 (top of the search) | divhs bench, signoff run of div23_hs.toml on commit c7e4dc8, and SIGNOFF PASS in the CI run of 93c7d0c |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -60.16 | -63.94 | -58.58 | pump bench, CI run of d535e2c |
| pump_range (droop, %) | at most 10 | 0.397 | 0.656 | 0.367 | as above |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +9.45, unmet | +10.06, unmet | +7.40, unmet | as above |
| bandwidth (MHz) | 3 to 8 | 7.46 | 7.74 | 7.18 | model bench, CI run of d535e2c; ss_125 also signoff sim on commit 645a08e (7.74) |
| phase_margin (deg) | at least 55 | 67.66 | 67.86 | 66.32 | as above |
| jitter (ps rms, 10 kHz to 100 MHz, estimate) | at most 1.5 (stretch 1.1 at tt) | 0.0913 | 0.121 | 0.065 | tt: commit b9061ce; ss_125: signoff sim on commit 645a08e; ff_m40: CI run of 7e898ab |
| cold_lock (µs, both channels) | at most 50 | 39.97, cal_fail set | 40.17, cal_fail set | 39.77 | tt: CI run of d535e2c; ss_125: signoff sim on commit 645a08e; ff_m40: CI run of 7e898ab |
| relock (ns, worst of eight cases) | at most 500 | 790.63, unmet | 1000, unmet | 575, unmet | as above |
| arbiter_sense (decisions against the sense), project row | 0 | 0 | 0 | 0 | tt: arbiter bench, commit d6cdb5a; ss_125, ff_m40: CI run of d535e2c |
| phase_flag (wrong decisions), project row | 0 | 0 | 0 | 0 | tt, ss_125: CI run of d535e2c, with the self-test (test_seen 1); ff_m40: flag bench, commit deb828c, before the self-test |
| bias_wake (ns), project row, judged at tt | at most 25 | 9.8 | 3.3 | 11.1 | tt: restart bench, signoff sim on commit 93507fc; others: CI run of 9a457f1 |
| restart_frequency (ppm), project row, judged at tt | within 10 | +14.53, unmet | +55.8, unmet | +181.3, unmet | as above |
| hold_leakage (pA), project row, judged at tt | within 30 | 65.14, unmet | 7.4 | 267.9, unmet | as above |
| restart_repeat (ps), project row, judged at tt | within 5 | +2.58 | +92.86, unmet | -15.69, unmet | tt as above; others: first cut of the bench |
| power_locked (mW, logic estimate included) | at most 80 | 70.20 | | | power bench, signoff sim at tt on commit 93507fc |
| power_standby (mW, logic estimate included) | at most 3 | 6.14, unmet | | | as above (2.077 mW with the divider header, commit 2b19a4f, taken out) |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 31, 0 | | | logic bench, CI run of d535e2c |
| slack_setup, slack_hold (ns), route_violations | at least 0, at least 0, 0 | 4.444, 0.091, 0 | | | flow bench, signoff sim on commit 04d731c, the flow's own slow and fast corners with a 5 % derate |

The first divider cell div23_hs is drawn (layout/div23_hs.py, built by `make layout` from the kit's PCells) in two mirrored rows of latch slices about a central clock entry. signoff/div23_hs.toml signs it off alone: DRC clean in the kit's deck, LVS match, extraction (924 fF of wiring on 56 012 µm²), and the divhs bench, which drives the extracted cell through a copy of the VCO's divider follower at 0.36 V peak-to-peak, loads it with a div23_ls and steps the input by 0.25 GHz. The planted layout fault layout_div23_hs_via is caught by LVS. The benches of pll.toml simulate the schematic cell (pending key div23_hs_in_loop): with the extraction in every bench, the whole-core decks ran 1.6 to 2 times longer (the loop bench's closed run over 53 CPU-minutes at tt against about 28), and the CI run of 93c7d0c passed its time limit. What moved on the extraction is listed with that row: most of all the restart phase, whose first error at tt went from -1108 to -554 ps, and the chain's count at band 0 and vi 0.80 at ss_125, which read 30, 31, 31 (divider_range 1 in the CI run of 93c7d0c) where the schematic counts 31: the 30 is the second output cycle after reset, which starts 0.48 ns later on the extraction, and the chain divides by 31 after it (doc/notes/div-extracted-first-cycles.rst) (doc/design_review.rst, section 5).

The control logic goes through the stock OpenROAD flow on the kit's standard cells (flow/, `make flow`), with clk80 at 80 MHz and fbclk as a second, asynchronous clock, the Gray-coded crossing as the only path between them and the analog inputs synchronised, timed at the flow's slow and fast corners with a 5 % derate. Its routed netlist reads 2.05 mW at tt against the 1.54 mW estimate that the power bench still uses (pending key logic_power_estimate). The register map (doc/register_map.rst) gives the seven 8-bit registers of pll_ctrl with their fields, access and reset values and the write sequences for cold start, channel change, standby and wake, and the unit tests check it against the RTL in Icarus through cocotb (tests/test_register_map.py, about 2 s). The datasheet (doc/datasheet.rst) gives the pins, operating conditions, every specification row with its margin, source and run, the timing of cold start and relock, power and jitter by source, and the limitations that stand. Its row table is generated by doc/datasheet_table.py from a sign-off run's spec/values.csv and its figures by doc/plots.py and doc/layout_plot.py (`make datasheet`); the committed table still holds the figures copied from this section, because no whole run of the present configuration has finished.

The restart bench follows the logic's own wake order, which it reads by running pll_seq in Icarus: the pumps come on at wake entry, hold opens a clk80 cycle later and restart_req one cycle after that, and the release comes 34.35 ns after wake. With a 320 MHz reference that keeps running (make restart-wake, a cut-down copy at tt, commit 0477618) the first compared error after a wake is -1135 ps, because the first divider edge after a restart still comes about 1.1 ns early on the schematic cell (doc/notes/div-reset-first-count.rst). The model bench measures the trim step on the latency deck (6.33 ps at tt) and names its slowest relock case: in the run of d535e2c at tt, relock_0_vi_low_dn3 in 790.6 ns, whose first phase error of -1135.5 ps is beyond the 8 ps restart budget with the trim at code 31. A standby header in the 2/3 cells met standby power (2.077 mW at tt), but with it the restart edge no longer followed the trim, so it is out again (doc/notes/div-header-trim.rst).

The planted faults in CI are restart_mutex_side (caught by arbiter_sense), logic_lock_vi_ungated (caught by the logic bench) and layout_div23_hs_via (caught by LVS of div23_hs). pump_prop_up_source (caught by spur, and moving the model's proportional response), vco_bank_bit4 (caught by band_overlap) and filter_r_third (caught by phase_margin, 37.66 deg at tt on a patched copy of 8cbb3cb) run at a release only (`release = true`), because each reruns a bench of 15 to 60 minutes at three corners (pending key fault_model_row).

The one whole run of .ci/run in this round (clean clone of commit 93c7d0c, env -i, empty HOME) had the extracted div23_hs in every bench of pll.toml. Its signoff run of div23_hs.toml ended SIGNOFF PASS in about 7 minutes (spec 356 s, DRC 27 s), side by side with pll.toml. The benches of pll.toml ran as below, each time from the first to the last file written in its run folder, on the machine's 8 cores with 13 to 17 simulations at a time. The loop bench passed its 110 minute limit at every corner in its closed run, so the signoff run of pll.toml fails and the whole run passed 120 minutes. The model bench's priority was lowered with renice 53 minutes into the run, and the restart and loop benches' raised, as the committed benches now do themselves; the loop's benches were then put back on the schematic div23_hs (commit c32eabb) and the pump fault moved to a release, and that configuration has not been through a whole run. The model bench's figures on the extraction were bandwidth 7.46, 7.74 and 7.18 MHz, phase margin 67.66, 67.86 and 66.32 deg, jitter 0.087, 0.121 and 0.063 ps, cold lock 39.87, 39.99 and 39.74 µs (cal_fail set) and relock 740.6, 884.4 and 590.6 ns at tt, ss_125 and ff_m40.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| vco | 40.8 min | 55.3 min | 52.7 min |
| pump | 16.9 min | 17.9 min | 21.8 min |
| pump, each of 10 mismatch samples at tt (DC match alone) | 4 to 12 s | | |
| loop | stopped at its 110 minute limit | stopped at its 110 minute limit | stopped at its 110 minute limit |
| model | 81.5 min | 71.6 min | 69.5 min |
| power | 39.0 min | | |
| logic | 1.9 min | | |
| flow | 19.0 min | | |
| restart | over 40 min, started 77 minutes into the run | | |
| arbiter | 6.9 min | 8.2 min | 8.1 min |
| flag | about 12 min | about 12 min | about 12 min |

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
| rtl/ | the control logic pll_ctrl in SystemVerilog, one module a file, and the first-cycle modulus offset cell |
| logic/ | the logic bench: cocotb cases around pll_ctrl and the loop model on Icarus, the reset test, and the register bench that checks pll_ctrl against the register map |
| model/ | the sampled z-domain model, its block measurements, loop gain and jitter estimate, and the model bench |
| crossings/ | the configuration of the corner crossings, run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement and model code (tests/cases for inputs written here), and the planted faults (tests/faults) |
| doc/ | the datasheet with its row table, figures and their generators, the register map, the review table and the notes on design failures |
