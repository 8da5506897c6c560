* ------------------------------------------------------------------------------
* lvlshift.spice    1.2 V logic to 2.5 V logic
* ------------------------------------------------------------------------------
.subckt lvlshift in out vdd vcc vss

* ------------------------------------------------------------------------------
* Input inverter (VDD)
* ------------------------------------------------------------------------------
xmp_inb   inb   in    vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_inb   inb   in    vss vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Cross-coupled stage (VCC)
* ------------------------------------------------------------------------------
* the pull-downs see only VDD on their gates, so they are sized to beat the latch PMOS at 1.14 V
xmn_set   nl    in    vss vss sg13_hv_nmos w=4u   l=0.45u
xmn_clr   nh    inb   vss vss sg13_hv_nmos w=4u   l=0.45u
xmp_latl  nl    nh    vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xmp_lath  nh    nl    vcc vcc sg13_hv_pmos w=0.6u l=0.45u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xmp_out   out   nl    vcc vcc sg13_hv_pmos w=2u   l=0.45u
xmn_out   out   nl    vss vss sg13_hv_nmos w=1u   l=0.45u

xcw_out   out   vss cparasitic c=5f
.ends lvlshift
