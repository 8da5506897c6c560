* ------------------------------------------------------------------------------
* cp_int.spice    integral charge pump, 300 uA, dump buffer and hold
* ------------------------------------------------------------------------------

.subckt cp_int up upb dn dnb en hold precharge vref ibias ihold vi vdd vss params: up_scale=1

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* ibias enters above a 2 kohm resistor, so the port sits at Vgs + 200 mV (0.57 V
* at tt with an ideal 100 uA) and doubles as the NMOS cascode gate. The resistor
* drops set every source device's Vds near 200 mV.
xrn        ibias  vbn    vss  rppd w=1u l=7.5u         $ 2 kohm, 200 mV at 100 uA
xnr1       nr1    vbn    vss    vss  sg13_lv_nmos w=40u l=2u ng=4       $ unit source, long for matching
xnr2       vbn    ibias  nr1    vss  sg13_lv_nmos w=40u l=0.5u ng=4
xnb1       nb1    vbn    vss    vss  sg13_lv_nmos w=40u l=2u ng=4       $ 100 uA to the PMOS reference
xnb2       vbpc   ibias  nb1    vss  sg13_lv_nmos w=40u l=0.5u ng=4
xrp        vbp    vbpc   vss  rppd w=1u l=7.5u         $ 2 kohm
xpr1       pr1    vbp    vdd    vdd  sg13_lv_pmos w=200u l=1u ng=20     $ unit source, PMOS is weak in this kit
xpr2       vbp    vbpc   pr1    vdd  sg13_lv_pmos w=100u l=0.3u ng=10

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenn       enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xenp       enb    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xgn1       vgn    en     vbn    vss  sg13_lv_nmos w=2u   l=0.13u
xgn2       vgn    enb    vbn    vdd  sg13_lv_pmos w=2u   l=0.13u
xgn3       vgn    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u
xgp1       vgp    en     vbp    vss  sg13_lv_nmos w=2u   l=0.13u
xgp2       vgp    enb    vbp    vdd  sg13_lv_pmos w=2u   l=0.13u
xgp3       vgp    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Output sources and steering
* ------------------------------------------------------------------------------
xp1        p1     vgp    vdd    vdd  sg13_lv_pmos w={200u*up_scale} l=1u ng=20 m=3     $ 300 uA
xp2        p2     vbpc   p1     vdd  sg13_lv_pmos w=100u l=0.3u ng=10 m=3
* At tt and vi = 0.6 V the up side sits at p1 = 1.02 V and p2 = 0.69 V, and
* the down side at n1 = 0.22 V and n2 = 0.52 V.
xpsw1      po     upb    p2     vdd  sg13_lv_pmos w=60u  l=0.13u ng=6   $ about 60 mV on at 300 uA
xpsw2      dump   up     p2     vdd  sg13_lv_pmos w=60u  l=0.13u ng=6
xnsw1      po     dn     n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6   $ as wide as the PMOS, so both PFD sides see equal loads
xnsw2      dump   dnb    n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6
xn2        n2     ibias  n1     vss  sg13_lv_nmos w=40u  l=0.5u ng=4 m=3
xn1        n1     vgn    vss    vss  sg13_lv_nmos w=40u  l=2u ng=4 m=3     $ 300 uA

* ------------------------------------------------------------------------------
* Hold switch and bootstrap
* ------------------------------------------------------------------------------
xholdbn    holdb  hold   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xholdbp    holdb  hold   vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xprebn     preb   precharge vss vss  sg13_lv_nmos w=0.5u l=0.13u
xprebp     preb   precharge vdd vdd  sg13_lv_pmos w=1u   l=0.13u
xbootn1    bootb  hold   vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xbootn2    bootb  precharge vss vss  sg13_lv_nmos w=0.5u l=0.13u
xbootp1    bs     hold   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xbootp2    bootb  precharge bs  vdd  sg13_lv_pmos w=2u   l=0.13u
xbootn     boot   bootb  vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xbootp     boot   bootb  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
* The hold PMOS has its own n-well on po, so in hold both of its junctions see
* only the dump buffer offset instead of vdd.
xhn        vi     holdb  po     vss  sg13_lv_nmos w=40u  l=0.13u ng=4   $ about 100 ohm with xhp at mid-range
xhp        vi     hold   po     po   sg13_lv_pmos w=45u  l=0.13u ng=5   $ its channel and overlap charge cancel those of xhn at mid-range
xbn        dump   boot   po     vss  sg13_lv_nmos w=2u   l=0.13u
xbp        dump   bootb  po     vdd  sg13_lv_pmos w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------
* ihold comes from the bias core, which stays on in standby, so the buffer keeps
* tracking vi and bootstrapping the hold switch while the pump is off. Two
* stages keep dump within a millivolt of vi while it absorbs the idle
* difference of the up and down currents, so the switched nodes exchange no
* charge with vi. Feedback enters on the diode side.
xmn        bin    preb   vi     vss  sg13_lv_nmos w=1u   l=0.13u
xmrn       bin    precharge vref vss sg13_lv_nmos w=1u   l=0.13u
xhd        ihold  ihold  vss    vss  sg13_lv_nmos w=20u  l=2u ng=2       $ 40 uA reference from the bias core
xt1        ts     ihold  vss    vss  sg13_lv_nmos w=10u  l=2u            $ 20 uA tail
xa1        da     dump   ts     vss  sg13_lv_nmos w=20u  l=1u ng=2       $ NMOS pair, Vgs near 0.25 V covers 0.4 V
xa2        o1     bin    ts     vss  sg13_lv_nmos w=20u  l=1u ng=2
xl1        da     da     vdd    vdd  sg13_lv_pmos w=10u  l=1u
xl2        o1     da     vdd    vdd  sg13_lv_pmos w=10u  l=1u
xo         dump   o1     vdd    vdd  sg13_lv_pmos w=40u  l=1u ng=4       $ 4 x load density, 40 uA
xt2        dump   ihold  vss    vss  sg13_lv_nmos w=20u  l=2u ng=2       $ 40 uA sink
xrz        o1     oz     vss  rppd w=1u l=3.75u        $ 1 kohm nulls the right-half-plane zero
xcc        oz     dump   cap_cmim w=26u l=26u          $ 1 pF Miller
xcd        dump   vss    cap_cmim w=30u l=30u          $ 1.4 pF holds dump through switching

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwvi      vi     vss    cparasitic c=10f   $ wire to the filter
.ends cp_int
