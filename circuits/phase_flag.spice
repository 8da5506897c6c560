* ------------------------------------------------------------------------------
* phase_flag.spice    wide-pulse flag on the PFD outputs
* ------------------------------------------------------------------------------

.subckt phase_flag up dn clk80 flag_test wide vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* up and dn each drive the same two small inverters, so the matched PFD sides
* stay equal. upn and dnn fall late on their weak NMOS, which sets the threshold.
xian       upa    up     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u       $ smallest inverter, light load on up
xiap       upa    up     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xibn       upn    up     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u       $ sets the threshold, 30 ps at tt
xibp       upn    up     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xidan      dna    dn     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u       $ as on up
xidap      dna    dn     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xidbn      dnn    dn     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u
xidbp      dnn    dn     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Threshold delay
* ------------------------------------------------------------------------------
xudn       upd    upa    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u       $ one stage more than upn
xudp       upd    upa    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xddn       dnd    dna    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xddp       dnd    dna    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Set stacks
* ------------------------------------------------------------------------------
* Both pulses end on the one PFD reset, so a pulse outlasts trst by the time it
* is high alone, and no replica of the reset path is needed. A stack conducts
* while one pulse, two stages late, overlaps the other's absence, one stage
* late, and a flag needs about 30 ps of lone pulse at tt.
xsun1      setn   upd    sus    vss  sg13_lv_nmos w=2u    l=0.13u       $ pulls setn through the keeper in a few ps
xsun2      sus    dnn    vss    vss  sg13_lv_nmos w=2u    l=0.13u
xsdn1      setn   dnd    sds    vss  sg13_lv_nmos w=2u    l=0.13u
xsdn2      sds    upn    vss    vss  sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Test stack
* ------------------------------------------------------------------------------
* flag_test sets the latch only while clk80 is low, so a test held for one clk80
* cycle from the logic never overlaps the clear and gives exactly one cycle of wide.
xtsn1      setn   flag_test tst  vss  sg13_lv_nmos w=0.5u  l=0.13u       $ half a cycle to set, so small
xtsn2      tst    ckb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u       $ light load on ckb

* ------------------------------------------------------------------------------
* Flag latch
* ------------------------------------------------------------------------------
xfln       flag   setn   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u       $ small, so setn carries little load
xflp       flag   setn   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xkpn       setn   flag   vss    vss  sg13_lv_nmos w=0.3u  l=0.5u        $ weak, so the clear wins
xkpp       setn   flag   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.5u        $ weak, so a short set wins
xclp       setn   clrn   vdd    vdd  sg13_lv_pmos w=1u    l=0.13u       $ overrides the keeper NMOS at once

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
xckn1      ckb    clk80  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u       $ light load on clk80
xckp1      ckb    clk80  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xckn2      ck     ckb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xckp2      ck     ckb    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Output flip-flop
* ------------------------------------------------------------------------------
xmtn       m1     ckb    flag   vss  sg13_lv_nmos w=0.5u  l=0.13u       $ light load on flag
xmtp       m1     ck     flag   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmin       m2     m1     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmip       m2     m1     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xmfn       mf     m2     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u       $ weak feedback, so the input pass gate overrides it
xmfp       mf     m2     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmkn       m1     ck     mf     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmkp       m1     ckb    mf     vdd  sg13_lv_pmos w=0.3u  l=0.13u
xstn       s1     ck     m2     vss  sg13_lv_nmos w=0.5u  l=0.13u
xstp       s1     ckb    m2     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xsin       s2     s1     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
xsip       s2     s1     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xsfn       sf     s2     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u       $ weak feedback
xsfp       sf     s2     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xskn       s1     ckb    sf     vss  sg13_lv_nmos w=0.3u  l=0.13u
xskp       s1     ck     sf     vdd  sg13_lv_pmos w=0.3u  l=0.13u
xon        wide   s1     vss    vss  sg13_lv_nmos w=1u    l=0.13u       $ wire and the logic's synchroniser
xop        wide   s1     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Clear pulse
* ------------------------------------------------------------------------------
* clrn is low from three to six gate delays after clk80 rises: after the master
* latch has closed on flag, and well before the PFD pulses of the same reference
* edge, which reach the stacks 0.3 ns after clk80 at ff_m40 and later elsewhere.
* A lone pulse that ends inside that window is lost.
xcd1n      cd1    ck     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u       $ three small stages set the clear width
xcd1p      cd1    ck     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xcd2n      cd2    cd1    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xcd2p      cd2    cd1    vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xcd3n      cd3    cd2    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xcd3p      cd3    cd2    vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xcgn1      clrn   ck     cgs    vss  sg13_lv_nmos w=1u    l=0.13u       $ drives the 1 um clear PMOS
xcgn2      cgs    cd3    vss    vss  sg13_lv_nmos w=1u    l=0.13u
xcgp1      clrn   ck     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xcgp2      clrn   cd3    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwide     wide   vss    cparasitic c=5f   $ wire to the logic
.ends phase_flag
