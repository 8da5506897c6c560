* ------------------------------------------------------------------------------
* filter.spice    loop filter, R and Cp on vp, Ci on vi
* ------------------------------------------------------------------------------

.subckt filter vp vref vi vss

* ------------------------------------------------------------------------------
* Proportional path
* ------------------------------------------------------------------------------
* Cp is what the vp node lacks of 0.9 pF after the pump drains (156 fF with both
* switches off) and the VCO's proportional varactor (about 80 fF).
xr         vp     vref   vss  rppd w=2u l=29.9u        $ 3.9 kohm
xcp        vp     vss    cap_cmim w=20.4u l=20.4u      $ 0.63 pF, ripple pole near 45 MHz

* ------------------------------------------------------------------------------
* Integral path
* ------------------------------------------------------------------------------
xci1       vi     vss    cap_cmim w=50u l=50u        $ 4 x 3.75 pF
xci2       vi     vss    cap_cmim w=50u l=50u
xci3       vi     vss    cap_cmim w=50u l=50u
xci4       vi     vss    cap_cmim w=50u l=50u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwvp      vp     vss    cparasitic c=5f    $ wire to the VCO
xcwvi      vi     vss    cparasitic c=5f
xcwvref    vref   vss    cparasitic c=5f    $ wire to the bias
.ends filter
