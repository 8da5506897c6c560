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

Open, in the VCO cell. The clamp must hold the pair off balance, so the loop
gain of the cross-coupled pair stays below one until the release (for example
a clamp current above the tail current on one side, or the tail steered to one
device), and the vco bench must check that the tank stays quiet for the whole
wake time with start low. Until then the phase at the restart is set by the
moment the tank began to oscillate and not by the reference edge. The restart
bench shows it in latency_shift_ps.
