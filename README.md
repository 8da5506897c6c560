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

Every figure below is from the schematic (first-cut transistor blocks with estimated wire loads), measured by the bench named in the row during the first whole `signoff run signoff/pll.toml`, run by .ci/run on a clean clone of commit 57d83f4. No layout is drawn yet, so nothing is extracted, and the model rows wait for the z-domain model. A corner marked "no value" is a bench that stopped there. Every row that is not met at every corner stands in signoff/pending with its reason, and doc/notes holds a note on each failure. In that run the loop bench's stimulus let the first divider edge after the restart reach the enabled PFD (doc/notes/loop-first-compare.rst), so the tt run started 40 ps and a whole dn pulse off. The figures marked rerun come from a rerun of the loop bench at tt with the corrected stimulus, outside CI, on the cells and header of the CI run of 57d83f4 (schematic), with that stimulus mended.

| Row | Limit | tt | ss_125 | ff_m40 | Bench |
|---|---|---|---|---|---|
| lock_tt, lock (err_ratio) | at most 0.5 | 0.94 (rerun; 1.96 in that run) | no value | no value | loop |
| wake_first_error (ps) | 15 to 25 | 20.6 (rerun; 40.0 in that run) | no value | no value | loop |
| preset residual (ppm) | within 200 | +26 | +77 | +177 | loop |
| coverage_9600 (vi, % of range) | 20 to 80 | 54.0 (band 17) | no value | no value | vco |
| coverage_9920 (vi, % of range) | 20 to 80 | 42.7 (band 12) | no value | no value | vco |
| band_overlap (%) | at least 30 | 48.5 | no value | no value | vco |
| divider_range (bands miscounted) | 0 | 0 | no value | no value | vco |
| lo_swing (mV pp differential) | at least 300 | 600 | no value | no value | vco |
| spur (dBc) | at most -40 | -52.3 | -48.6 | no value | pump |
| pump_range (droop, %) | at most 10 | 0.36 | 0.67 | no value | pump |
| pump_mismatch (%, 10 samples) | within 3 at 3 sigma | 9 of 10 samples within 1.1 | | | pump |
| model_agreement, bandwidth, phase_margin, jitter, cold_lock, relock, power, logic, flow | | not built | | | |

The benches also print the gains that the loop is designed from. At tt the vco bench gives Kvp = 284 MHz/V and Kvi = 506 MHz/V at 9.92 GHz, with a mean band step of 65.9 MHz, at 100 steps a VCO cycle (the trapezoidal rule then reads about 260 ppm low). The pump bench gives Ip = 1.02 mA, Ii = 306 uA and a static offset of 9.3 ps with 3 % mismatch at tt (15.2 ps at ss_125).

The wall time of each bench at each corner in that run, on 8 cores shared by all benches, is given below. The loop exceeds 30 minutes a corner, so the split that the specification allows (a settling run on behavioural oscillator and dividers fitted to their benches, beside ten reference cycles on transistors started in lock) is planned for it. It is not built yet.

| Bench | tt | ss_125 | ff_m40 |
|---|---|---|---|
| loop | 65.0 min | 33 min, stopped | 47 min, stopped |
| vco | 18.6 min | 3.6 min, stopped | 2.0 min, stopped |
| pump | 4.4 min | 4.5 min | 3.9 min, stopped |

## 3 Use

The main job sets up the Python packages and runs the whole transistor loop at the typical corner, printing its figures:

```
make setup && make loop
```

The tests are the unit tests of the measurement code, then `signoff run` on every configuration in signoff/. CI prints the list of open items after them, which `make pending` prints too:

```
make test
```

One bench at one corner runs as `make vco CORNER=ss_125` (or pump, loop). `make loop-behavioural` closes the loop on the behavioural stand-ins of models/behav, which serve loop design only.

## 4 Tools

The project needs the machine's sign-off command `signoff`, ngspice 45, the IHP SG13G2 kit under PDK_ROOT, GNU make and Python 3.11 with the packages of requirements.txt. signoff judges every row of signoff/pll.limits.toml at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

## 5 Repository

The table below lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit per block, and the parent netlists divchain and synth |
| models/ | the coil's pi model, and behavioural stand-ins for loop design (models/behav) |
| benches/ | the command benches vco, pump and loop, and the measurement code they share |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code (tests/cases for inputs written here) |
| doc/ | the review table and the notes on design failures |
