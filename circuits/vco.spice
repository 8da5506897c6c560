* ------------------------------------------------------------------------------
* vco.spice    HBT cross-coupled LC VCO, 5-bit bank
* ------------------------------------------------------------------------------

.subckt vco vp vi b0 b1 b2 b3 b4 en start ivco coil_p coil_n coil_ct out_div_p out_div_n out_buf_p out_buf_n vcc vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* The centre tap sits at vcc and the cross-coupling is AC, with the bases 0.15 vcc
* below it. The device that is off sees Vce of about vcc - vbase + Vbe and a part
* of the swing, because the common emitter follows the upper base.
* Operating point at tt: tank 2.5 V, 0.28 to 0.49 V peak a side, emitters near
* 1.25 V, core Vce at most 1.38 V. At ff_m40 the core reaches 1.43 V and the
* follower tails 1.50 V.
xrct coil_ct vcc vss rsil w=10u l=1u         $ tap strapped to vcc
xq1 coil_p base1 tail vss npn13G2 Nx=4      $ 6 mA peak
xq2 coil_n base2 tail vss npn13G2 Nx=4
xcfix coil_p coil_n cap_cmim w=13.72u l=13.72u $ 285 fF, fixed share of the tank
xcc1 coil_n base1 cap_cmim w=10u l=10u      $ 150 fF, about 4x the base input
xcc2 coil_p base2 cap_cmim w=10u l=10u
xrb1 vbase base1 vss rppd w=0.5u l=7.9u     $ 4 kohm, light tank load
xrb2 vbase base2 vss rppd w=0.5u l=7.9u

* base bias
xrbt vcc vbase vss rppd w=1u l=7.3u         $ vbase = 0.85 vcc
xrbb vbase vbb vss rppd w=1u l=40.8u
xmbe vbb en vss vss sg13_hv_nmos w=4u l=0.45u
xcbase vbase vss cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Tail and buffer mirrors
* ------------------------------------------------------------------------------
xmen ivco en dref vss sg13_hv_nmos w=10u l=0.45u
xqref dref dref eref vss npn13G2 Nx=1       $ 200 uA
xrref eref vss vss rsil w=1u l=130u        $ 850 ohm, 0.17 V, rsil like the tails so the ratio holds
xqt tailc dref et vss npn13G2 Nx=5 m=6      $ 6 mA core
xret et vss vss rsil w=6u l=26u             $ 28 ohm
xrtl tail tailc vss rsil w=5u l=26u         $ 34 ohm, takes 0.2 V off the tail Vce at ff_m40

* ------------------------------------------------------------------------------
* Emitter-follower buffers
* ------------------------------------------------------------------------------
* out_div and out_buf sit near 1.65 V at tt, Vbe below the tank.
xqdp vcc coil_p out_div_p vss npn13G2 Nx=2
xqdn vcc coil_n out_div_n vss npn13G2 Nx=2
xqbp vcc coil_p out_buf_p vss npn13G2 Nx=2
xqbn vcc coil_n out_buf_n vss npn13G2 Nx=2
xqdtp cdp dref edp vss npn13G2 Nx=5         $ 1 mA each
xqdtn cdn dref edn vss npn13G2 Nx=5
xqbtp cbp dref ebp vss npn13G2 Nx=5
xqbtn cbn dref ebn vss npn13G2 Nx=5
xrcdp out_div_p cdp vss rppd w=2u l=4.6u    $ 600 ohm, keeps the tail Vce low
xrcdn out_div_n cdn vss rppd w=2u l=4.6u
xrcbp out_buf_p cbp vss rppd w=2u l=4.6u
xrcbn out_buf_n cbn vss rppd w=2u l=4.6u
xredp edp vss vss rsil w=1u l=26u
xredn edn vss vss rsil w=1u l=26u
xrebp ebp vss vss rsil w=1u l=26u
xrebn ebn vss vss rsil w=1u l=26u
xcw_dp out_div_p vss cparasitic c=10f       $ wire to div23_hs
xcw_dn out_div_n vss cparasitic c=10f
xcw_bp out_buf_p vss cparasitic c=10f       $ wire to outbuf
xcw_bn out_buf_n vss cparasitic c=10f
xcw_cp coil_p vss cparasitic c=5f           $ wire to the coil
xcw_cn coil_n vss cparasitic c=5f

