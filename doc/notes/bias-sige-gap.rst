Bias: the SiGe core is flat near 1.05 V
=======================================

Seen
----

With the core bases on vbg and xr_tail sized for vbg = 1.19 V at 27 °C, vbg
rose from 1.150 V at -40 °C to 1.233 V at 125 °C, about +0.5 mV/K (scratch deck
``bias_temp.sp``, tt, schematic).

Cause
-----

Vbe of npn13G2 at 10 µA falls by 1.12 mV/K and extrapolates to about 1.06 V at
0 K. The sum with a flat temperature coefficient is therefore near 1.05 V, and
a core forced to 1.2 V carries too much PTAT voltage.

Fix
---

The bases sit on a tap of rb at 0.867 vbg (node vbn), and the follower scales
the core to vbg = 1.208 V. The same resistor string gives vref's 0.6 V tap, so
every current stays k vbg / rb. At tt vbg stays between 1.2060 and 1.2085 V
from -40 to 125 °C.
