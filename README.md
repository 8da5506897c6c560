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

The last whole run of .ci/run on a clean clone (commit d535e2c, `signoff run signoff/pll.toml`, three corners side by side on the machine's 8 cores) did not finish inside the working session, and it would have ended SIGNOFF FAIL: the vco bench at ff_m40 and the arbiter bench at tt passed their 30 and 10 minute limits on the loaded machine, and the restart bench stopped on its first deck at every corner, because two sources drove en_bias and precharge (a fault of merging two versions of the bench, mended in commit 5cfce82 with a test, doc/notes/restart-double-source.rst). Those limits are now 60 and 30 minutes, the restart bench's rows are judged at tt alone (pending key restart_corners), and decks whose operating point KLU misses take the sparse solver's point as .nodeset (doc/notes/bench-op-klu.rst). The table gives that run's figures where its benches finished, and otherwise the last figure with its run. Circuit figures are schematic (transistor blocks with estimated wire loads); model rows are the z-domain model on blocks measured at the corner. No layout is drawn yet, so nothing is extracted. Every row not met at every corner stands in signoff/pending with its reason and best figure.

| Row | Limit | tt | ss_125 | ff_m40 | Source |
|---|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.162 | 0.248 | 0.052 | tt: loop bench, commit 88dda85, lock point on the edge paths; others: CI run of 7e898ab |
| model_agreement (%) | at most 20 | 12.24 | 8.48 | 10.08 | as above |
| wake_first_error (ps, placement of the 20 ps step) | 15 to 25 | 19.93 | 19.95 | 19.94 | as above |
| coverage_9600 (vi, % of range) | 20 to 80 | 53.90 | 32.39 | 65.1 | vco bench, CI run of d535e2c (ff_m40: 7e898ab) |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.60 | 36.94 | 43.6 | as above |
| band_overlap (%) | at least 30 | 48.47 | 48.42 | 46.2 | as above |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 | as above |
| lo_swing (mV pp differential) | at least 300 | 599.3 | 434.6 | 707 | as above |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -60.16 | -63.94 | -58.58 | pump bench, CI run of d535e2c |
| pump_range (droop, %) | at most 10 | 0.397 | 0.656 | 0.367 | as above |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +9.45, unmet | +10.06, unmet | +7.40, unmet | as above |
| bandwidth (MHz) | 3 to 8 | 7.46 | 7.74 | 7.18 | model bench, CI run of d535e2c (flag margins measured at the corner) |
| phase_margin (deg) | at least 55 | 67.66 | 67.86 | 66.32 | as above |
| jitter (ps rms, 10 kHz to 100 MHz, estimate) | at most 1.5 (stretch 1.1 at tt) | 0.0913 | 0.131 | 0.065 | tt: model bench, commit b9061ce; others: CI run of 7e898ab |
| cold_lock (µs, both channels) | at most 50 | 39.97, cal_fail set | 40.17 | 39.77 | tt: CI run of d535e2c; others: CI run of 7e898ab |
| relock (ns, worst of eight cases) | at most 500 | 790.63, unmet | 1000, unmet | 575, unmet | as above |
| arbiter_sense (decisions against the sense), project row | 0 | 0 | 0 | 0 | tt: arbiter bench, commit d6cdb5a; ss_125, ff_m40: CI run of d535e2c |
| phase_flag (wrong decisions), project row | 0 | 0 | 0 | 0 | tt, ss_125: CI run of d535e2c, with the self-test (test_seen 1); ff_m40: flag bench, commit deb828c, before the self-test |
| flag thresholds, fb leading and lagging (ps) | | 30, 35 | 40, 45 | 20, 20 | as above |
| bias_wake (ns), project row | at most 25 | 9.8 | 3.3 | 11.1 | restart bench, commit 0477618 (tt) and CI run of 9a457f1 |
| restart_frequency (ppm), project row | within 10 | +15.67, unmet | +55.8, unmet | +181.3, unmet | tt: restart bench, commit c4bbf3f (matched hold drive); others: 9a457f1 |
| hold_leakage (pA), project row | within 30 | 65.1, unmet | 7.4 | 267.9, unmet | as above |
| restart_repeat (ps), project row | within 5 | -0.66 | +92.86, unmet | -15.69, unmet | restart bench, commit 0477618 (tt); first cut of the bench (others) |
| power_locked (mW, logic estimate included) | at most 80 | 70.1 | | | power bench, CI run of 7e898ab |
| power_standby (mW, logic estimate included) | at most 3 | 6.82, unmet | | | as above; clk80 gating since cuts the logic's estimate from 1.10 to 0.40 mW |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 31, 0 | | | logic bench, CI run of d535e2c |
| slack_setup, slack_hold, route_violations | | not built | | | flow |

The restart bench follows the logic's own wake order, which it reads by running pll_seq in Icarus: the pumps come on at wake entry, hold opens a clk80 cycle later and restart_req one cycle after that, and the release comes 34.35 ns after wake. With a 320 MHz reference that keeps running (make restart-wake, a cut-down copy at tt, commit 0477618) the first compared error after a wake is -1135 ps, because the first divider edge after a restart still comes about 1.1 ns early (doc/notes/div-reset-first-count.rst). The model bench measures the trim step on the latency deck (6.33 ps at tt) and names its slowest relock case: in the run of d535e2c at tt, relock_0_vi_low_dn3 in 790.6 ns, whose first phase error of -1135.5 ps is beyond the 8 ps restart budget with the trim at code 31; the eight cases wake -1135.5 to -1118.0 ps and +36.3 to +121.6 ppm from lock.

The phase flag (phase_flag) measures how long one PFD pulse stays high alone and hands the result to a flip-flop on each clk80 edge, so wide is high for the clk80 cycle after a wide comparison. pll_ctrl pulses flag_test at the start of WAKE and ACQUIRE and allows lock only after wide has answered it, and lock in WAKE also needs a count window, so a flag stuck at either level never gives lock (logic bench cases flag_low_dead_pump, flag_high_cold and flag_high_wake).

Each bench's wall time at each corner in the run of d535e2c, from the first to the last file written in its run folder, is given below. The machine ran 12 to 15 simulations on its 8 cores for most of that run, about 1.7 times the load of the run of 7e898ab.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| vco | 28.1 min | 26.5 min | over 30 min, stopped at its limit |
| pump | 14.4 min | 15.1 min | 16.2 min |
| pump, each of 10 mismatch samples at tt (DC match alone) | 4 to 8 s | | |
| logic | 2.2 min | | |
| arbiter | stopped at its 10 minute limit | 9.4 min | 7.4 min |
| restart | stopped on its first deck | stopped on its first deck | stopped on its first deck |
| flag | 12.2 min | 12.3 min | not finished |
| model | over 57 min, not finished | over 48 min, not finished | over 47 min, not finished |
| loop, power | not finished when the session ended | | |

The whole of .ci/run is therefore not shown to end within 100 minutes. The planted faults in CI are vco_bank_bit4 (caught by band_overlap), pump_prop_up_source (caught by spur, and moving the model's proportional response) and logic_lock_vi_ungated (caught by the logic bench). The filter fault filter_r_third is caught by phase_margin (37.66 deg at tt, model bench on a patched copy of 8cbb3cb) but is kept out of CI for time (pending key fault_model_row).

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
