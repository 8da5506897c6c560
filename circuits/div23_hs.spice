* ------------------------------------------------------------------------------
* div23_hs.spice    first 2/3 divider cell, HBT CML
* ------------------------------------------------------------------------------

.subckt div23_hs clk_p clk_n min_p min_n p rst mout_p mout_n out_p out_n ibias vcc vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmref ibias ibias vss vss sg13_lv_nmos w=4.00u l=0.5u ng=1   $ takes ibias (100 uA) at about 0.65 V

* ------------------------------------------------------------------------------
* Prescaler latches
* ------------------------------------------------------------------------------

* L1, nor of q2 and q4
xrl1p vcc q1p   vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xrl1n vcc q1n   vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xqc1a ud1 ckp   t1  vss  npn13G2      Nx=1
xqc1b uh1 ckn   t1  vss  npn13G2      Nx=1
xqd10 q1p q2p   ud1 vss  npn13G2      Nx=1
xqd11 q1p q4p   ud1 vss  npn13G2      Nx=1
xqd12 q1n vref  ud1 vss  npn13G2      Nx=1
xqh1p q1n q1p   uh1 vss  npn13G2      Nx=1
xqh1n q1p q1n   uh1 vss  npn13G2      Nx=1
xqf1  uf1 frc   t1  vss  npn13G2      Nx=2   $ twice the clock pair, wins in reset
xqu1  q1p vcu   uf1 vss  npn13G2      Nx=1
xmt1  t1  ibias vss vss  sg13_lv_nmos w=20.00u l=0.5u ng=4   $ 0.5 mA tail

* L2, output latch
xrl2p vcc q2p   vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xrl2n vcc q2n   vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xqc2a ud2 ckn   t2  vss  npn13G2      Nx=1
xqc2b uh2 ckp   t2  vss  npn13G2      Nx=1
xqd20 q2n q1p   ud2 vss  npn13G2      Nx=1
xqd21 q2p q1n   ud2 vss  npn13G2      Nx=1
xqh2p q2n q2p   uh2 vss  npn13G2      Nx=1
xqh2n q2p q2n   uh2 vss  npn13G2      Nx=1
xqf2  uf2 frc   t2  vss  npn13G2      Nx=2   $ twice the clock pair, wins in reset
xqu2  q2p vcu   uf2 vss  npn13G2      Nx=1
xmt2  t2  ibias vss vss  sg13_lv_nmos w=20.00u l=0.5u ng=4   $ 0.5 mA tail

* ------------------------------------------------------------------------------
* End-of-cycle latches
* ------------------------------------------------------------------------------

* L3, min and q2
* Only min_n is used, against vref, because a differential min would need a third level.
xrl3p vcc    mout_p vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xrl3n vcc    mout_n vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xqc3a ud3    ckp    t3  vss  npn13G2      Nx=1
xqc3b uh3    ckn    t3  vss  npn13G2      Nx=1
xqd30 mout_p min_n  ud3 vss  npn13G2      Nx=1
xqd31 mout_p q2n    ud3 vss  npn13G2      Nx=1
xqd32 mout_n vref   ud3 vss  npn13G2      Nx=1
xqh3p mout_n mout_p uh3 vss  npn13G2      Nx=1
xqh3n mout_p mout_n uh3 vss  npn13G2      Nx=1
xqf3  uf3    frc    t3  vss  npn13G2      Nx=2   $ twice the clock pair, wins in reset
xqu3  mout_p vcu    uf3 vss  npn13G2      Nx=1
xmt3  t3     ibias  vss vss  sg13_lv_nmos w=20.00u l=0.5u ng=4   $ 0.5 mA tail

* L4, swallow
xrl4p vcc q4p    vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xrl4n vcc q4n    vss rppd w=2u         l=4.40u   $ 300 mV swing at 0.5 mA
xqc4a ud4 ckn    t4  vss  npn13G2      Nx=1
xqc4b uh4 ckp    t4  vss  npn13G2      Nx=1
xqd40 q4n mout_p ud4 vss  npn13G2      Nx=1
xqd41 q4p mout_n ud4 vss  npn13G2      Nx=1
xqh4p q4n q4p    uh4 vss  npn13G2      Nx=1
xqh4n q4p q4n    uh4 vss  npn13G2      Nx=1
xqf4  uf4 frcp   t4  vss  npn13G2      Nx=2   $ twice the clock pair, wins in reset
xqu4  q4p vcu    uf4 vss  npn13G2      Nx=1
xmt4  t4  ibias  vss vss  sg13_lv_nmos w=20.00u l=0.5u ng=4   $ 0.5 mA tail

* ------------------------------------------------------------------------------
* Bleeds
* ------------------------------------------------------------------------------
* A few uA from each upper emitter node and each forcing cascode, so no latch
* node hangs between junctions that carry no current, in reset or in operation.
xmbd1 ud1  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbh1 uh1  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbf1 uf1  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbd2 ud2  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbh2 uh2  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbf2 uf2  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbd3 ud3  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbh3 uh3  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbf3 uf3  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbd4 ud4  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbh4 uh4  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V
xmbf4 uf4  vcb  vss  vss  sg13_hv_nmos w=0.3u l=3u   $ 2 to 7 uA, hv for a drain near 1.7 V

* ------------------------------------------------------------------------------
* Forcing cascode base
* ------------------------------------------------------------------------------
* The xqu bases sit 0.3 V below vcc, level with their collectors in reset. Tied
* to vcc they saturated in reset, and under gmin stepping their collector
* junctions conducted from the rail, so decks with the VCO found no operating point.
xrcua vcc  vcu  vss      rppd w=1u l=23u    $ vcu = 0.88 vcc, 50 uA
xrcub vcu  vss  vss      rppd w=1u l=169u   $ vcu = 0.88 vcc, 50 uA
xccu  vcu  vcc  cap_cmim w=10u l=10u        $ 0.15 pF, holds vcu against the collector swing

