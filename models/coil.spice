* ------------------------------------------------------------------------------
* coil.spice    centre-tapped VCO coil, pi model
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Coil
* ------------------------------------------------------------------------------
* Series loss is set so that the differential Q equals coil_q at 9.76 GHz. The
* substrate capacitance is taken as lossless, so coil_q is the whole coil Q.

.subckt coil p n ct vss
.param ldiff  = 0.40n                              $ differential inductance
.param kcoup  = 0.50                               $ coupling of the two halves
.param lhalf  = {ldiff / (2 * (1 + kcoup))}
.param rhalf  = {3.14159265 * 9.76g * ldiff / coil_q}
.param csub   = 20f                                $ per outer terminal
.param csubct = 10f

l1 p  p1  {lhalf}
r1 p1 ct  {rhalf}
l2 ct n1  {lhalf}
r2 n1 n   {rhalf}
k12 l1 l2 {kcoup}

csp  p  vss {csub}
csn  n  vss {csub}
csct ct vss {csubct}
.ends coil
