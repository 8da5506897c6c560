Phase detector, charge pumps and loop filter
============================================

1 Design
--------

The PFD (pfd) is the three-state NAND detector. Its reference and feedback
inputs are inverted, so it compares rising edges, and its reset is taken from
the four latch nodes through an enable gate. At lock both up and dn pulse every
cycle for the reset time trst, so there is no dead zone. Each output has its
complement (upb, dnb) from a chain of equal depth, and en = 0 holds both
pumps off.

Both pumps are cascoded current-steering pumps on lv devices. The proportional
pump (cp_prop) mirrors icp_p by 10 into 1 mA up and down currents and drives vp,
which the filter ties to vref through 3.9 kohm. The integral pump (cp_int)
mirrors icp_i by 3 into 300 uA on vi. In both pumps the reference current
enters above a 2 kohm resistor, which sets the port voltage and the cascode
gate, so every source device runs at about 200 mV Vds. While a steering switch
is off its current goes to a dump node. In cp_prop that node is a 6 kohm
divider with 2.4 pF. In cp_int it is held at vi by a unity-gain buffer with an
NMOS input pair, which also drives the pump side of the hold switch while
hold = 1 and drives vi to vref while precharge = 1.

The filter holds R (3.9 kohm rppd), Cp (0.70 pF cap_cmim) and Ci (15 pF
cap_cmim). Cp and the pump drains (84 fF) and the VCO's proportional varactor
(about 80 fF) make up the 0.9 pF vp node, which puts the ripple pole near 45 MHz.

The window comparator (vi_mon) takes its thresholds from vref through two
8 kohm rppd resistors carrying copies of ictl, so low is asserted below
vref - 160 mV and high above vref + 160 mV.

2 Measured figures
------------------

The table below gives the schematic figures of the pump bench
(``signoff sim signoff/pll.toml pump --corner C --samples 0``). The bias cell
supplies icp_p, icp_i and vref, and the VCO gains are measured in the same run
at the band nearest 9.92 GHz.

================================  ==========  ==========  ==========  ===========
Figure                            tt          ss_125      ff_m40      limit
================================  ==========  ==========  ==========  ===========
Ip (uA)                           1020.6      917.9       1141.0
Ii (uA)                           305.6       274.9       341.3
droop_pct (vi 0.40 to 0.80 V)     0.36        0.67        0.35        10
mismatch_pct (nominal)            0.11        0.07        0.27        3 (3 sigma)
static_offset_ps                  9.3         15.2        2.2
vp ripple at 320 MHz (mV)         5.65        7.49        5.18
vi ripple at 320 MHz (uV)         225         262         186
kvp_mhz_per_v                     256.6       296.9       224.6
kvi_mhz_per_v                     457.5       506.6       393.9
spur_dbc                          -52.3       -48.7       -54.4       -40
wall time (s)                     99          128         119
================================  ==========  ==========  ==========  ===========

The following figures come from hand decks of the single block.

==========================================  ======================  ==========
Figure                                      Deck, corner            Value
==========================================  ======================  ==========
trst (ub and db low at lock)                pfd_tb, tt              219 ps
trst                                        pfd_tb, ss_125          308 ps
trst                                        pfd_tb, ff_m40          154 ps
mismatch sigma, 12 seeds                    mc.sh, tt               0.54 %
hold-node leakage, vi 0.4 / 0.6 / 0.8 V     leak.sp, ss_125         54 / 3 / -65 pA
vi_mon thresholds, hysteresis               mon_tb, tt              0.441 / 0.759 V, 2.4 to 3.4 mV
==========================================  ======================  ==========

3 Pump bench
------------

The bench sweeps vi with a source from 0.35 to 0.85 V while both pumps are
held up and then down, and reads both pumps' currents. droop_pct is the larger
of the up and down droops of the integral pump over 0.40 to 0.80 V, and
mismatch_pct is taken at 0.60 V. Under mismatch sampling it is printed once a
run.

For the spur, PFD, both pumps and the filter run at 320 MHz, loaded by the VCO
cell switched off. Bench sources add 3 % to the up current of both pumps,
switched by the PFD's up output. Two runs with the feedback offset by 0 and
-10 ps give the vi drift, and the static offset is where the line through them
crosses zero. The run at that offset gives the 320 MHz fundamental of vp and vi
over the last eight cycles, fitted together with a straight line. The VCO with
its coil runs at 0.9 ps (at least 100 steps a cycle), first at codes 8 and 20
to find the band nearest 9.92 GHz and then with vi stepped from 0.57 to 0.63 V
and vp from 0.55 to 0.65 V. The spur is the narrow-band FM sideband
``20 log10(abs(Kvp Vp + Kvi Vi) / (2 fref))``, with the ripples as phasors. The bench
fails if any of these cannot be measured.

4 Limitations
-------------

trst is 219 ps at tt rather than 150 ps, so the static offset with 3 %
mismatch is 9 to 15 ps rather than 4.5 ps (pfd-reset-pulse.rst).

The hold switch is bootstrapped only while icp_i flows. With icp_i off in
standby the hold node leaks 1.4 to 58 nA at ss_125 (pump-hold-leakage.rst).

The cp_int dump buffer sources or sinks at most its 50 uA tail. During long
one-sided pulses in acquisition the dump node leaves vi, and the pump shares
charge at the next switching.

vi_mon keeps its ladder and comparator currents (80 uA) while en = 0.
