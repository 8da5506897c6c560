Static offset of PFD and pumps above 4.5 ps
===========================================

Seen
----

With the up/down mismatch set inside the pumps' own source devices, the pump
bench (``signoff sim signoff/pll.toml pump --corner C --samples 0``,
schematic) read the lock points below. The first row is the first-cut design
of the PFD and pumps, the second the design after the three attempts below.

============================  ======================  ======================
Design                        tt (0, +3, -3 %)        ss_125 (0, +3, -3 %)
============================  ======================  ======================
first cut                     +12.9, +2.7, +23.2 ps   not run
after attempt 3               +5.9, +2.4, +9.3 ps     +6.1, +1.0, +11.3 ps
============================  ======================  ======================

The first cut responded to 3 % with 10.3 ps at tt, where its 233 ps of
switch on-time accounts for about 7 ps.

Cause
-----

Three causes add up.

The dump buffer of each pump absorbs the idle difference of its up and down
currents. The single-stage buffer of the first cut had about 1 kohm of
closed-loop output resistance, so 3 % moved the dump node by several
millivolts, and each switching then moved (Cp2 + Cn2) times that step of
charge into vi, in the same direction as the mismatch.

The on-time of the switches sets the part that the mismatch itself gives
(3 % of the on-time). The PFD outputs drive 84 um of switch gates on each
side, and a fan-out-of-4 inverter in this kit takes 64 ps at tt (hand deck).
A pulse passes the three output stages whole only above about 200 ps at tt,
280 ps at ss_125 and 140 ps at ff_m40, so the 3 % alone costs 4 to 6 ps.

A residue of about +6 ps at tt and ss_125 with no added mismatch remains in
the whole deck, while the switch-pair testbench of the PFD (ideal sources in
place of the cascoded pumps) puts the zero within 0.8 ps at all three
corners. The difference lies in the pumps and was not found.

Attempts
--------

1. The reset loop was closed by one gate (rstd from the four latch nodes,
   with en folded in), which cut ub to 118 to 180 ps at tt. The output
   chains then passed the pulse only in part: at -20 ps the up pulse
   vanished, and near lock the charge changed by 13 ps per picosecond of
   phase (switch-pair testbench, tt). Not kept.
2. Two inverters were added back into the reset loop, the reset stack was
   mirrored so that neither side resets first, and both output sides were
   made alike: one shared stage, then an inverter and a pass gate of equal
   mean delay held together by a weak cross-coupled pair, and equal final
   inverters on equal loads. The proportional pump got its own switch
   drivers, and the integral pump's NMOS switches were widened to the PMOS
   width. The switch-pair testbench then gave a zero of -0.7, +0.1 and
   -0.6 ps at tt, ss_125 and ff_m40, but the pump bench at tt read +6.1 ps.
3. Both dump buffers became two-stage amplifiers with a Miller capacitor,
   which hold dump within 0.5 mV of vi and vp while they absorb the
   mismatch current. The response to 3 % fell from 10.3 to 3.4 ps at tt.

Open
----

The worst lock point is 9.3 ps at tt and 11.3 ps at ss_125 against 4.5 ps.
Meeting it needs both the residue of +6 ps found and removed and an on-time
near 130 ps at ss_125, which the present output chains cannot pass whole.
Device mismatch adds a spread of its own: over the ten mismatch samples at tt
the lock point without added mismatch has a sigma of 6.2 ps.
Forming the pulse at the final gate from two wide signals (the reference
phase and the reset state) would remove the chain from the pulse width.

Later
-----

The static offset figures are now the lock point on the loop's own edge paths,
with ref_pfd from the restart cell's replica path and fb from cml2cmos. At tt
they read +9.36, +5.84 and +12.95 ps (0, +3, -3 %), about 3.5 ps above the
ideal-edge deck (loop-lock-point-paths.rst).
