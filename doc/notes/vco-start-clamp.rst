VCO: start clamp on the base delayed the start
==============================================

Seen
----

The first clamp pulled base2 down through 4 kohm when start = 0. In the vco
bench (schematic, with a stand-in clock pair for div23_hs) at tt (band 16, vi = 0.60 V) the first zero crossing of the tank came
1.3 ns after start rose, vbase sat at 1.69 V instead of 2.05 V while clamped,
and the frequency was still moving by 2 MHz per 0.5 ns at 3.5 ns. The band
table from 3 ns runs showed a 94 MHz step from band 23 to 24 where 70 MHz was
found in a 9 ns run.

Cause
-----

The clamp current loaded the base bias divider, and after release base2
recovered with the 4 kohm and 150 fF time constant. The pair gives no negative
resistance until both bases are within a few tens of mV, so the tank could not
build up before then.

Fix
---

The clamp now sinks about 5 mA from coil_p through 450 ohm and two hv NMOS in
series (gated by startb and en), with a matching dummy on coil_n. The pair stays
balanced while clamped, and on release the tank rings from the coil current at
once. At tt the first crossing comes 0.17 ns after release, the amplitude is
full after 1.2 ns and the frequency is within 1 MHz of its final value after
1.5 ns. The step from band 23 to 24 measured 70 MHz.
