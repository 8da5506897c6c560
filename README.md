# beclocksynth

beclocksynth is an integer-N LO synthesizer for the IHP SG13G2 SiGe BiCMOS process. It multiplies a 320 MHz reference by 30 or 31 to 9.60 or 9.92 GHz for the sliding-IF receiver of a K/Ka-band chip. The loop is a dual-path charge-pump PLL with an HBT LC VCO, a chain of 2/3 CML dividers and a 5-bit switched capacitor bank. The HBT blocks run from 2.5 V and the CMOS blocks from 1.2 V, each within 5 %, over -40 to 125 °C. Relock from standby within 500 ns is the feature that sets the design apart: the band code and the integral charge are held, and the oscillator, divider and phase detector are restarted together by one reference edge.

## 1 Block diagram

```
 ref 320 MHz ─┬─► restart ─► ref_pfd ─► pfd ── up/dn ─┬─► cp_prop ─► vp ── R ── vref
              │     │ start, div_rst, pfd_en  ▲       └─► cp_int ──► vi ── Ci   (held in standby)
              │     ▼                          │                       └─► vi_mon ─► low, high
              │    vco ◄── vp, vi, band[4:0]   fb
              │     │  └─► outbuf ─► lo± into 100 Ω
              │     └─► div23_hs ─► div23_ls ×3 ─► cml2cmos ─┬─► pfd
              │                                               └─► tspc_div4 ─► fbclk
              └─► tspc_div4 ─► clk80 (logic clock)
 bias: bandgap, rppd-referenced currents and vref for every block; lvlshift: 1.2 V enables to 2.5 V
```

## 2 Results

Every figure below is from the schematic (transistor blocks with estimated wire loads), printed by the bench named in the row during one whole run of .ci/run on a clean clone of commit 9a457f1 (`signoff run signoff/pll.toml`, verdict SIGNOFF OPEN, 58.4 minutes in all). No layout is drawn yet, so nothing is extracted, and the model, power, logic and flow rows wait for their parts. Every row that is not met at every corner stands in signoff/pending with its reason and best figure, and doc/notes holds a note on each failure.

| Row | Limit | tt | ss_125 | ff_m40 | Bench |
|---|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.079 | 0.248 | 0.052 | loop |
| wake_first_error (ps, from the lock point) | 15 to 25 | 19.94 | 19.95 | 19.94 | loop |
| coverage_9600 (vi, % of range) | 20 to 80 | 53.9 (band 17) | 32.4 (band 11) | 65.1 (band 24) | vco |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.6 (band 12) | 36.9 (band 7) | 43.6 (band 18) | vco |
| band_overlap (%) | at least 30 | 48.5 | 48.4 | 46.2 | vco |
| divider_range (bands miscounted) | 0 | 0 | 0 | 0 | vco |
| lo_swing (mV pp differential) | at least 300 | 599 | 435 | 707 | vco |
| spur (dBc, 3 % mismatch inside the pumps) | at most -40 | -60.8 | -63.2 | -58.9 | pump |
| pump_range (droop, %) | at most 10 | 0.40 | 0.66 | 0.37 | pump |
| pump_mismatch (%, 3 sigma of 10 samples at tt) | within 3 | 2.43 | | | pump |
| static_offset (ps, worst of 0 and ±3 %), project row | within 4.5 | +9.41, unmet | +10.07, unmet | +7.38, unmet | pump |
| bias_wake (ns), project row | at most 25 | 9.8 | 3.3 | 11.1 | restart |
| restart_frequency (ppm), project row | within 10 | +72.7, unmet | +55.8, unmet | +181.3, unmet | restart |
| hold_leakage (pA), project row | within 30 | 64.4, unmet | 7.4 | 267.9, unmet | restart |
| model_agreement, bandwidth, phase_margin, jitter, cold_lock, relock, power, logic, flow | | not built | | | |

The loop bench steps the reference 20 ps from the loop's own lock point, which it measures in the same run on a PFD-and-pump deck at the preset vi, and err_ratio is the largest error from that point over cycles 36 to 40 over 20 ps. Its other figures in the same run:

