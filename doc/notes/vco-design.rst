VCO and output buffer: datasheet
================================

1 Design
--------

The VCO is a cross-coupled npn13G2 pair on a centre-tapped coil, with the tap
strapped to vcc. The cross-coupling is AC, through 150 fF MIM capacitors, and
the bases are biased at 0.85 vcc, so the core stays below 1.6 V Vce at every
corner. The tail is an npn mirror of ivco at a ratio of 30 (6.0 mA at tt). Four
emitter followers of 1 mA each, fed from the same mirror, drive out_div (to
div23_hs) and out_buf (to outbuf).

The tank holds a 0.40 nH coil (models/coil.spice, Q = coil_q at 9.76 GHz), a
280 fF fixed MIM capacitor, a 5-bit bank and two varactors. Each bank unit is
a 26 fF MIM capacitor a side, repeated 2^k times in bit k and switched by an lv
NMOS between the two sides. Off nodes are held at 0.35 V through 40 kohm. The
varactors are lv NMOS with rfmode=1, AC-coupled to the tank, with their gates
biased from a 12 uA rppd divider on vcc and the control on source, drain and
bulk. The integral varactor has three sections with gate biases of 1.15, 1.00
and 0.85 V, which holds Kvi flat over the middle of the vi range. The
proportional varactor has one section at 1.00 V.

The output buffer is a CML pair with 300 ohm loads into the 100 ohm
differential load, AC-coupled from out_buf and biased at 0.64 vcc. Its 5 mA
tail is an npn mirror of iout at a ratio of 50.

2 Ports
-------

The ports of both cells are listed below, supplies excepted.

=========== ===== ========================================================
Port        Cell  Use
=========== ===== ========================================================
vp          vco   proportional control, 0.60 V nominal
vi          vco   integral control, 0.40 to 0.80 V
b4..b0      vco   band code, 1.2 V CMOS, b4 the MSB, 0 the highest band
en          both  enable at VCC level, 0 turns off tails, clamp and dividers
start       vco   1.2 V CMOS, 0 holds the start clamp, 1 runs
ivco        vco   200 uA into the reference npn, port at 1.05 V
coil_*      vco   to the coil model, coil_ct is strapped to vcc
out_div_*   vco   emitter follower to div23_hs clk
out_buf_*   vco   emitter follower to outbuf in
in_*        outb  from out_buf, AC-coupled
iout        outb  100 uA into the reference npn
lo_*        outb  into 100 ohm differential
=========== ===== ========================================================

3 Operating point
-----------------

The table gives the hand decks of the VCO with an ideal 200 uA reference and
30 fF on each buffer output (schematic, 0.9 ps step). Swing is differential
peak-to-peak, and the Vce column is the largest over every HBT of the VCO in
bands 0, 16 and 31.

========== ========= ============= ================= ================= ========
Corner     vcc drawn out_div DC    out_div, band 31  out_div, band 0   Vce max
========== ========= ============= ================= ================= ========
ss_125     8.9 mA    1.60 to 1.64 V0.72 V            1.28 V            1.34 V
tt         9.7 mA    1.65 to 1.73 V 1.07 V           1.58 V            1.38 V
ff_m40     10.1 mA   1.74 to 1.86 V 1.37 V           1.74 V            1.50 V
========== ========= ============= ================= ================= ========

The start clamp sinks about 5 mA from coil_p while start = 0 and en = 1. After
start rises the tank reaches full swing within 1.2 ns and its frequency is
within 1 MHz of the final value after 1.5 ns (tt, band 23).

The output buffer, driven by the VCO in band 12 (9.93 GHz at tt), gives the
swings below into 100 ohm, differential peak-to-peak, with the largest pair
Vce.

========== ============ ===========
Corner     lo swing     Vce max
========== ============ ===========
ss_125     457 mV       1.18 V
tt         551 mV       1.34 V
ff_m40     629 mV       1.51 V
========== ============ ===========

4 Tuning
--------

The vco bench figures (signoff sim vco at each corner, schematic, 0.85 ps
step, run folders build/sim_vco_tt2, build/sim_vco_ss and build/sim_vco_ff) are
listed below. The decks hold bias, outbuf into 100 ohm and div23_hs dividing by
2, released from reset 0.8 ns into the run, and divchain dividing by 31 for the
last row. Every deck runs with ngspice's default tolerances on KLU, with no
rerun. The bench writes the whole band table to band_table.csv in its run
folder.

======================================= ==================== ==================== ====================
Figure                                  tt                   ss_125               ff_m40
======================================= ==================== ==================== ====================
Band 0, vi = 0.40 to 0.80 V             10.792 to 11.007 GHz 10.423 to 10.649 GHz 11.163 to 11.356 GHz
Band 31, vi = 0.40 to 0.80 V            8.748 to 8.893 GHz   8.308 to 8.463 GHz   9.163 to 9.304 GHz
Mean band step                          65.9 MHz             68.2 MHz             64.5 MHz
Least overlap of adjacent bands         48.5 %               48.4 %               46.2 %
Band and vi at 9.60 GHz                 17, 0.616 V (53.9 %) 11, 0.530 V (32.4 %) 24, 0.660 V (65.1 %)
Band and vi at 9.92 GHz                 12, 0.570 V (42.6 %) 7, 0.548 V (36.9 %)  18, 0.574 V (43.6 %)
Kvi at 9.92 GHz                         505 MHz/V            560 MHz/V            434 MHz/V
Kvp at 9.92 GHz, vp = 0.60 V            284 MHz/V            338 MHz/V            251 MHz/V
LO swing at 9.92 GHz into 100 ohm       599 mV               435 mV               707 mV
Bands the chain fails to divide by 31   0                    0                    0
Operating points                        74 dynamic gmin      74 dynamic gmin      74 dynamic gmin
Wall time, shared machine              7.0 min              6.8 min              9.3 min
======================================= ==================== ==================== ====================

The bank is monotonic. Its largest step is 98 MHz (band 7 to 8) and its
smallest 44 MHz (band 30 to 31). The hand decks put the bank ends at 8.33 and
10.63 GHz at ss_125 and at 9.15 and 11.36 GHz at ff_m40 (vi = 0.40 V in band
31 and 0.80 V in band 0).

Trapezoidal integration at the 0.85 ps step reads the tank about 230 ppm low.
This follows from band 11 at 10.01 GHz, which read 180 ppm low at 0.9 ps against
a 0.5 ps step, with the error taken to scale as the step squared.