* ------------------------------------------------------------------------------
* Start clamp
* ------------------------------------------------------------------------------
* While start is low, steer sits at vcc and xqs takes the whole tail from
* coil_p, so both core devices are off and the tank cannot ring however long
* the clamp lasts. The p half of the coil then carries a known current, and the
* tank rings up from it as soon as steer falls to vfloor.
xrst vcc startb vss rppd w=0.5u l=98u       $ 50 kohm pull-up
xmst startb start vss vss sg13_hv_nmos w=8u l=0.45u   $ wide, its gate sees only the 1.2 V start
xmhp start_h startb vcc vcc sg13_hv_pmos w=8u l=0.45u $ 8 um, drives the release edge
xmhn start_h startb vss vss sg13_hv_nmos w=1u l=0.45u $ 1 um, clamp side is not timed
xmtp steer start_h vcc vcc sg13_hv_pmos w=2u l=0.45u  $ 2 um, lifts steer to vcc
xmtn steer start_h vfloor vss sg13_hv_nmos w=10u l=0.45u  $ empties the xqs base in tens of ps
xqs coil_p steer tail vss npn13G2 Nx=2      $ 6 mA while clamped
xqsd coil_n vfloor tail vss npn13G2 Nx=2    $ dummy, same load on coil_n

* run level of steer one Vbe up, so xqs sees less than 0.5 V reverse on its emitter
xrfl vcc vfloor vss rhigh w=0.5u l=74u      $ 200 kohm, 9 uA
xqfl vfloor vfloor vss vss npn13G2 Nx=1     $ diode, one Vbe at 9 uA
xcfl vfloor vss cap_cmim w=26u l=26u        $ 1 pF takes the xqs base charge with 0.1 V

* ------------------------------------------------------------------------------
* Varactor bias
* ------------------------------------------------------------------------------
* A high-ohmic divider on vcc so that standby costs only about 12 uA.
xrta vcc   vg145 vss rppd w=0.5u l=164.9u
xrtb vg145 vg130 vss rppd w=0.5u l=23.6u
xrtc vg130 vg115 vss rppd w=0.5u l=23.6u
xrtd vg115 vg100 vss rppd w=0.5u l=23.6u
xrte vg100 vbank vss rppd w=0.5u l=102.1u
xrtf vbank vss   vss rppd w=0.5u l=55u
xct145 vg145 vss cap_cmim w=15u l=15u
xct130 vg130 vss cap_cmim w=15u l=15u
xct115 vg115 vss cap_cmim w=15u l=15u
xct100 vg100 vss cap_cmim w=15u l=15u
xctbk  vbank vss cap_cmim w=15u l=15u

* ------------------------------------------------------------------------------
* Integral varactor, staggered gate bias
* ------------------------------------------------------------------------------
* Thick oxide, because vi is held through standby and thin-oxide gates on it
* leak 60 to 500 pA. The hv threshold sits 0.30 V above the lv one, so the taps
* are 0.30 V higher than the lv design needed.
xcip1 coil_p gip1 cap_cmim w=11.5u l=11.5u
xcip2 coil_p gip2 cap_cmim w=11.5u l=11.5u
xcip3 coil_p gip3 cap_cmim w=11.5u l=11.5u
xcin1 coil_n gin1 cap_cmim w=11.5u l=11.5u
xcin2 coil_n gin2 cap_cmim w=11.5u l=11.5u
xcin3 coil_n gin3 cap_cmim w=11.5u l=11.5u
xrip1 gip1 vg145 vss rppd w=0.5u l=39.3u
xrip2 gip2 vg130 vss rppd w=0.5u l=39.3u
xrip3 gip3 vg115 vss rppd w=0.5u l=39.3u
xrin1 gin1 vg145 vss rppd w=0.5u l=39.3u
xrin2 gin2 vg130 vss rppd w=0.5u l=39.3u
xrin3 gin3 vg115 vss rppd w=0.5u l=39.3u
xmip1 vi gip1 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1   $ C-V of the lv 11.5/0.3 section within 0.4 fF
xmip2 vi gip2 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1
xmip3 vi gip3 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1
xmin1 vi gin1 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1
xmin2 vi gin2 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1
xmin3 vi gin3 vi vi sg13_hv_nmos w=19u l=0.6u ng=10 rfmode=1

