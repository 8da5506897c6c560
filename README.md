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

Every figure below comes from one whole run of .ci/run on a clean clone of commit 7e898ab (`signoff run signoff/pll.toml`, three corners side by side on the machine's 8 cores). Circuit figures are schematic (transistor blocks with estimated wire loads). Rows of the model bench are the z-domain model, with every parameter measured on the schematic blocks at the corner in the same bench run. No layout is drawn yet, so nothing is extracted. That run ended in a fault of the loop bench's last step at ss_125: the closed run gave 41 compared cycles and the model 42, and writing the two side by side stopped the bench after it had printed its loop figures. The mend is in the next commit. The agreement figure at ss_125 below was computed with the mended code from that run's own saved transistor trace and model parameters, without a rerun. Every row that is not met at every corner stands in signoff/pending with its reason and best figure, and doc/notes holds a note on each failure.

| Row | Limit | tt | ss_125 | ff_m40 | Bench |
|---|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.079 | 0.248 | 0.052 | loop |
| model_agreement (%) | at most 20 | 10.56 | 8.48 (from the saved trace) | 10.08 | loop |
| wake_first_error (ps, from the lock point) | 15 to 25 | 19.94 | 19.95 | 19.94 | loop |
| coverage_9600 (vi, % of range) | 20 to 80 | 53.9 | 32.4 | 65.1 | vco |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.6 | 36.9 | 43.6 | vco |
| band_overlap (%) | at least 30 | 48.5 | 48.4 | 46.2 | vco |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 | vco |
| lo_swing (mV pp differential) | at least 300 | 599 | 435 | 707 | vco |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -60.8 | -63.2 | -58.9 | pump |
| pump_range (droop, %) | at most 10 | 0.40 | 0.66 | 0.37 | pump |
| pump_mismatch (%, 3 sigma of 10 samples at tt) | within 3 | 2.43 | | | pump |
| bandwidth (MHz, worst of N = 30 and 31) | 3 to 8 | 7.47 | 7.68 | 7.18 | model |
| phase_margin (deg) | at least 55 | 67.5 | 67.5 | 66.2 | model |
| jitter (ps rms, 10 kHz to 100 MHz, estimate) | at most 1.5 (stretch 1.1 at tt) | 0.091 | 0.131 | 0.065 | model |
| cold_lock (µs, both channels) | at most 50 | 39.97 | 40.17 | 39.77 | model |
| relock (ns, worst of eight cases) | at most 500 | 794, unmet | 1000, unmet | 575, unmet | model |
| power_locked (mW, logic estimate included) | at most 80 | 70.1 | | | power |
| power_standby (mW, logic estimate included) | at most 3 | 6.82, unmet | | | power |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 28, 0 | | | logic |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +9.41, unmet | +10.07, unmet | +7.38, unmet | pump |
| bias_wake (ns), project row | at most 25 | 9.8 | 3.3 | 11.1 | restart |
| restart_frequency (ppm), project row | within 10 | +72.7, unmet | +55.8, unmet | +181.3, unmet | restart |
| hold_leakage (pA), project row | within 30 | 64.4, unmet | 7.4 | 267.9, unmet | restart |
| slack_setup, slack_hold, route_violations | | not built | | | flow |

The loop bench steps the reference 20 ps from the loop's own lock point, which it measures in the same run on a PFD-and-pump deck at the preset vi, and err_ratio is the largest error from that point over cycles 36 to 40 over 20 ps. Beside the closed run it measures the model's blocks at the corner, releases the model from the same start (band, vi, preset residual and first compared error) and prints agree_pct, the largest difference of the two phase errors over cycles 1 to 40 over the 20 ps step. Its other figures in the same run:

| Loop figure | tt | ss_125 | ff_m40 |
|---|---|---|---|
| preset band, vi (V), runs | 12, 0.5940, 1 | 7, 0.5612, 2 | 18, 0.6033, 2 |
| preset residual (ppm, pumps on, PFD held off) | -0.4 | -29.5 | +14.7 |
| lock point (ps, fb after ref) | 6.16 | 7.17 | 4.82 |
| mean error over cycles 36 to 40 (ps) | 1.09 | 4.61 | -0.58 |
| closed-run frequency error, last cycles (ppm) | -39.3 | -12.7 | -49.0 |
| vp, vi at the end (V) | 0.6045, 0.5935 | 0.6059, 0.5622 | 0.6026, 0.6032 |

The model bench measures, at each corner, the band table (seven codes and a fit of 1/f² linear in the bank bits), Kvp and Kvi at both channel bands, the integral pump's currents against vi, the proportional response and the lock point on the loop's own edge paths, the hold leakage of the corner's process at 125 °C, the hold steps, and the restart latency of the restart path at -40 and 125 °C. It gives Kvp = 257, 297 and 226 MHz/V, Kvi = 458, 507 and 397 MHz/V at 9.92 GHz, and an integral zero of 1.64, 1.26 and 2.02 MHz (tt, ss_125, ff_m40). The jitter is estimated, not simulated, because ngspice has no periodic noise analysis and its devices are silent in transient: the VCO's impulse sensitivity from 24 charge kicks in one transient with the .noise of its devices at 24 bias points across the cycle, the control side (vref, R, both pumps on and off weighted by duty, the varactor gate ladder and gate resistors) through their measured gains, and the divider, cml2cmos and PFD noise over their slews, each through its loop transfer. At tt the sources read (fs rms) VCO 38, gate ladder 43, cp_prop 39, cp_int 23, R 14, vref 27, divider 32, cml2cmos 28 and PFD 18, 91 fs in all. Cold lock includes a band search of 29.5 µs, longer than the planned 23 µs because both candidate bands are counted over 512 cycles.

Cold lock is met on phase and frequency, but the logic sets cal_fail in every cold start: the first divider edge after a restart comes about 1.1 ns before the reference, beyond the reach of the modulus offset and the delay trim, so the trim ends at its range end (doc/notes/restart-latency-range.rst). Every wake then starts about 1 ns from the lock point, which is why relock misses 500 ns. The restart latency also drifts by -110 to -196 ps from -40 to 125 °C, and the held node leaks 474 pA on the tt process at 125 °C. The logic bench's own cold start and relock at the design centre of the model, where the latency lies inside the trim range, read 39.5 µs to the lock flag and 397 ns from wake to 1 ppm and 10 ps in the same run.

The power bench runs the whole core with each block's supply pins on their own sources. Locked at tt it reads 70.1 mW, of which the divider chain takes 25.7 mW, the VCO 23.6 mW, the output buffer 11.6 mW and the bias cell 3.8 mW; the logic's estimate is 1.46 mW locked and 1.10 mW in standby, from its yosys netlist on the typical Liberty by OpenSTA with ideal clocks and 0.1 toggles a clk80 cycle. In standby the divider chain still draws 4.10 mW and the bias cell 1.24 mW (doc/notes/restart-standby-power.rst).

Each bench's wall time at each corner in that run, from the first to the last file written in its run folder, with the benches of the three corners side by side on 8 cores. The whole of .ci/run took 87.3 minutes, of which the benches took 70 and the three planted faults, all caught, 17. Its verdict was SIGNOFF FAIL with exit 2, for the loop bench's fault at ss_125 alone, and every other failed item stood in signoff/pending.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| loop (closed run and the model's measurements beside it) | 53.3 min | 55.5 min | 69.9 min |
| model | 22.9 min | 20.9 min | 20.9 min |
| restart | 22.3 min | 15.5 min | 18.8 min |
| vco | 14.6 min | 13.6 min | 17.9 min |
| pump | 6.9 min | 7.1 min | 8.5 min |
| pump, each of 10 mismatch samples at tt | 7.6 to 9.4 min | | |
| power | 18.2 min | | |
| logic | 0.9 min | | |

The loop exceeds 30 minutes a corner. It stays whole on transistors for its 40 cycles, since that is the specification's row, and is kept short instead: one operating point, at most two preset runs, only the probed vectors saved, and KLU for its transients (doc/notes/loop-run-time.rst). The ff_m40 loop sets CI's length. The planted faults (a bank bit with one unit too many, caught by band_overlap; the proportional pump's up source at a third of its size, caught by spur; and a lock rule that ignores the vi window, caught by the logic bench) run after the benches. The corner crossings are run outside CI and recorded in doc/crossings.rst.

## 3 Use

The main job sets up the Python packages and runs the whole transistor loop at the typical corner, printing its figures:

```
make setup && make loop
```

The tests are the unit tests of the measurement code, then `signoff run` on every configuration in signoff/. CI prints the list of open items after them, which `make pending` prints too:

```
make test
```

One bench at one corner runs as `make vco CORNER=ss_125` (or pump, loop, restart, model, power, flag, arbiter). `make restart-wake` runs the restart bench with its closed wake, which CI leaves out for time. `make logic-bench` runs the logic's cases around the loop model and its reset test. `make crossings` runs the vco, pump and restart benches at the corner crossings outside CI (doc/crossings.rst). `make loop-behavioural` closes the loop on the behavioural stand-ins of models/behav, which serve loop design only.

## 4 Tools

The project needs the machine's sign-off command `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), GNU make and Python 3.11 with the packages of requirements.txt (numpy, pytest and cocotb). signoff judges every row of signoff/pll.limits.toml at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## 5 Repository

The table below lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and the parent netlists divchain and synth |
| models/ | the coil's pi model, and behavioural stand-ins for loop design (models/behav) |
| benches/ | the command benches vco, pump, loop, restart, power, flag and arbiter, the Icarus reading of the logic's wake order, and the measurement code they share |
| rtl/ | the control logic pll_ctrl in SystemVerilog, one module a file, and the first-cycle modulus offset cell |
| logic/ | the logic bench: cocotb cases around pll_ctrl and the loop model on Icarus, and the reset test |
| model/ | the sampled z-domain model, its block measurements, loop gain and jitter estimate, and the model bench |
| crossings/ | the configuration of the corner crossings, run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement and model code (tests/cases for inputs written here), and the planted faults (tests/faults) |
| doc/ | the review table and the notes on design failures |
