* ------------------------------------------------------------------------------
* cp_prop.spice    proportional charge pump, 1 mA current steering
* ------------------------------------------------------------------------------

.subckt cp_prop up upb dn dnb en ibias vp vdd vss

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* ibias enters above a 2 kohm resistor, so the port sits at Vgs + 200 mV and
* doubles as the NMOS cascode gate. The resistor drops set every source
* device's Vds near 200 mV.
xrn        ibias  vbn    vss  rppd w=1u l=7.5u         $ 2 kohm, 200 mV at 100 uA
xnr1       nr1    vbn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2     $ unit source
xnr2       vbn    ibias  nr1    vss  sg13_lv_nmos w=40u  l=0.5u ng=4
xnb1       nb1    vbn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2     $ 100 uA to the PMOS reference
xnb2       vbpc   ibias  nb1    vss  sg13_lv_nmos w=40u  l=0.5u ng=4
xrp        vbp    vbpc   vss  rppd w=1u l=7.5u         $ 2 kohm
xpr1       pr1    vbp    vdd    vdd  sg13_lv_pmos w=100u l=0.25u ng=10  $ unit source, PMOS is weak in this kit
xpr2       vbp    vbpc   pr1    vdd  sg13_lv_pmos w=100u l=0.3u ng=10

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenn       enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xenp       enb    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xgn1       vgn    en     vbn    vss  sg13_lv_nmos w=4u   l=0.13u
xgn2       vgn    enb    vbn    vdd  sg13_lv_pmos w=4u   l=0.13u
xgn3       vgn    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u
xgp1       vgp    en     vbp    vss  sg13_lv_nmos w=4u   l=0.13u
xgp2       vgp    enb    vbp    vdd  sg13_lv_pmos w=4u   l=0.13u
xgp3       vgp    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Output sources and steering
* ------------------------------------------------------------------------------
xp1        p1     vgp    vdd    vdd  sg13_lv_pmos w=100u l=0.25u ng=10 m=10  $ 1 mA
xp2        p2     vbpc   p1     vdd  sg13_lv_pmos w=100u l=0.3u ng=10 m=10
xpsw1      vp     upb    p2     vdd  sg13_lv_pmos w=100u l=0.13u ng=10
xpsw2      dump   up     p2     vdd  sg13_lv_pmos w=100u l=0.13u ng=10
xnsw1      vp     dn     n2     vss  sg13_lv_nmos w=40u  l=0.13u ng=4
xnsw2      dump   dnb    n2     vss  sg13_lv_nmos w=40u  l=0.13u ng=4
xn2        n2     ibias  n1     vss  sg13_lv_nmos w=40u  l=0.5u ng=4 m=10
xn1        n1     vgn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2 m=10  $ 1 mA

* ------------------------------------------------------------------------------
* Dump node
* ------------------------------------------------------------------------------
* A divider near mid-supply carries the up and down mismatch while both
* switches dump, and the capacitor holds the node through one-sided pulses.
xdu        vdd    dump   vss  rppd w=1u l=23u          $ 6 kohm
xdd        dump   vss    vss  rppd w=1u l=23u          $ 6 kohm
xcd        dump   vss    cap_cmim w=40u l=40u          $ 2.4 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwvp      vp     vss    cparasitic c=10f   $ wire to the filter
.ends cp_prop
