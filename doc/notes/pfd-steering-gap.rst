Gap between the steering switches
=================================

Seen
----

With full-swing outputs, a scratch lock deck at tt and zero phase offset
(3 % added to the up current) gave a vi drift of +1.7e5 V/s, about 27 ps of up
current a cycle, and vp sat 43 mV above vref. The 3 % alone accounts for about
7 ps.

Cause
-----

up (three stages) rose 22 ps before upb (four stages) fell. For those 22 ps
both PMOS switches were off, the PMOS cascode node charged towards vdd, and
that charge went to the output when its switch closed. On the NMOS side the
same gap fell at the end of the pulse, where dn fell before dnb rose.

Fix
---

The last up inverter has a 9u PMOS against 16u elsewhere, so up rises late and
the dump switch opens after the output switch has closed. The last dn inverter
has a 5u NMOS, so dn falls late. The same deck then drifted +6.5e4 V/s, which
is the added 3 % and about 3 ps of residue. A 4u PMOS on up overcorrected
(-2.8e5 V/s) because up no longer reached the rail.
