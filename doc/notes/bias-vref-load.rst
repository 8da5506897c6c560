Bias: vref moved under a one-sided pump load
============================================

Seen
----

A train of 1 mA, 150 ps pulses every 3.125 ns into the vp node (0.9 pF, and
3.9 kΩ to vref) moved vref by 18.6 mV within 0.6 µs, with 2.6 mV of ripple
(scratch deck ``bias_pulse_tt.sp``, tt, schematic). The output impedance of
vref was 590 Ω at 1 MHz and peaked at 675 Ω, against 27 Ω at DC.

Cause
-----

The loop crossed over near 1 MHz. The sink device (14/4 µm) put a pole at the
first-stage output, so the lead resistor there had to stay at 30 kΩ, and the
loop gain above the lead zero was low. Between the zero and the crossover the
output impedance is about 1/(gm1 Rz gm2), which the 200 pF cap only takes
over above a few MHz.

Fix
---

The sink is now 3.5/1 µm, so its gate pole sits well above a 4 MHz crossover,
the lead resistor is 120 kΩ with 1.35 pF, and the input pair runs at 60 µA a
side. The output impedance is 30 Ω at 100 kHz, 120 Ω at 1 MHz and 157 Ω at
most, and the same pulse train moves vref by 2.6 mV in 0.6 µs, with 0.24 mV
of ripple.
