Phase detector, charge pumps and loop filter
============================================

1 Design
--------

The PFD (pfd) is the three-state NAND detector. Its reference and feedback
inputs are inverted, so it compares rising edges. Its reset is one gate on
the four latch nodes, built as two mirrored stacks so that neither side resets
first, followed by two inverters that hold the output pulses whole. en = 0
holds the reset asserted, so both pumps stay off. At lock up and dn both pulse
every cycle, so there is no dead zone.

Each side of the PFD drives one switch pair of each pump. A shared stage feeds
an inverter and a pass gate of equal mean delay, held together by a weak
cross-coupled pair, and two equal final inverters drive the output and dump
switches of a pair. Within a pair the switching instants then differ only by
the arrival of the final inverters' inputs. Both sides are alike and carry
equal loads (84 um of gates each), so the up and dn on-times do not depend on
the ratio of NMOS to PMOS strength.

Both pumps are cascoded current-steering pumps on lv devices. The proportional
pump (cp_prop) mirrors icp_p by 10 into 1 mA and drives vp, which the filter
ties to vref through 3.9 kohm. It has its own inverters in front of its
switches, so the PFD sees only their inputs. The integral pump (cp_int)
takes its reference from ihold (40 uA), which the bias core keeps on in
standby, and mirrors it into 300 uA on vi through a 100 uA PMOS reference. In
both pumps the reference current enters above a resistor that drops 200 mV,
which sets the port voltage and the cascode gate and gives every source device
about 200 mV of Vds. The proportional pump's cascodes are short devices at the
reference current density, which keeps the vp node small. cp_int returns
icp_i through a diode and does not use it.

The integral pump is switched off by pass gates between its dump-side switches
and the dump node, which the PFD selects while it is held in reset. Its source
and cascode gates stay at their run values in standby, so a wake moves no bias
line. Only the source devices pass from triode into saturation, which pulls
vbp down and vbn up by about 50 mV. Extra reference width, joined in standby
only, parks both gates about that far the other way (restart-pump-wake.rst).

The proportional pump's reference runs from icp_p, which the bias cell turns
off in standby. Its NMOS gate line is parked at vss, which switches the pump
off. Its PMOS gate line is parked near its run voltage by a replica at the
reference's current density, and the reference itself is opened, so the up
sources follow the down sources as they come on at wake and dump comes down
from vdd instead of collapsing to ground (pump-prop-wake.rst). The replica
draws about 10 uA in standby.

While a steering switch is off its current goes to a dump node. In both pumps
a two-stage buffer with a Miller capacitor holds the dump node at the output
(vp or vi) within a millivolt while it absorbs the idle difference of the up
and down currents, so switching exchanges no charge with the output. The
integral pump's buffer mirrors the pump's own NMOS reference, so it keeps
tracking in standby, and it drives the pump side of the hold switch while
hold = 1 and vi to vref while precharge = 1. Both gates of the hold switch
are driven from one stage through an inverter and a pass gate of equal delay,
so its two halves open together and their charges cancel on vi
(pump-hold-entry.rst). The buffer's input selector is a pass gate with the
PMOS n-well on the buffer input (pump-dump-offset.rst), and a 7 kohm resistor
puts the Miller zero on the output pole, which damps the recovery from the
wake. The proportional pump's buffer has 4 kohm there for the same reason.

Both pumps take a parameter up_scale (default 1) that scales the width of
their up source devices. The pump bench sets the 3 % up/down mismatch this
way.

The filter holds R (3.9 kohm rppd), Cp (0.63 pF cap_cmim) and Ci (15 pF
cap_cmim). Cp, the proportional pump with its switches off (156 fF at
100 MHz), the VCO's proportional varactor (about 80 fF) and the wire loads
make up the 0.9 pF vp node, which puts the ripple pole near 45 MHz. While the
switches conduct the pump adds 831 fF (1032 fF in the first cut).

The window comparator (vi_mon) takes its thresholds from vref through two
8 kohm rppd resistors carrying copies of ictl, so low is asserted below
vref - 160 mV and high above vref + 160 mV.

2 Measured figures
------------------

The table below gives the schematic figures of the pump bench
(``signoff sim signoff/pll.toml pump --corner C --samples 0``) at commit
1ef453c. The bias cell supplies icp_p, ihold and vref, and the VCO gains are
measured in the same run at the band nearest 9.92 GHz.

==================================  ==========  ==========  ==========  ===========
Figure                              tt          ss_125      ff_m40      limit
==================================  ==========  ==========  ==========  ===========
ip_ua                               1052.6      935.4       1190.8
ii_ua                               305.9       273.3       343.5
droop_pct (vi 0.40 to 0.80 V)       0.40        0.66        0.37        10
mismatch_pct (nominal)              0.04        -0.07       0.22        3 (3 sigma)
prop_mismatch_pct (nominal)         0.49        0.03        1.74
mismatch_up3_pct                    2.84        2.71        3.00
mismatch_dn3_pct                    -2.84       -2.93       -2.64
static_offset_ps                    5.83        4.79        4.97
static_offset_up3_ps                2.31        -0.41       2.61
static_offset_dn3_ps                9.41        10.07       7.38
static_offset_worst_ps              9.41        10.07       7.38        4.5
vp_area_mvns_per_ps                 5.53        5.22        5.81        Ip R
vp_ripple_uv (+3 %)                 2286        1475        3233
kvp_mhz_per_v                       256.9       297.2       224.6
kvi_mhz_per_v                       457.9       506.6       393.9
spur_dbc (+3 %)                     -60.8       -63.2       -58.9       -40
wall time (s)                       226         234         241
==================================  ==========  ==========  ==========  ===========