* ------------------------------------------------------------------------------
* Gate reference
* ------------------------------------------------------------------------------
xrvrp q2p  vref vss      rppd w=1u l=38.64u   $ common mode of q2, 3 % load
xrvrn q2n  vref vss      rppd w=1u l=38.64u   $ common mode of q2, 3 % load
xcvr  vref vcc  cap_cmim w=8u l=8u   $ 0.1 pF, holds vref through a transition

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xqop  vcc    q2p   out_p      vss  npn13G2      Nx=1
xrsop out_p  nsp   vss        rppd w=1u         l=6.05u   $ keeps the NMOS drain below 1.2 V
xmsop nsp    ibias vss        vss  sg13_lv_nmos w=16.00u l=0.5u ng=3   $ 0.4 mA follower
xqon  vcc    q2n   out_n      vss  npn13G2      Nx=1
xrson out_n  nsn   vss        rppd w=1u         l=6.05u   $ keeps the NMOS drain below 1.2 V
xmson nsn    ibias vss        vss  sg13_lv_nmos w=16.00u l=0.5u ng=3   $ 0.4 mA follower

* ------------------------------------------------------------------------------
* Clock bias
* ------------------------------------------------------------------------------
xqcb  vcc   vcc   vcd      vss   npn13G2      Nx=1
xrcb1 vcd   vcb   vss      rppd  w=1u         l=26.96u   $ vcb = vcc - Vbe - 0.35 V
xrcbd vcb   vcbd  vss rppd w=1u l=26.96u   $ 0.35 V keeps the drain below 1.2 V
xmcb  vcbd  ibias vss      vss   sg13_lv_nmos w=2.00u  l=0.5u ng=1   $ 50 uA
xcacp clk_p ckp   cap_cmim w=14u l=14u   $ 0.3 pF coupling from the VCO follower
xcacn clk_n ckn   cap_cmim w=14u l=14u   $ 0.3 pF coupling from the VCO follower
xrbcp vcb   ckp   vss      rppd  w=1u         l=19.18u   $ corner of 100 MHz with 0.3 pF
xrbcn vcb   ckn   vss      rppd  w=1u         l=19.18u   $ corner of 100 MHz with 0.3 pF

* ------------------------------------------------------------------------------
* Reset and modulus control
* ------------------------------------------------------------------------------
xrs1    vcc  sw   vss  rppd w=1u         l=65.88u   $ about 90 uA into the diode
xqsd    sw   sw   e_sd vss  npn13G2      Nx=1
xrsd    e_sd vss  vss  rppd w=1u         l=9.46u   $ matches the pull-down sources
xmrst   sw   rst  vss  vss  sg13_lv_nmos w=2u      l=0.13u   $ clamps sw while rst is high
xqk1    frc  vcb  x1   vss  npn13G2      Nx=1
xqs1    x1   sw   e_s1 vss  npn13G2      Nx=1
xrs1e   e_s1 vss  vss  rppd w=1u         l=9.46u   $ 90 uA pulls frc down 1 V
xrx1    x1   vss  vss  rppd w=0.5u       l=200u   $ 100 kohm bleed, x1 keeps a path in reset
xrfrca  vcc  frc  vss  rppd w=1u         l=54.20u   $ frc high at 0.76 vcc with the x1 bleed
xrfrcb  frc  vss  vss  rppd w=1u         l=199.7u   $ frc high at 0.76 vcc with the x1 bleed
xqk2    frcp vcb  x2   vss  npn13G2      Nx=1
xqs2    x2   sw   e_s2 vss  npn13G2      Nx=1
xrs2e   e_s2 y2   vss  rppd w=1u         l=9.46u   $ 90 uA pulls frcp down 1 V
xmp     y2   p    vss  vss  sg13_lv_nmos w=2u      l=0.13u   $ p = 0 keeps L4 forced
xrx2    x2   vss  vss  rppd w=0.5u       l=200u   $ 100 kohm bleed, as x1
xry2    y2   vss  vss  rppd w=0.5u       l=200u   $ 100 kohm, y2 keeps a path while p = 0
xrfrcpa vcc  frcp vss  rppd w=1u         l=54.20u   $ frcp high at 0.76 vcc with the x2 bleed
xrfrcpb frcp vss  vss  rppd w=1u         l=199.7u   $ frcp high at 0.76 vcc with the x2 bleed

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Supply current 3.45 mA at tt with ibias (four 0.5 mA latch tails, two 0.4 mA
* followers, 0.5 mA of bias and control, 0.05 mA for vcu, 0.07 mA of bleeds),
* 3.35 mA at ss_125, 3.65 mA at ff_m40.
* Divides by 2 and 3 up to 14 GHz at ss_125 with 0.36 V p-p a side (cell alone).
* Least latch tail for 11.5 GHz at ss_125 is 0.25 mA, so the tails carry 2x margin.
* Vce stays below 1.6 V at every corner, highest in the clock pair.
* Thin-oxide devices see at most vdd (the rst and p switches), the clock bias
* drain 1.17 V at ff_m40.
* clk level: AC-coupled, self-biased at vcc - Vbe - 0.35 V, 0.4 to 0.6 V p-p.
* frc: 0.75 vcc in reset, about 0.95 V in operation (tt).

.ends div23_hs
