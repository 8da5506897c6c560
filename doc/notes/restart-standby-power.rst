Restart: standby power above 3 mW
==================================

Seen
----

The restart bench (signoff sim of bench restart at commit f4f7ef8, schematic)
printed standby_power_mw = 3.844 at tt, 3.167 at ss_125 and 4.680 at
ff_m40, over the last 10 µs of its 100 µs standby. The limit is 3 mW and the
power budget 1.9 mW, both with the logic, which the bench does not hold.

A scratch copy of the core with a separate supply source for each block,
started from the bench's settled standby state (``pwr.sp``, tt, schematic),
split it as below.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Current (µA)
     - Power (mW)
   * - div23_hs and div23_ls ×3
     - vcc
     - 922
     - 2.31
   * - bias
     - vcc
     - 496
     - 1.24
   * - cp_prop
     - vdd
     - 100
     - 0.12
   * - vi_mon
     - vdd
     - 58
     - 0.07
   * - cp_int
     - vdd
     - 40
     - 0.05
   * - vco
     - vcc
     - 13
     - 0.03

In the CI run of .ci/run on commit 9a457f1 (schematic) the same figure read
5.576 mW at tt, 4.372 mW at ss_125 and 7.356 mW at ff_m40. The rise since
f4f7ef8 came with the divider cells' new paths in reset (bleeds on the latch
emitters, rppd on the reset cascodes and a 50 µA divider for the forcing
cascode bases in each cell, doc/notes/div-op-cascode-base.rst), which stay on
with the tails off. The split by block was not rerun at 9a457f1.

Cause
-----

The divider cells keep their resistor dividers and bias diodes on vcc when
their tail currents are off, which is 2.3 mW against none in the power budget.
The bias cell draws 0.3 mW more than before because of the always-on RF master
(doc/notes/bias-wake.rst). The proportional pump keeps 100 µA on vdd in standby.

Fix
---

Open. The divider's bias networks must be switched off with en_rf, or fed from
the RF group of the bias cell, which alone brings the total to about 1.5 mW.
The proportional pump's 100 µA in standby is for its own cell to remove. The
power bench, when built, must hold the figure at every corner.