At commit c4bbf3f, with cp_prop's standby parking and cp_int's hold driver,
the pump bench at tt (signoff sim of bench pump, schematic) gives the figures
below beside those of the table. ss_125 and ff_m40 were not rerun. The run
was started without --samples 0, and signoff stopped its ten mismatch samples
(exit -15), so pump_mismatch has no sampled figure from it.

==================================  ==========  ==========
Figure at tt                        1ef453c     c4bbf3f
==================================  ==========  ==========
droop_pct                           0.40        0.397
mismatch_pct (nominal)              0.04        0.042
prop_mismatch_pct (nominal)         0.49        0.609
static_offset_ps                    5.83        5.909
static_offset_up3_ps                2.31        2.420
static_offset_dn3_ps                9.41        9.450
static_offset_worst_ps              9.41        9.450
vp_area_mvns_per_ps                 5.53        5.523
vp_ripple_uv (+3 %)                 2286        2451
spur_dbc (+3 %)                     -60.8       -60.16
wall time (s)                       226         1115
==================================  ==========  ==========

The switch that opens cp_prop's reference in standby (xprs) adds 0.12 % to
the proportional mismatch, and the ripple and spur rise by 7 % and 0.6 dB.
The run shared the machine with other benches, which sets its wall time.

At commit 851e52f, before the wake change, the first table gave worst lock points of
9.33, 11.27 and 6.91 ps and spurs of -60.6, -64.8 and -59.4 dBc at tt, ss_125
and ff_m40. The worst lock point has improved by 1.2 ps at ss_125 and worsened
by 0.1 ps at tt and 0.5 ps at ff_m40, and the spur has risen by 1.6 dB at
ss_125 and 0.5 dB at ff_m40. The dump-side pass gates
cause the shift: with 60 um pass gates the +3 % lock point at ss_125 moved from
+1.0 to -6.0 ps, with 180 um to -1.1 ps and with 300 um to -0.4 ps (lock decks
of the pump bench alone, schematic).

The following figures come from hand decks of single blocks (schematic).

===========================================  ======================  =====================
Figure                                       Deck, corner            Value
===========================================  ======================  =====================
FO4 inverter delay                           fo4.sp, tt              64 ps
switch on-time at lock                       switch-pair bench       195 / 280 / 135 ps
                                             (tt, ss_125, ff_m40)
vp node added by cp_prop, off / on           AC at 100 MHz, tt       156 / 831 fF
hold-node leakage, vi 0.4 / 0.6 / 0.8 V      leak.sp, ss_125         +4.3 / +12.4 / +29.1 pA
vi step at hold release, vi 0.6 V            rel.sp, tt / ss_125     -0.19 / -0.29 mV
vi_mon thresholds, hysteresis                mon_tb, tt              0.441 / 0.759 V, 2.4 to 3.4 mV
===========================================  ======================  =====================

3 Pump bench
------------

The bench sweeps vi with a source from 0.35 to 0.85 V while both pumps are
held up and then down, and reads both pumps' currents, once with up_scale = 1
and once each with 1.03 and 0.97. droop_pct is the larger of the up and down
droops of the integral pump over 0.40 to 0.80 V, and mismatch_pct is taken at
0.60 V. The scaled runs print the mismatch that the lock decks then carry,
and the bench fails if up_scale moves it by less than 2 % or more than 4 %.

For the lock point, PFD, both pumps and the filter run at 320 MHz, loaded by
the VCO cell switched off. At each of the three mismatches, two runs with
the feedback offset by -5 and +5 ps give the drift of vi, and the static
offset is where the line through them crosses zero. vp_area_mvns_per_ps is the
difference of the area of vp above vref over one settled cycle between the two
runs without mismatch, over the difference of offsets. In periodic steady
state that area equals the whole area of one cycle's correction, tails
included, so the ideal is Ip R. The run at the +3 % lock point gives the
320 MHz fundamentals of vp and vi over the last eight cycles, fitted together
with a straight line.

The VCO with its coil runs at 0.9 ps (at least 100 steps a cycle), first at
codes 8 and 20 to find the band nearest 9.92 GHz and then with vi stepped
from 0.57 to 0.63 V and vp from 0.55 to 0.65 V. The spur is the narrow-band
FM sideband ``20 log10(abs(Kvp Vp + Kvi Vi) / (2 fref))``, with the ripples as
phasors. Every deck ties vss to node 0 (pump-vco-deck-timestep.rst). The bench
fails if any figure cannot be measured.

benches.pump also gives the loop bench ``lock_point(corner, vi)``, the lock
point in seconds at integral voltage vi with no added mismatch, and
``vp_area_per_ps(corner, vi)``, the area above in V s per second (equal to
mV ns/ps). Each runs the same two lock decks side by side.

4 Limitations
-------------

The static offset is 7.4 to 10.1 ps at worst against 4.5 ps
(pump-static-offset.rst), and the detector gain near lock is about 1.35
(pump-detector-gain.rst).

The hold switch steps vi by up to 1 mV at release near vi = 0.40 V
(pump-hold-leakage.rst).

vi_mon keeps its ladder and comparator currents (80 uA) while en = 0, and the
PMOS reference of cp_int keeps its 100 uA (restart-pump-wake.rst).
