Phase detector gain above one near lock
=======================================

Seen
----

The pump bench at tt (schematic) reads vp_area_mvns_per_ps = 5.53 against
Ip R = 1.054 mA x 3.9 kohm = 4.11 mV ns/ps, and 5.22 at ss_125 against 3.65.
The drift of vi in the same lock decks changes 1.49 times faster with phase
than Ii alone gives. The first-cut design read 3.50, below Ip R, because its
dump node took part of each correction.

Cause
-----

The pulses reaching the switches change in width faster than the phase
between ref and fb. In lock decks at tt with fb offset by -5 and +5 ps, the
difference of the ub and db widths changes by 1.2 ps per picosecond, and
that of the up and dn outputs (at half supply) by 1.35. Both reset inputs act
on the reset stack within its switching time, and the output chains, which
pass the pulse only just whole, add gain of their own. The response is
linear from -20 to +20 ps in the switch-pair testbench.

Open
----

The loop model takes the measured area as the proportional gain, so the
figure is carried, not assumed. A gain of 1.35 raises the crossover by about
the same factor, so the bandwidth and phase margin rows must be rechecked
with it. A longer on-time brings the gain back towards one and costs static
offset (pump-static-offset.rst).
