* ------------------------------------------------------------------------------
* cp_int.spice    integral charge pump, 300 uA, dump buffer and hold
* ------------------------------------------------------------------------------

.subckt cp_int up upb dn dnb en hold precharge vref ibias ihold vi vdd vss params: up_scale=1

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* Both references run from ihold, which the bias core keeps on in standby, so
* the source gates vbn and vbp stay at their operating point and the pump wakes
* without moving them. ihold enters above a 5 kohm resistor, so the port sits at
* Vgs + 200 mV and doubles as the NMOS cascode gate. The PMOS reference keeps
* the 100 uA of the first cut, because its copy sets the up/down matching.
xrn        ihold  vbn    vss  rppd w=1u l=18.9u        $ 5 kohm, 200 mV at 40 uA
xnr1       nr1    vbn    vss    vss  sg13_lv_nmos w=16.8u l=2u ng=2     $ 40 uA, trimmed for 305 uA out
xnr2       vbn    ihold  nr1    vss  sg13_lv_nmos w=16u  l=0.5u ng=2
xnb1       nb1    vbn    vss    vss  sg13_lv_nmos w=40u  l=2u ng=4       $ 100 uA to the PMOS reference
xnb2       vbpc   ihold  nb1    vss  sg13_lv_nmos w=40u  l=0.5u ng=4
xrp        vbp    vbpc   vss  rppd w=1u l=7.5u         $ 2 kohm
xpr1       pr1    vbp    vdd    vdd  sg13_lv_pmos w=200u l=1u ng=20     $ unit source, PMOS is weak in this kit
xpr2       vbp    vbpc   pr1    vdd  sg13_lv_pmos w=100u l=0.3u ng=10

* Waking takes the source devices from triode into saturation, which pulls vbp
* down and vbn up. Extra reference width joins in standby only and parks both
* gates that far the other way, so the wake lands them near their run values.
xprx       prx    vbp    vdd    vdd  sg13_lv_pmos w=80u  l=1u            $ parks vbp 37 mV high at tt
xprs       prx    en2    pr1    vdd  sg13_lv_pmos w=8u   l=0.13u
xnrx       nrx    vbn    vss    vss  sg13_lv_nmos w=14u  l=2u            $ parks vbn 55 mV low at tt
xnrs       nrx    en1    nr1    vss  sg13_lv_nmos w=8u   l=0.13u

* icp_i is not needed, so it returns through a diode near its old port voltage.
xid        ibias  ibias  vss    vss  sg13_lv_nmos w=10u  l=1u

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xe1n       en1    en     vss    vss  sg13_lv_nmos w=8u   l=0.13u        $ each drives 1.6 pF of pass gates
xe1p       en1    en     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u
xe2n       en2    en1    vss    vss  sg13_lv_nmos w=8u   l=0.13u
xe2p       en2    en1    vdd    vdd  sg13_lv_pmos w=16u  l=0.13u

* ------------------------------------------------------------------------------
* Output sources and steering
* ------------------------------------------------------------------------------
* The PFD holds both sides on the dump node in standby, so the pump is switched
* off by pass gates between the dump-side switches and dump. The output side
* and its headroom are untouched, and the cascode gates never move.
xp1        p1     vbp    vdd    vdd  sg13_lv_pmos w={200u*up_scale} l=1u ng=20 m=3     $ 300 uA
xp2        p2     vbpc   p1     vdd  sg13_lv_pmos w=100u l=0.3u ng=10 m=3
* At tt and vi = 0.6 V the up side sits at p1 = 1.02 V and p2 = 0.67 V, and
* the down side at n1 = 0.22 V and n2 = 0.57 V.
xpsw1      po     upb    p2     vdd  sg13_lv_pmos w=60u  l=0.13u ng=6   $ about 60 mV on at 300 uA
xpsw2      dp     up     p2     vdd  sg13_lv_pmos w=60u  l=0.13u ng=6
xnsw1      po     dn     n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6   $ as wide as the PMOS, so both PFD sides see equal loads
xnsw2      dnd    dnb    n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6
xn2        n2     ihold  n1     vss  sg13_lv_nmos w=40u  l=0.5u ng=4 m=3
xn1        n1     vbn    vss    vss  sg13_lv_nmos w=40u  l=2u ng=4 m=3     $ 300 uA
xgpn       dp     en2    dump   vss  sg13_lv_nmos w=300u l=0.13u ng=30  $ wide, the 60 um pair moved the ss_125 lock point by -6.5 ps
xgpp       dp     en1    dump   vdd  sg13_lv_pmos w=300u l=0.13u ng=30
xgnn       dnd    en2    dump   vss  sg13_lv_nmos w=300u l=0.13u ng=30
xgnp       dnd    en1    dump   vdd  sg13_lv_pmos w=300u l=0.13u ng=30
* p2 and p1 discharge into dump at wake while n2 and n1 charge from it; the
* capacitor on dnd evens out the two charges.
xcb        dnd    vss    cap_cmim w=10u l=10u          $ 150 fF

