Restart: the VCO oscillates while its start clamp is on
=======================================================

Seen
----

In the restart bench at tt (signoff sim of bench restart at commit f4f7ef8,
schematic) the VCO reached its full swing (1.4 V peak to peak on clk_p - clk_n)
about 2 ns after en_vco rose, with start still low, and it ran for the 24 ns
before the release. A first version of the bench, which started from the
operating point with every block on, showed the same, with the tank running within
1 ns of time zero. The release moves the frequency by about -15 MHz, as the
clamp's load leaves the tank, but does not restart it.

Two wakes of the same history, 100 µs apart, then restart at different phases.
At ss_125 the VCO's last rising crossing before the release came 37.4 ps ahead
of it in the first wake and 46.1 ps ahead in the second, and the divider's first
edge came one VCO period later (latency_shift_ps = 92.86). The shift is
4.8 ps at tt and -15.7 ps at ff_m40.

Cause
-----

The clamp sinks about 5 mA from coil_p and a dummy loads coil_n, so the pair
stays balanced while clamped and keeps its negative resistance. The clamped state
is therefore not a stable operating point. It sets a coil current, but any
disturbance grows into a full oscillation within a nanosecond.

Fix
---

The clamp now steers the tail instead of loading the tank. A third npn13G2
(xqs, Nx = 2) shares the tail node with the core pair, with its collector on
coil_p. While start is low its base (steer) is pulled to vcc, 0.2 to 0.4 V
above the core bases at vbase, so xqs takes the whole tail current and both
core devices are off. The pair then has no gain, the clamped tank is a damped
resonator, and the p half of the coil carries the tail current. When start
rises, steer falls to vfloor (one Vbe above ground), the tail current moves to
the pair, and the tank rings up from the coil current. A
dummy xqsd on coil_n, with its base on vfloor, gives both sides the same load.
The 450 ohm current clamp and its dummy are gone.

The level shift is hv only. start (1.2 V) drives an 8 um hv NMOS against a
50 kohm pull-up (startb), an hv inverter gives start_h, and a second hv
inverter between vcc and vfloor drives steer. With 2 um and 4 um devices in
the first stages, start to steer at 2.0 V took 535 ps at tt and the first full
tank crossing came 573 ps after start. The widths now in the cell bring these
to 244 ps and 283 ps.

The check deck holds the VCO with its coil, the bias cell (en_rf switched with
en), outbuf into 100 ohm and div23_hs dividing by 2, at the band and vi that
reached 9.92 GHz in the vco bench (12 at 0.570 V at tt, 7 at 0.548 V at
ss_125, 18 at 0.574 V at ff_m40), schematic, trapezoidal at a 1 ps step. It starts from the
operating point with every block on and the clamp set, and runs three wakes of
24.3 ns from en to start, each followed by 2 ns of running. The histories
differ: 5 ns of standby after the clamped operating point, 10 ns after a run,
and 3 ns after a run with vi raised by 20 mV through 1 kohm during standby.

The table gives the first zero crossings of the differential tank after start
and how far those of the second and third wakes lie from the first.

.. list-table::
   :header-rows: 1

   * - Corner
     - First two crossings, first wake
     - Second wake, largest shift
     - Third wake, largest shift
   * - tt
     - 217.1, 282.8 ps
     - 0.00 ps
     - -0.35 ps
   * - ss_125
     - 341.2, 413.1 ps
     - 0.00 ps
     - -0.31 ps
   * - ff_m40
     - 147.3, 207.2 ps
     - 0.00 ps
     - -0.30 ps

The shifts are the largest over the first eight crossings. In the third wake
they grow by about 0.04 ps a crossing, because vi had risen by 16 mV and the
tank ran 6 to 8 MHz faster.

When en rises, the tail current grows over about 2 ns as the bias cell wakes,
and its steps drive the clamped tank through coil_p. The tank answers with up
to 45 mV (tt), 8 mV (ss_125) and 370 mV (ff_m40) peak to peak, which decays
at the tank's own rate (about 0.3 ns) once the current has settled. From 3 ns
after en to the release the tank holds no ringing above 1 mV peak to peak, and
over the last 10 ns before start its differential voltage moves by less than
0.5 mV, all of it the slow settling of the tail current. While clamped, steer
sits 0.33 V (tt), 0.22 V (ss_125) and 0.38 V (ff_m40) above 0.85 vcc, and xqs
works at a Vce of about 1.0 V.

The ring at wake could be removed by delaying the tail enable until vbase has
settled below steer. It was not tried, because it ends 20 ns before the
release and leaves no trace there.

The cell's own check is the restart bench, whose latency_shift_ps compares
two wakes 100 us apart. It has not been rerun with this clamp.

The old clamp's resistors and NMOS drains had loaded each side of the tank.
Without them, the vco bench at tt (signoff sim, commit 20bc2e8, schematic) read
every band 0.3 to 0.5 % higher (band 0 at 10.844 to 11.050 GHz, band 31 at
8.777 to 8.917 GHz), which moved 9.92 GHz from band 12 to band 13 and would
have moved every bench preset. The fixed capacitor grew from 280 to 285 fF
(13.72 um square), which puts band 12 at vi = 0.570 V within 1.4 MHz of the
old cell in the check deck.
