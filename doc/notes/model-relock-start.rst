Model: trim step and wake drift of the relock cases
===================================================

1 Seen
------

The model took a trim step of 4 ps at every corner, while the restart cell's
netlist gives about 5 ps a code at tt, and it left out the VCO drift after a
wake that the restart bench reads (wake_drift_ppm_per_ns = +8.25, +6.36 and
-10.94 at tt, ss_125 and ff_m40, signoff sim of bench restart at commit
1ef453c, schematic). The model bench printed the name of its slowest relock
case but not what made it slow.

2 Cause
-------

The latency deck ran at trim code 16 only, so no step was measured, and the
model had no term for a frequency that moves after the release.

3 Fix
-----

The model bench now runs the latency deck at codes 16 and 0 at the corner's
temperature and takes the step from the two first errors. This measures the
weight of the most significant trim bit, which carries 16 of the 31 units.
The model's VCO drift after a release is a ramp at wake_drift ppm/ns that
passes through the held frequency 4.7 ns after the releasing edge (the centre
of the restart bench's window) and holds the offset it reaches at 6.7 ns, the
end of that window. How long the drift lasts beyond the window is not
measured. The model bench takes the rate from the restart bench's figure at
its corner, and the agreement run of the loop bench leaves it out, because
the loop deck starts with every block on. The slowest relock case is printed
with what in its start lies beyond the restart budgets of 8 ps and 10 ppm.

4 Results
---------

The table below gives the model bench at tt (signoff sim of bench model at
commit b9061ce, model on schematic blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trim_step_ps
     - 6.33
   * - restart_latency_ps (trim 0, 27 C)
     - -1271.9
   * - cold_lock_us
     - 39.97, cal_fail set on both channels
   * - relock_ns
     - 793.75

The bench names the slowest case as follows.

  slowest relock case: relock_0_vi_high_dn3, 793.7 ns: its first phase error
  of -1130.0 ps is beyond the 8 ps restart budget, with vi 0.6560 V and the
  trim at code 31 (an end of its range). The 8 cases wake -1135.6 to -1118.1
  ps and +109.8 to +195.1 ppm from lock and relock in 740.6 to 793.7 ns

Every case wakes about 1.1 ns early because the first fb edge after a restart
lies beyond the reach of the offset and the delay (restart_latency_range), so
the trim ends at code 31 and relock is set by that first error. The cases
with the up current 3 % low (dn3) relock 31 to 34 ns later than those with it
3 % high (up3). The measured step widens the delay's reach from 124 to 196 ps, which
is still far short of the 1.1 ns. The held frequency error of 110 to 195 ppm
(vi over standby through Kvi, with the drift's held offset of +16.5 ppm) is
also beyond its 10 ppm budget.