* ------------------------------------------------------------------------------
* Proportional varactor
* ------------------------------------------------------------------------------
xcpp coil_p gpp cap_cmim w=17u l=17u
xcpn coil_n gpn cap_cmim w=17u l=17u
xrpp gpp vg100 vss rppd w=0.5u l=39.3u
xrpn gpn vg100 vss rppd w=0.5u l=39.3u
xmpp vp gpp vp vp sg13_lv_nmos w=15u l=0.3u ng=15 rfmode=1
xmpn vp gpn vp vp sg13_lv_nmos w=15u l=0.3u ng=15 rfmode=1

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------
* One unit is 26 fF a side (4.2 um square), repeated 2^k times in bit k, with a
* 23 um switch a unit. Off nodes are held at vbank (0.35 V) through 40 kohm, so
* an off switch stays off over the swing and an on switch still gets 0.85 V Vgs.
* bit 0
xcb0p00 coil_p bank0p cap_cmim w=4.2u l=4.2u
xcb0n00 coil_n bank0n cap_cmim w=4.2u l=4.2u
xsw0  bank0p b0 bank0n vss sg13_lv_nmos w=23u l=0.13u ng=4
xrb0p bank0p vbank vss rppd w=0.5u l=78u
xrb0n bank0n vbank vss rppd w=0.5u l=78u
* bit 1
xcb1p00 coil_p bank1p cap_cmim w=4.2u l=4.2u
xcb1p01 coil_p bank1p cap_cmim w=4.2u l=4.2u
xcb1n00 coil_n bank1n cap_cmim w=4.2u l=4.2u
xcb1n01 coil_n bank1n cap_cmim w=4.2u l=4.2u
xsw1  bank1p b1 bank1n vss sg13_lv_nmos w=46u l=0.13u ng=8
xrb1p bank1p vbank vss rppd w=0.5u l=78u
xrb1n bank1n vbank vss rppd w=0.5u l=78u
* bit 2
xcb2p00 coil_p bank2p cap_cmim w=4.2u l=4.2u
xcb2p01 coil_p bank2p cap_cmim w=4.2u l=4.2u
xcb2p02 coil_p bank2p cap_cmim w=4.2u l=4.2u
xcb2p03 coil_p bank2p cap_cmim w=4.2u l=4.2u
xcb2n00 coil_n bank2n cap_cmim w=4.2u l=4.2u
xcb2n01 coil_n bank2n cap_cmim w=4.2u l=4.2u
xcb2n02 coil_n bank2n cap_cmim w=4.2u l=4.2u
xcb2n03 coil_n bank2n cap_cmim w=4.2u l=4.2u
xsw2  bank2p b2 bank2n vss sg13_lv_nmos w=92u l=0.13u ng=16
xrb2p bank2p vbank vss rppd w=0.5u l=78u
xrb2n bank2n vbank vss rppd w=0.5u l=78u
* bit 3
xcb3p00 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p01 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p02 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p03 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p04 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p05 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p06 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3p07 coil_p bank3p cap_cmim w=4.2u l=4.2u
xcb3n00 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n01 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n02 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n03 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n04 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n05 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n06 coil_n bank3n cap_cmim w=4.2u l=4.2u
xcb3n07 coil_n bank3n cap_cmim w=4.2u l=4.2u
xsw3  bank3p b3 bank3n vss sg13_lv_nmos w=184u l=0.13u ng=32
xrb3p bank3p vbank vss rppd w=0.5u l=78u
xrb3n bank3n vbank vss rppd w=0.5u l=78u
* bit 4
xcb4p00 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p01 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p02 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p03 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p04 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p05 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p06 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p07 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p08 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p09 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p10 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p11 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p12 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p13 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p14 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4p15 coil_p bank4p cap_cmim w=4.2u l=4.2u
xcb4n00 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n01 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n02 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n03 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n04 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n05 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n06 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n07 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n08 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n09 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n10 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n11 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n12 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n13 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n14 coil_n bank4n cap_cmim w=4.2u l=4.2u
xcb4n15 coil_n bank4n cap_cmim w=4.2u l=4.2u
xsw4  bank4p b4 bank4n vss sg13_lv_nmos w=368u l=0.13u ng=64
xrb4p bank4p vbank vss rppd w=0.5u l=78u
xrb4n bank4n vbank vss rppd w=0.5u l=78u

.ends vco
