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
xarn1      ar     refn   ars1   vss  sg13_lv_nmos w=1.5u  l=0.13u
xarn2      ars1   ub     vss    vss  sg13_lv_nmos w=1.5u  l=0.13u
xarp1      ar     refn   vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xarp2      ar     ub     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xbrn1      br     ar     brs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xbrn2      brs1   cr     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xbrp1      br     ar     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbrp2      br     cr     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcrn1      cr     br     crs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xcrn2      crs1   rstd   vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xcrp1      cr     br     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcrp2      cr     rstd   vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xurn1      ub     ar     urs1   vss  sg13_lv_nmos w=6u    l=0.13u
xurn2      urs1   br     urs2   vss  sg13_lv_nmos w=6u    l=0.13u
xurn3      urs2   rstd   vss    vss  sg13_lv_nmos w=6u    l=0.13u
xurp1      ub     ar     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xurp2      ub     br     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xurp3      ub     rstd   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Feedback side
* ------------------------------------------------------------------------------
xafn1      af     fbn    afs1   vss  sg13_lv_nmos w=1.5u  l=0.13u
xafn2      afs1   db     vss    vss  sg13_lv_nmos w=1.5u  l=0.13u
xafp1      af     fbn    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xafp2      af     db     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xbfn1      bf     af     bfs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xbfn2      bfs1   cf     vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xbfp1      bf     af     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xbfp2      bf     cf     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcfn1      cf     bf     cfs1   vss  sg13_lv_nmos w=0.7u  l=0.13u
xcfn2      cfs1   rstd   vss    vss  sg13_lv_nmos w=0.7u  l=0.13u
xcfp1      cf     bf     vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xcfp2      cf     rstd   vdd    vdd  sg13_lv_pmos w=0.7u  l=0.13u
xufn1      db     af     ufs1   vss  sg13_lv_nmos w=6u    l=0.13u
xufn2      ufs1   bf     ufs2   vss  sg13_lv_nmos w=6u    l=0.13u
xufn3      ufs2   rstd   vss    vss  sg13_lv_nmos w=6u    l=0.13u
xufp1      db     af     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xufp2      db     bf     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
xufp3      db     rstd   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* rsta falls when all four latch nodes are high, and enb holds it low while
* en = 0, so up and dn stay off and no edge is pending when en rises. The two
* inverters after it keep the outputs whole: without them the output chains
* passed the pulse only in part. At lock ub and db are low for about 205 ps at
* tt, and the switches conduct for about 195 ps (280 ps at ss_125, 135 ps at
* ff_m40).
xenn       enb    en     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xenp       enb    en     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrstn1     rsta   ar     rsts1  vss  sg13_lv_nmos w=3u    l=0.13u
xrstn2     rsts1  af     rsts2  vss  sg13_lv_nmos w=3u    l=0.13u
xrstn3     rsts2  br     rsts3  vss  sg13_lv_nmos w=3u    l=0.13u
xrstn4     rsts3  bf     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xrstn5     rsta   af     rsts4  vss  sg13_lv_nmos w=3u    l=0.13u       $ mirrored stack, so neither side resets first
xrstn6     rsts4  ar     rsts5  vss  sg13_lv_nmos w=3u    l=0.13u
xrstn7     rsts5  bf     rsts6  vss  sg13_lv_nmos w=3u    l=0.13u
xrstn8     rsts6  br     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xrstne     rsta   enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xrstpe     rstp   enb    vdd    vdd  sg13_lv_pmos w=4u    l=0.13u
xrstp1     rsta   ar     rstp   vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp2     rsta   af     rstp   vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp3     rsta   br     rstp   vdd  sg13_lv_pmos w=1u    l=0.13u
xrstp4     rsta   bf     rstp   vdd  sg13_lv_pmos w=1u    l=0.13u
xrdl1n     rstb   rsta   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xrdl1p     rstb   rsta   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xrdl2n     rstd   rstb   vss    vss  sg13_lv_nmos w=2u    l=0.13u
xrdl2p     rstd   rstb   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* The two switches of a pump pair take equal final inverters, so within a pair
* the switching instants differ only by the arrival of their inputs (ua, uab
* and da, dab). Those come from one shared stage through an inverter and a
* pass gate of the same mean delay, and a weak cross-coupled pair pulls their
* crossings together. Both sides are alike and carry equal loads (84 um of
* gates each), so the up and dn on-times do not depend on the ratio of NMOS
* to PMOS strength.
xup1n      us     ub     vss    vss  sg13_lv_nmos w=6u    l=0.13u
xup1p      us     ub     vdd    vdd  sg13_lv_pmos w=12u   l=0.13u
xup2n      ua     us     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xup2p      ua     us     vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xuptn      uab    vdd    us     vss  sg13_lv_nmos w=2u    l=0.13u
xuptp      uab    vss    us     vdd  sg13_lv_pmos w=4u    l=0.13u
xupk1n     uab    ua     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xupk1p     uab    ua     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xupk2n     ua     uab    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xupk2p     ua     uab    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xup3n      up     ua     vss    vss  sg13_lv_nmos w=8u    l=0.13u
xup3p      up     ua     vdd    vdd  sg13_lv_pmos w=16u   l=0.13u
xub3n      upb    uab    vss    vss  sg13_lv_nmos w=8u    l=0.13u
xub3p      upb    uab    vdd    vdd  sg13_lv_pmos w=16u   l=0.13u

xdn1n      ds     db     vss    vss  sg13_lv_nmos w=6u    l=0.13u
xdn1p      ds     db     vdd    vdd  sg13_lv_pmos w=12u   l=0.13u
xdn2n      da     ds     vss    vss  sg13_lv_nmos w=3u    l=0.13u
xdn2p      da     ds     vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xdntn      dab    vdd    ds     vss  sg13_lv_nmos w=2u    l=0.13u
xdntp      dab    vss    ds     vdd  sg13_lv_pmos w=4u    l=0.13u
xdnk1n     dab    da     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xdnk1p     dab    da     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xdnk2n     da     dab    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xdnk2p     da     dab    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xdn3n      dn     da     vss    vss  sg13_lv_nmos w=8u    l=0.13u
xdn3p      dn     da     vdd    vdd  sg13_lv_pmos w=16u   l=0.13u
xdb3n      dnb    dab    vss    vss  sg13_lv_nmos w=8u    l=0.13u
xdb3p      dnb    dab    vdd    vdd  sg13_lv_pmos w=16u   l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwup      up     vss    cparasitic c=5f   $ wire to the pumps
xcwupb     upb    vss    cparasitic c=5f
xcwdn      dn     vss    cparasitic c=5f
xcwdnb     dnb    vss    cparasitic c=5f
.ends pfd
