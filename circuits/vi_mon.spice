* ------------------------------------------------------------------------------
* vi_mon.spice    window comparator on vi, 0.44 and 0.76 V
* ------------------------------------------------------------------------------

.subckt vi_mon vi vref en low high ibias vdd vss

* ------------------------------------------------------------------------------
* Bias and threshold ladder
* ------------------------------------------------------------------------------
* The resistor lifts the port to Vgs + 200 mV. The ladder currents are copies of
* ictl, so each threshold offset I R is a ratio of rppd values.
xrb        ibias  vbn    vss  rppd w=1u l=38.7u       $ 10 kohm
xnd        vbn    vbn    vss    vss  sg13_lv_nmos w=4u  l=2u    $ 20 uA diode
xnp        vbp    vbn    vss    vss  sg13_lv_nmos w=4u  l=2u
xpd        vbp    vbp    vdd    vdd  sg13_lv_pmos w=8u  l=2u
xps        thhi   vbp    vdd    vdd  sg13_lv_pmos w=8u  l=2u    $ 20 uA into the ladder
xrhi       thhi   vref   vss  rppd w=1u l=30.9u        $ 8 kohm, +160 mV
xrlo       vref   thlo   vss  rppd w=1u l=30.9u        $ 8 kohm, -160 mV
xns        thlo   vbn    vss    vss  sg13_lv_nmos w=4u  l=2u    $ 20 uA out of the ladder
xenn       enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xenp       enb    en     vdd    vdd  sg13_lv_pmos w=1u  l=0.13u

* ------------------------------------------------------------------------------
* Comparator low
* ------------------------------------------------------------------------------
* NMOS pairs, whose Vgs of about 0.25 V leaves the tail in saturation at 0.44 V.
* The inputs on vi are 0.5 um long, half the gate area of the first cut,
* because their thin oxide leaks into the held vi. A thick-oxide pair needs
* 0.65 to 0.71 V of Vgs at 5 uA and leaves the low comparator's tail no headroom.
* The cross pair, slightly wider than the diode loads, gives 2 to 4 mV of
* hysteresis. Thresholds at tt are 0.441 and 0.759 V.
xclt       cls    vbn    vss    vss  sg13_lv_nmos w=2u    l=2u   $ 10 uA tail
xcla       clxn   thlo   cls    vss  sg13_lv_nmos w=4u    l=0.5u
xclb       clxp   vi     cls    vss  sg13_lv_nmos w=4u    l=0.5u
xclla      clxn   clxn   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xcllb      clxp   clxp   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xclka      clxn   clxp   vdd    vdd  sg13_lv_pmos w=2.1u l=0.5u   $ cross pair sets the hysteresis
xclkb      clxp   clxn   vdd    vdd  sg13_lv_pmos w=2.1u l=0.5u
xcloa      clo1   clxn   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xclob      clo2   clxp   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xclma      clo1   clo1   vss    vss  sg13_lv_nmos w=1u    l=0.5u
xclmb      clo2   clo1   vss    vss  sg13_lv_nmos w=1u    l=0.5u
xclnp1     clnr   clo2   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xclnp2     low    enb    clnr   vdd  sg13_lv_pmos w=1u    l=0.13u
xclnn1     low    clo2   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xclnn2     low    enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Comparator high
* ------------------------------------------------------------------------------
xcht       chs    vbn    vss    vss  sg13_lv_nmos w=2u    l=2u
xcha       chxn   vi     chs    vss  sg13_lv_nmos w=4u    l=0.5u
xchb       chxp   thhi   chs    vss  sg13_lv_nmos w=4u    l=0.5u
xchla      chxn   chxn   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xchlb      chxp   chxp   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xchka      chxn   chxp   vdd    vdd  sg13_lv_pmos w=2.1u l=0.5u
xchkb      chxp   chxn   vdd    vdd  sg13_lv_pmos w=2.1u l=0.5u
xchoa      cho1   chxn   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xchob      cho2   chxp   vdd    vdd  sg13_lv_pmos w=2u    l=0.5u
xchma      cho1   cho1   vss    vss  sg13_lv_nmos w=1u    l=0.5u
xchmb      cho2   cho1   vss    vss  sg13_lv_nmos w=1u    l=0.5u
xchnp1     chnr   cho2   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xchnp2     high   enb    chnr   vdd  sg13_lv_pmos w=1u    l=0.13u
xchnn1     high   cho2   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xchnn2     high   enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwlow     low    vss    cparasitic c=5f    $ wire to the logic
xcwhigh    high   vss    cparasitic c=5f
.ends vi_mon
