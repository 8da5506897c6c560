* ------------------------------------------------------------------------------
* cml2cmos.spice    CML divider output to 1.2 V CMOS clock
* ------------------------------------------------------------------------------

.subckt cml2cmos in_p in_n out ibias vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u   $ takes icml (100 uA) at about 0.65 V

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* One Vbe and 0.6 V put the vcc-level CML input near 0.9 V for the NMOS pair.
xqfp vcc in_p  fp  vss npn13G2      Nx=1
xqfn vcc in_n  fn  vss npn13G2      Nx=1
xrsp fp  sp    vss rppd w=0.5u      l=11.5u         $ 6 kohm, 0.6 V at 100 uA
xrsn fn  sn    vss rppd w=0.5u      l=11.5u         $ 6 kohm, 0.6 V at 100 uA
xcsp fp  sp    cap_cmim w=8u        l=8u            $ 0.1 pF carries the edge past the 6 kohm
xcsn fn  sn    cap_cmim w=8u        l=8u            $ 0.1 pF carries the edge past the 6 kohm
xmfp sp  ibias vss vss sg13_lv_nmos w=2u l=0.5u     $ 100 uA
xmfn sn  ibias vss vss sg13_lv_nmos w=2u l=0.5u     $ 100 uA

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
* 0.31 mA from vcc with icml and 0.29 mA from vdd at tt (320 MHz).
* sp and sn sit at 0.80 and 1.07 V (tt), the pair tail near 0.3 V.
* out rises with in_p - in_n, 220 ps later at tt, 10 to 90 % in 46 ps.
* Largest Vce 1.0 V (input followers).

.ends cml2cmos