* ------------------------------------------------------------------------------
* Hold switch and bootstrap
* ------------------------------------------------------------------------------
* Both hold switch gates come from one stage, through an inverter and a pass
* gate of equal delay, so the two halves open together and their charges
* cancel on vi. Driven apart by one gate delay they stepped vi by 1.5 mV.
xhs1n      hs     hold   vss    vss  sg13_lv_nmos w=1u   l=0.13u
xhs1p      hs     hold   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u
xha1n      ha     hs     vss    vss  sg13_lv_nmos w=2u   l=0.13u
xha1p      ha     hs     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u
xhb1n      hs     vdd    hb     vss  sg13_lv_nmos w=2u   l=0.13u       $ pass gate, the delay of xha1
xhb1p      hs     vss    hb     vdd  sg13_lv_pmos w=4u   l=0.13u
xhk1n      ha     hb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u       $ weak pair aligns ha and hb
xhk1p      ha     hb     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xhk2n      hb     ha     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xhk2p      hb     ha     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xhgn       holdb  ha     vss    vss  sg13_lv_nmos w=4u   l=0.13u       $ fast edge on xhn
xhgp       holdb  ha     vdd    vdd  sg13_lv_pmos w=8u   l=0.13u
xhpn       holdp  hb     vss    vss  sg13_lv_nmos w=4u   l=0.13u       $ equal to xhgn, so both gates switch alike
xhpp       holdp  hb     vdd    vdd  sg13_lv_pmos w=8u   l=0.13u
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
* The switch is kept narrow because its gate overlap on vi tunnels through
* standby, about 2 pA a micrometre at 125 C on the ff process. At 10 and 7 um
* the up current still moves by less than 6 % over the integral range at
* ss_125, where 6 and 3.5 um let it fall by 19 %. A thick-oxide switch of 80 um
* was 2 to 4.5 kohm at mid-range, and its well loaded po enough to step vi by
* 1 mV at release.
xhn        vi     holdb  po     vss  sg13_lv_nmos w=10u  l=0.13u       $ between hold leakage and pump range
xhp        vi     holdp  po     po   sg13_lv_pmos w=7u   l=0.13u       $ trades the set step against the release step
xbn        dump   boot   po     vss  sg13_lv_nmos w=2u   l=0.13u
xbp        dump   bootb  po     vdd  sg13_lv_pmos w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------
* The tail and sink mirror the pump's own NMOS reference, which stays on in
* standby, so the buffer keeps tracking vi and bootstrapping the hold switch
* while the pump is off. Two stages keep dump within a millivolt of vi while it
* absorbs the idle difference of the up and down currents, so the switched
* nodes exchange no charge with vi. Feedback enters on the diode side.
* The input selector is a pass gate. An NMOS alone is in weak inversion near
* vi = 0.8 V, where a kick on bin took microseconds to decay. The PMOS n-well is
* on bin, so its junctions see no voltage. The selector is thick oxide, because
* its thin gates on vi tunnelled 20 to 50 pA at 125 C.
xmn        bin    preb   vi     vss  sg13_hv_nmos w=4u   l=0.45u         $ tens of kohm at mid-range, enough for a gate
xmp        bin    precharge vi  bin  sg13_hv_pmos w=8u   l=0.45u
xmrn       bin    precharge vref vss sg13_hv_nmos w=4u   l=0.45u
xt1        ts     vbn    vss    vss  sg13_lv_nmos w=8u   l=2u            $ 20 uA tail
xa1        da     dump   ts     vss  sg13_lv_nmos w=20u  l=1u ng=2       $ NMOS pair, Vgs near 0.25 V covers 0.4 V
xa2        o1     bin    ts     vss  sg13_lv_nmos w=20u  l=1u ng=2
xl1        da     da     vdd    vdd  sg13_lv_pmos w=10u  l=1u
xl2        o1     da     vdd    vdd  sg13_lv_pmos w=10u  l=1u
xo         dump   o1     vdd    vdd  sg13_lv_pmos w=40u  l=1u ng=4       $ 4 x load density, 40 uA
xt2        dump   vbn    vss    vss  sg13_lv_nmos w=16u  l=2u ng=2       $ 40 uA sink
xrz        o1     oz     vss  rppd w=1u l=26u         $ 7 kohm puts the zero on the output pole
xcc        oz     dump   cap_cmim w=26u l=26u          $ 1 pF Miller
xcd        dump   vss    cap_cmim w=30u l=30u          $ 1.4 pF holds dump through switching

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwvi      vi     vss    cparasitic c=10f   $ wire to the filter
.ends cp_int