| Loop figure | tt | ss_125 | ff_m40 |
|---|---|---|---|
| preset band, vi (V), runs | 12, 0.5940, 1 | 7, 0.5612, 2 | 18, 0.6033, 2 |
| preset residual (ppm, pumps on, PFD held off) | -0.4 | -29.5 | +14.7 |
| lock point (ps, fb after ref) | 6.16 | 7.17 | 4.82 |
| mean error over cycles 36 to 40 (ps) | 1.09 | 4.61 | -0.58 |
| closed-run frequency error, last cycles (ppm) | -39.3 | -12.7 | -49.0 |
| vp, vi at the end (V) | 0.6045, 0.5935 | 0.6059, 0.5622 | 0.6026, 0.6032 |

The gains that the loop is designed from, in the same run: the vco bench gives Kvp = 284, 338 and 251 MHz/V and Kvi = 505, 560 and 434 MHz/V at 9.92 GHz (tt, ss_125, ff_m40), with a mean band step of 65.9 MHz at tt, at 100 steps a VCO cycle (the trapezoidal rule then reads about 260 ppm low). The pump bench gives a proportional response of 5.53, 5.22 and 5.81 mV·ns per ps of phase error, which at tt is 1.35 times Ip R, and a lock point of +5.8, +4.8 and +5.0 ps with no added mismatch. Among the ten mismatch samples at tt the worst lock point of the three mismatch settings spans -9.6 to +22.5 ps. Across 100 µs of standby and a wake, the restart bench finds vi moved by +1.8, +1.1 and +3.7 mV between the runs before and after (the setting of hold and the leakage together), and it reads 5.6, 4.4 and 7.4 mW in standby without the logic, above the 3 mW row (signoff/pending).

Each bench's wall time at each corner in that run, with the three corners of every bench side by side on the machine's 8 cores:

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| loop | 42.9 min | 44.4 min | 58.4 min |
| restart | 17.3 min | 15.2 min | 20.0 min |
| vco | 13.8 min | 13.1 min | 16.3 min |
| pump | 6.8 min | 7.0 min | 7.4 min |
| pump, each of 10 mismatch samples at tt | 5.7 to 7.6 min | | |

The loop exceeds 30 minutes a corner. It stays whole on transistors for its 40 cycles, since that is the specification's row, and is kept short instead: one operating point, at most two preset runs, only the probed vectors saved, and KLU for its transients (doc/notes/loop-run-time.rst). The ff_m40 loop sets CI's length.

## 3 Use

The main job sets up the Python packages and runs the whole transistor loop at the typical corner, printing its figures:

```
make setup && make loop
```

The tests are the unit tests of the measurement code, then `signoff run` on every configuration in signoff/. CI prints the list of open items after them, which `make pending` prints too:

```
make test
```

One bench at one corner runs as `make vco CORNER=ss_125` (or pump, loop, restart, model, power). `make logic-bench` runs the logic's cases around the loop model and its reset test. `make crossings` runs the vco, pump and restart benches at the corner crossings outside CI (doc/crossings.rst). `make loop-behavioural` closes the loop on the behavioural stand-ins of models/behav, which serve loop design only.

## 4 Tools

The project needs the machine's sign-off command `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, OpenSTA (`sta`), GNU make and Python 3.11 with the packages of requirements.txt (numpy, pytest and cocotb). signoff judges every row of signoff/pll.limits.toml at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## 5 Repository

The table below lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and the parent netlists divchain and synth |
| models/ | the coil's pi model, and behavioural stand-ins for loop design (models/behav) |
| benches/ | the command benches vco, pump, loop, restart and power, and the measurement code they share |
| rtl/ | the control logic pll_ctrl in SystemVerilog, one module a file, and the first-cycle modulus offset cell |
| logic/ | the logic bench: cocotb cases around pll_ctrl and the loop model on Icarus, and the reset test |
| model/ | the sampled z-domain model, its block measurements, loop gain and jitter estimate, and the model bench |
| crossings/ | the configuration of the corner crossings, run outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement and model code (tests/cases for inputs written here), and the planted faults (tests/faults) |
| doc/ | the review table and the notes on design failures |
