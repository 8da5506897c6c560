Hold-node leakage of the integral pump
======================================

Seen
----

A DC deck of cp_int at ss_125 with hold = 1, en = 0 and vi held at 0.6 V by a
source (leak.sp) drew 5.5 nA from vi, and the pump side of the hold switch
(po) sat at 1.03 V instead of following vi. After the first fix it still drew
4.6 nA with po within 7 mV of vi.

Cause
-----

The bootstrap switch was driven by NAND(hold, precharge) instead of the OR, so
po was never tied to the dump buffer. Once po followed vi, the remaining
current was the drain junction of the 80 um PMOS in the hold switch, reverse
biased from vdd by 0.54 V at 125 C (4.3 nA), and of the 2 um PMOS in the
buffer input selector (about 0.2 nA).

Fix
---

The bootstrap switch is driven by NOR(hold, precharge) and an inverter. The
hold PMOS (now 30 um) sits in its own n-well tied to po, so both its junctions
see only the buffer offset. The input selector of the dump buffer is NMOS only,
which is enough because it drives a gate. The buffer pair and loads were made
1 um long to cut its systematic offset. The deck then gives 3.3 pA at
vi = 0.6 V, 54 pA at 0.4 V and -65 pA at 0.8 V (buffer offset 13, 3 and
-9 mV).

Open
----

The bootstrap needs the dump buffer, which runs from icp_i. With icp_i off in
standby the same deck draws 1.4 to 58 nA. Either icp_i stays on in standby
(about 50 uA for the buffer) or the buffer is fed from a core current.
