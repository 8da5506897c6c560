* ------------------------------------------------------------------------------
* outbuf.spice    CML LO buffer into 100 ohm differential
* ------------------------------------------------------------------------------

.subckt outbuf in_p in_n en iout lo_p lo_n vcc vss

* ------------------------------------------------------------------------------
* Input coupling and base bias
* ------------------------------------------------------------------------------
* The input is AC-coupled from the VCO emitter followers, whose 1.7 V level
* would otherwise put the pair above 1.6 V Vce.
xcip in_p base_p cap_cmim w=11.5u l=11.5u   $ 200 fF
xcin in_n base_n cap_cmim w=11.5u l=11.5u
xrbp vbias base_p vss rppd w=0.5u l=7.9u    $ 4 kohm
xrbn vbias base_n vss rppd w=0.5u l=7.9u
xrbt vcc vbias vss rppd w=1u l=34.8u        $ vbias = 0.64 vcc
xrbb vbias vbb vss rppd w=1u l=62u
xmbe vbb en vss vss sg13_hv_nmos w=2u l=0.45u
xcbias vbias vss cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Switching pair and loads
* ------------------------------------------------------------------------------
* Operating point at tt: collectors 1.8 V, emitters 0.75 V, Vce at most 1.34 V
* (1.51 V at ff_m40).
xq1 lo_n base_p tail vss npn13G2 Nx=4       $ 5 mA peak
xq2 lo_p base_n tail vss npn13G2 Nx=4
xrcp vcc lo_p vss rppd w=4u l=4.6u          $ 300 ohm, 43 ohm with the 100 ohm load
xrcn vcc lo_n vss rppd w=4u l=4.6u
xcw_p lo_p vss cparasitic c=10f             $ wire to the pads
xcw_n lo_n vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
xmen iout en dref vss sg13_hv_nmos w=10u l=0.45u
xqref dref dref eref vss npn13G2 Nx=1       $ 100 uA
xrref eref vss vss rsil w=1u l=130u        $ 850 ohm, rsil like the tail
xqt tail dref et vss npn13G2 Nx=10 m=5      $ 5 mA tail
xret et vss vss rsil w=10u l=26u            $ 17 ohm, 1/50 of the reference
.ends outbuf
