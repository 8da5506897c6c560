* ------------------------------------------------------------------------------
* cml2cmos.spice    CML divider output to 1.2 V CMOS clock
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ibias vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u   $ takes icml (100 uA) at about 0.65 V

* ------------------------------------------------------------------------------
* Standby detect
* ------------------------------------------------------------------------------
* icml stops in standby while the divider's outputs rise to vcc. The followers'
* emitters then float near 2 V, which stopped a 125 C standby transient and put
* 2 V across the thin-oxide devices. park and run open the level shift and clamp
* the nodes below it to vss whenever icml is off.
xmdet dd   ibias vss vss sg13_lv_nmos w=1u   l=0.5u    $ 50 uA copy of icml against the 12 uA of xrpk
xmdc  park vdd   dd  vss sg13_hv_nmos w=2u   l=0.45u   $ keeps vcc off the thin-oxide copy
xrpk  vcc  park  vss rhigh w=0.5u l=74u                $ 200 kohm, park at vcc in standby
xmrn  run  park  vcc vcc sg13_hv_pmos w=1u   l=0.45u   $ run at vcc while park is low
xrrn  run  vss   vss rhigh w=0.5u l=74u                $ 200 kohm, run at vss in standby

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* One Vbe and 0.6 V put the vcc-level CML input near 0.9 V for the NMOS pair.
xqfp vcc in_p  fp  vss npn13G2      Nx=1
xqfn vcc in_n  fn  vss npn13G2      Nx=1
xrsp fp  fq    vss rppd w=0.5u      l=9u            $ 4.7 kohm, with the switch 0.6 V at 100 uA
xrsn fn  gq    vss rppd w=0.5u      l=9u            $ 4.7 kohm, with the switch 0.6 V at 100 uA
xmsp fq  run   sp  vss sg13_hv_nmos w=4u l=0.45u    $ 0.5 to 1.4 kohm; wider slows the comparator input
xmsn gq  run   sn  vss sg13_hv_nmos w=4u l=0.45u    $ 0.5 to 1.4 kohm; wider slows the comparator input
xcsp fp  sp    cap_cmim w=8u        l=8u            $ 0.1 pF carries the edge past the shift
xcsn fn  sn    cap_cmim w=8u        l=8u            $ 0.1 pF carries the edge past the shift
xmfp sp  ibias vss vss sg13_lv_nmos w=2u l=0.5u     $ 100 uA
xmfn sn  ibias vss vss sg13_lv_nmos w=2u l=0.5u     $ 100 uA

* ------------------------------------------------------------------------------
* Standby levels
* ------------------------------------------------------------------------------
xmbp fp  park  vss vss sg13_hv_nmos w=0.3u l=10u    $ about 1 uA, the emitter keeps a path
xmbn fn  park  vss vss sg13_hv_nmos w=0.3u l=10u    $ about 1 uA, the emitter keeps a path
xmkp sp  park  vss vss sg13_hv_nmos w=0.3u l=0.45u  $ comparator input at vss
xmkn sn  park  vss vss sg13_hv_nmos w=0.3u l=0.45u  $ comparator input at vss
xmkt ct  park  vss vss sg13_hv_nmos w=0.3u l=0.45u  $ pair tail at vss

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
xmip ca  sn    ct  vss sg13_lv_nmos w=4u l=0.13u    $ 0.15 V overdrive at 150 uA
xmin cb  sp    ct  vss sg13_lv_nmos w=4u l=0.13u    $ 0.15 V overdrive at 150 uA
xmlp ca  ca    vdd vdd sg13_lv_pmos w=8u l=0.13u    $ keeps ca near 0.6 V
xmln cb  ca    vdd vdd sg13_lv_pmos w=8u l=0.13u    $ keeps ca near 0.6 V
xmct ct  ibias vss vss sg13_lv_nmos w=6u l=0.5u     $ 300 uA tail

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
xmn1 oa  cb    vss vss sg13_lv_nmos w=0.5u l=0.13u  $ light load on cb
xmp1 oa  cb    vdd vdd sg13_lv_pmos w=1u   l=0.13u  $ light load on cb
xmn2 ob  oa    vss vss sg13_lv_nmos w=1.5u l=0.13u  $ fan-out of 3
xmp2 ob  oa    vdd vdd sg13_lv_pmos w=3u   l=0.13u  $ fan-out of 3
xmn3 out ob    vss vss sg13_lv_nmos w=4u   l=0.13u  $ 45 ps edges into 10 fF and an inverter
xmp3 out ob    vdd vdd sg13_lv_pmos w=8u   l=0.13u  $ 45 ps edges into 10 fF and an inverter
xcw  out vss   cparasitic c=5f                      $ wire to the PFD and tspc_div4

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* 0.33 mA from vcc with icml and 0.28 mA from vdd at tt (320 MHz).
* sp and sn sit near 0.82 V (tt) at the low input, the pair tail near 0.27 V.
* out rises with in_p - in_n, 224 ps later at tt, 281 ps at ss_125, 199 ps at ff_m40.
* Largest Vce 1.0 V (input followers).
* Standby: fp and fn near 1.8 V on about 1 uA, fq and gq at fp and fn, sp, sn,
* ct and run at vss, park at vcc. Thin-oxide devices see at most vdd.

.ends cml2cmos
