* ------------------------------------------------------------------------------
* cp_prop.spice    proportional charge pump, 1 mA current steering
* ------------------------------------------------------------------------------

.subckt cp_prop up upb dn dnb en ibias vp vdd vss params: up_scale=1

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* ibias enters above a 2 kohm resistor, so the port sits at Vgs + 200 mV and
* doubles as the NMOS cascode gate. The resistor drops set every source
* device's Vds near 200 mV. The cascodes are short and run at the reference
* current density, so their drains add little to vp.
xrn        ibias  vbn    vss  rppd w=1u l=7.5u         $ 2 kohm, 200 mV at 100 uA
xnr1       nr1    vbn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2     $ unit source
xnr2       vbn    ibias  nr1    vss  sg13_lv_nmos w=10u  l=0.13u         $ unit cascode
xnb1       nb1    vbn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2     $ 100 uA to the PMOS reference
xnb2       vbpc   ibias  nb1    vss  sg13_lv_nmos w=10u  l=0.13u
xrp        vgp    vbpc   vss  rppd w=1u l=7.5u         $ 2 kohm
xpr1       pr1    vgp    vdd    vdd  sg13_lv_pmos w=100u l=0.25u ng=10  $ unit source, PMOS is weak in this kit
xpr2       prd    vbpc   pr1    vdd  sg13_lv_pmos w=30u  l=0.13u ng=3   $ unit cascode, wide enough to leave the source saturated
xprs       prd    enb    vgp    vdd  sg13_lv_pmos w=40u  l=0.13u ng=4   $ opens in standby, 8 um raised the up current by 0.6 %

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenn       enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u
xenp       enb    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u
xgn1       vgn    en     vbn    vss  sg13_lv_nmos w=4u   l=0.13u
xgn2       vgn    enb    vbn    vdd  sg13_lv_pmos w=4u   l=0.13u
xgn3       vgn    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u

* The PMOS gate line is parked near its run voltage in standby instead of at
* vdd. The 100 uA of the reference alone took about 15 ns to pull the output
* gates down after icp_p returned, while the NMOS side was on in 6 ns and
* pulled dump to ground. A replica at the reference's current density sets
* the level, and xprs opens the reference so that it adds no current.
xpk        pk     pk     vdd    vdd  sg13_lv_pmos w=10u  l=0.25u         $ one tenth of xpr1 at 10 uA
xrk        pk     pkr    vss  rhigh w=1u l=55u         $ about 75 kohm
xrks       pkr    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u
xgp3       vgp    en     pk     vdd  sg13_lv_pmos w=2u   l=0.13u
xgp4       vgp    enb    pk     vss  sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Local inverters drive this pump's switches, so the PFD outputs see equal
* small loads and only the integral pump's switches. The prop pulses come one
* stage later, which the loop does not notice.
xdpon      pon    up     vss    vss  sg13_lv_nmos w=8u   l=0.13u
xdpop      pon    up     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u
xdpdn      pdm    upb    vss    vss  sg13_lv_nmos w=8u   l=0.13u
xdpdp      pdm    upb    vdd    vdd  sg13_lv_pmos w=16u  l=0.13u
xdnon      non    dnb    vss    vss  sg13_lv_nmos w=8u   l=0.13u
xdnop      non    dnb    vdd    vdd  sg13_lv_pmos w=16u  l=0.13u
xdndn      ndm    dn     vss    vss  sg13_lv_nmos w=8u   l=0.13u
xdndp      ndm    dn     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u

* ------------------------------------------------------------------------------
* Output sources and steering
* ------------------------------------------------------------------------------
xp1        p1     vgp    vdd    vdd  sg13_lv_pmos w={100u*up_scale} l=0.25u ng=10 m=10  $ 1 mA
xp2        p2     vbpc   p1     vdd  sg13_lv_pmos w=300u l=0.13u ng=30  $ 10 unit cascodes
xpsw1      vp     pon    p2     vdd  sg13_lv_pmos w=80u  l=0.13u ng=8   $ about 150 mV on at 1 mA
xpsw2      dump   pdm    p2     vdd  sg13_lv_pmos w=80u  l=0.13u ng=8
xnsw1      vp     non    n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6
xnsw2      dump   ndm    n2     vss  sg13_lv_nmos w=60u  l=0.13u ng=6
xn2        n2     ibias  n1     vss  sg13_lv_nmos w=100u l=0.13u ng=10  $ 10 unit cascodes
xn1        n1     vgn    vss    vss  sg13_lv_nmos w=20u  l=0.5u ng=2 m=10  $ 1 mA

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------
* Two stages keep the dump node within a millivolt of vp while it absorbs the
* idle difference of the up and down currents (30 uA at 3 %), so the switched
* nodes exchange no charge with vp. Feedback enters on the diode side.
xbt        bts    vbn    vss    vss  sg13_lv_nmos w=4u   l=0.5u          $ 20 uA tail
xba1       bda    dump   bts    vss  sg13_lv_nmos w=20u  l=1u ng=2       $ NMOS pair covers vp down to 0.4 V
xba2       bo1    vp     bts    vss  sg13_lv_nmos w=20u  l=1u ng=2
xbl1       bda    bda    vdd    vdd  sg13_lv_pmos w=10u  l=1u
xbl2       bo1    bda    vdd    vdd  sg13_lv_pmos w=10u  l=1u
xbo        dump   bo1    vdd    vdd  sg13_lv_pmos w=80u  l=1u ng=8       $ 8 x load density, 80 uA
xbs        dump   vbn    vss    vss  sg13_lv_nmos w=16u  l=0.5u ng=2     $ 80 uA sink
xbr        bo1    bz     vss  rppd w=1u l=15u          $ 4 kohm damps the recovery from vdd at wake
xbc        bz     dump   cap_cmim w=26u l=26u          $ 1 pF Miller
xcd        dump   vss    cap_cmim w=30u l=30u          $ 1.4 pF holds dump through switching

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwvp      vp     vss    cparasitic c=10f   $ wire to the filter
.ends cp_prop
