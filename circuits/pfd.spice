* ------------------------------------------------------------------------------
* pfd.spice    NAND three-state phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd ref fb en up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* The NAND latches act on falling inputs, so ref and fb are inverted first and
* the detector compares rising edges.
xirefn     refn   ref    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xirefp     refn   ref    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xifbn      fbn    fb     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xifbp      fbn    fb     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Reference side
* ------------------------------------------------------------------------------
xarn1      ar     refn   ars1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xarn2      ars1   ub     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xarp1      ar     refn   vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xarp2      ar     ub     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbrn1      br     ar     brs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xbrn2      brs1   cr     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xbrp1      br     ar     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbrp2      br     cr     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcrn1      cr     br     crs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xcrn2      crs1   rstd   vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xcrp1      cr     br     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcrp2      cr     rstd   vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xurn1      ub     ar     urs1   vss  sg13_lv_nmos w=3u    l=0.13u
xurn2      urs1   br     urs2   vss  sg13_lv_nmos w=3u    l=0.13u
xurn3      urs2   rstd   vss    vss  sg13_lv_nmos w=3u    l=0.13u
xurp1      ub     ar     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
xurp2      ub     br     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
xurp3      ub     rstd   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u

* ------------------------------------------------------------------------------
* Feedback side
* ------------------------------------------------------------------------------
xafn1      af     fbn    afs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xafn2      afs1   db     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xafp1      af     fbn    vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xafp2      af     db     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbfn1      bf     af     bfs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xbfn2      bfs1   cf     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xbfp1      bf     af     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbfp2      bf     cf     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcfn1      cf     bf     cfs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xcfn2      cfs1   rstd   vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xcfp1      cf     bf     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcfp2      cf     rstd   vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xufn1      db     af     ufs1   vss  sg13_lv_nmos w=3u    l=0.13u
xufn2      ufs1   bf     ufs2   vss  sg13_lv_nmos w=3u    l=0.13u
xufn3      ufs2   rstd   vss    vss  sg13_lv_nmos w=3u    l=0.13u
xufp1      db     af     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
xufp2      db     bf     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
xufp3      db     rstd   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* en = 0 holds the reset asserted, so up and dn stay off and no edge is pending
* when en rises. At lock ub and db are low for 219 ps at tt (308 ps at ss_125,
* 154 ps at ff_m40).
xrstn1     rst    ar     rsts1  vss  sg13_lv_nmos w=2.4u  l=0.13u
xrstn2     rsts1  br     rsts2  vss  sg13_lv_nmos w=2.4u  l=0.13u
xrstn3     rsts2  af     rsts3  vss  sg13_lv_nmos w=2.4u  l=0.13u
xrstn4     rsts3  bf     vss    vss  sg13_lv_nmos w=2.4u  l=0.13u
xrstp1     rst    ar     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp2     rst    br     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp3     rst    af     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp4     rst    bf     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrenn1     rstn   rst    rens1  vss  sg13_lv_nmos w=1.4u  l=0.13u
xrenn2     rens1  en     vss    vss  sg13_lv_nmos w=1.4u  l=0.13u
xrenp1     rstn   rst    vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u
xrenp2     rstn   en     vdd    vdd  sg13_lv_pmos w=1.4u  l=0.13u
xd1n       rstd   rstn   vss    vss  sg13_lv_nmos w=2u    l=0.13u   $ the reset loop alone sets trst
xd1p       rstd   rstn   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Output drivers up
* ------------------------------------------------------------------------------
* Each output drives about 250 fF of steering-switch gates in both pumps. The
* last stages are skewed so the output switch closes before the dump switch
* opens and opens after it closes, and the pump cascode node never floats.
xup1n      up1    ub     vss    vss  sg13_lv_nmos w=1u    l=0.13u
xup1p      up1    ub     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xup2n      up2    up1    vss    vss  sg13_lv_nmos w=3u    l=0.13u
xup2p      up2    up1    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xup3n      up     up2    vss    vss  sg13_lv_nmos w=8u    l=0.13u   $ slow edge opens the dump path late
xup3p      up     up2    vdd    vdd  sg13_lv_pmos w=9u    l=0.13u
xup4n      up4    ub     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xup4p      up4    ub     vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xuptn      upt    vdd    up4    vss  sg13_lv_nmos w=6u    l=0.13u   $ pass gate stands in for the third inverter
xuptp      upt    vss    up4    vdd  sg13_lv_pmos w=12u   l=0.13u
xup5n      upb    upt    vss    vss  sg13_lv_nmos w=8u    l=0.13u
xup5p      upb    upt    vdd    vdd  sg13_lv_pmos w=9u    l=0.13u

* ------------------------------------------------------------------------------
* Output drivers dn
* ------------------------------------------------------------------------------
xdn1n      dn1    db     vss    vss  sg13_lv_nmos w=1u    l=0.13u
xdn1p      dn1    db     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xdn2n      dn2    dn1    vss    vss  sg13_lv_nmos w=3u    l=0.13u
xdn2p      dn2    dn1    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xdn3n      dn     dn2    vss    vss  sg13_lv_nmos w=5u    l=0.13u   $ slow edge closes the output late
xdn3p      dn     dn2    vdd    vdd  sg13_lv_pmos w=16u   l=0.13u
xdn4n      dn4    db     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xdn4p      dn4    db     vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xdntn      dnt    vdd    dn4    vss  sg13_lv_nmos w=6u    l=0.13u   $ pass gate stands in for the third inverter
xdntp      dnt    vss    dn4    vdd  sg13_lv_pmos w=12u   l=0.13u
xdn5n      dnb    dnt    vss    vss  sg13_lv_nmos w=5u    l=0.13u
xdn5p      dnb    dnt    vdd    vdd  sg13_lv_pmos w=16u   l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwup      up     vss    cparasitic c=5f   $ wire to the pumps
xcwupb     upb    vss    cparasitic c=5f
xcwdn      dn     vss    cparasitic c=5f
xcwdnb     dnb    vss    cparasitic c=5f
.ends pfd
