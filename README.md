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

RESULTS_TABLE

## 3 Use

The main job sets up the Python packages and runs the whole transistor loop at the typical corner, printing its figures:

```
make setup && make loop
```

The tests are the unit tests of the measurement code, then `signoff run` on every configuration in signoff/, then the list of open items:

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
