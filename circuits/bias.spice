* ------------------------------------------------------------------------------
* bias.spice    HBT bandgap, rppd-referenced currents and vref buffer
* ------------------------------------------------------------------------------
.subckt bias en en_rf vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd vss

* every block runs from vcc; vdd is a port of the cell but carries no current

* ------------------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------------------
xmp_enb   enb   en    vcc vcc sg13_hv_pmos w=1u   l=0.45u
xmn_enb   enb   en    vss vss sg13_hv_nmos w=0.5u l=0.45u
xmp_rfb   rfb   en_rf vcc vcc sg13_hv_pmos w=1u   l=0.45u
xmn_rfb   rfb   en_rf vss vss sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Brokaw core
* ------------------------------------------------------------------------------
* 10 uA a side; Vce of xq1 and xq2 0.9 and 1.1 V at tt, 0.53 and 0.70 V at ss_125,
* 1.23 and 1.36 V at ff_m40
xq1       c1r   vbn   e1    vss npn13G2 Nx=1 m=8
xq2       c2r   vbn   etail vss npn13G2 Nx=1
xr_c1     c1    c1r   vss rppd w=1u l=100u b=0          $ drop Vce; current driven, so they need not match
xr_c2     c2    c2r   vss rppd w=1u l=200u b=0          $ c2 sits a follower Vbe above vbg
xr_ptat   e1    etail vss rppd w=1u l=20u b=0           $ VT ln 8 across it
xr_tail   etail vss   vss rppd w=1u l=58u b=0           $ sets the temperature slope of vbg
xmp_ld1   c1    c1    vcc vcc sg13_hv_pmos w=16u l=2u
xmp_ld2   c2    c1    vcc vcc sg13_hv_pmos w=16u l=2u
xc_comp   c2    vss   cap_cmim w=36u l=36u              $ dominant pole of the core loop

* follower drives rb, so its collector current is vbg / rb (20.3 uA at tt, vbg 1.208 V)
xqf       g1    c2    vbg   vss npn13G2 Nx=1
xmp_mst   g1    g1    vcc   vcc sg13_hv_pmos w=32u l=1u $ unit device; wide for low Vsg, Vce of xqf 0.38 V at ss_125
* the SiGe gap is near 1.05 V, so the core sits on a tap and the follower scales it to 1.2 V
xr_ba     vbg   vbn   vss rppd w=1u l=31u b=0           $ rb = 60 kohm in three pieces
xr_bb     vbn   vtap  vss rppd w=1u l=84u b=0
xr_bc     vtap  vss   vss rppd w=1u l=114u b=0
xc_tap    vtap  vss   cap_cmim w=120u l=120u            $ filters core noise ahead of the buffer
xc_g1     g1    vcc   cap_cmim w=20u l=20u

* start-up: kicks c2 high until a copy of the xq1 current lifts stn
xmn_st    stn   en    vss vss sg13_hv_nmos w=0.5u l=20u  $ about 1 uA
xmp_done  stn   c1    vcc vcc sg13_hv_pmos w=16u  l=2u
xmp_kick  c2    stn   vcc vcc sg13_hv_pmos w=1u   l=1u   $ PMOS, an NMOS follower kick stalled at 0.66 V at ff_m40
xmp_stoff stn   en    vcc vcc sg13_hv_pmos w=1u   l=0.45u
xmn_off   c2    enb   vss vss sg13_hv_nmos w=1u   l=0.45u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
xmp_cb    ncb   g1    vcc vcc sg13_hv_pmos w=32u l=1u
xmn_cbd   ncb   ncb   vss vss sg13_hv_nmos w=2u l=1u
xmn_cbm   gc    ncb   vss vss sg13_hv_nmos w=2u l=1u
xmp_cbd   gc    gc    vcc vcc sg13_hv_pmos w=2u l=1u    $ small, leaves about 0.4 V on each mirror device

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* core group, on in standby; each 32/1 device carries one unit, outputs hold 0.02 % from 0.5 to 1.3 V
xmp_ctl   dctl  g1    vcc vcc sg13_hv_pmos w=32u l=1u
xmp_ctlc  ictl  gc    dctl vcc sg13_hv_pmos w=8u l=0.5u
xmp_hld   dhld  g1    vcc vcc sg13_hv_pmos w=32u l=1u m=2  $ 40 uA for the integral pump's dump buffer in standby
xmp_hldc  ihold gc    dhld vcc sg13_hv_pmos w=8u l=0.5u m=2

* RF group master, always on; the group is switched at its cascode gates
* Turning the cascodes on takes the RF mirrors from triode into saturation, which pulls
* grf down by about 50 mV. xmp_rfx joins the master in standby only and parks grf that
* much higher, so the wake lands it at its run value instead of on a 20 ns recovery.
xmp_rfr   drfr  g1    vcc  vcc sg13_hv_pmos w=32u l=1u          $ one unit, cascoded like every output
xmp_rfrc  nrf   gc    drfr vcc sg13_hv_pmos w=8u  l=0.5u
xmn_rfd   nrf   nrf   vss  vss sg13_hv_nmos w=8u  l=4u          $ long, so the drains at grf and nrf match within 0.2 %
xmn_rfs   grf   nrf   vss  vss sg13_hv_nmos w=8u  l=4u  m=4
xmp_rfm   grf   grf   vcc  vcc sg13_hv_pmos w=32u l=1u  m=4     $ 80 uA settles grf within 10 ns at every corner
xmp_rfx   drfx  grf   vcc  vcc sg13_hv_pmos w=16u l=1u  m=5     $ 2.5 units, grf 51 mV above its run value at tt
xmp_rfxs  drfx  en_rf grf  vcc sg13_hv_pmos w=2u  l=0.45u

* RF cascode gates, at vcc in standby
xmn_cbr   gcr   nrf   vss vss sg13_hv_nmos w=8u   l=4u
xmp_cbr   gcr   gcr   vcc vcc sg13_hv_pmos w=2u   l=1u          $ as xmp_cbd
xc_gcr    gcr   vss   cap_cmim w=100u l=100u                    $ 15 pF takes the cascode gate charge with 45 mV
xmp_gon   gcrf  rfb   gcr vcc sg13_hv_pmos w=10u  l=0.45u       $ gcrf settles within 2 ns
xmn_gon   gcrf  en_rf gcr vss sg13_hv_nmos w=10u  l=0.45u
xmp_goff  gcrf  en_rf vcc vcc sg13_hv_pmos w=4u   l=0.45u

* RF outputs
xmp_vco   dvco  grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=10
xmp_vcoc  ivco  gcrf  dvco vcc sg13_hv_pmos w=8u l=0.5u m=10
xmp_d1    dd1   grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_d1c   idiv1 gcrf  dd1 vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_d2    dd2   grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_d2c   idiv2 gcrf  dd2 vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_d3    dd3   grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_d3c   idiv3 gcrf  dd3 vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_d4    dd4   grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_d4c   idiv4 gcrf  dd4 vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_cml   dcml  grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_cmlc  icml  gcrf  dcml vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_out   dout  grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_outc  iout  gcrf  dout vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_cpp   dcpp  grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_cppc  icp_p gcrf  dcpp vcc sg13_hv_pmos w=8u l=0.5u m=5
xmp_cpi   dcpi  grf   vcc vcc sg13_hv_pmos w=32u l=1u  m=5
xmp_cpic  icp_i gcrf  dcpi vcc sg13_hv_pmos w=8u l=0.5u m=5

* ------------------------------------------------------------------------------
* vref buffer
* ------------------------------------------------------------------------------
xr_g1f    g1    g1f   vss rppd w=0.5u l=200u b=0        $ keeps master noise off the buffer currents
xc_g1f    g1f   vcc   cap_cmim w=40u l=40u
xr_flt    vtap  vflt  vss rppd w=1u l=58u b=0          $ 15 kohm and 40 pF, 270 kHz, settles within 5 us
xc_flt    vflt  vss   cap_cmim w=163u l=163u
xmp_tail  ntail g1f   vcc vcc sg13_hv_pmos w=32u l=1u m=6  $ 60 uA a side sets the input noise
xmp_ina   na    vref  ntail vcc sg13_hv_pmos w=48u l=2u  $ wide and long for low noise
xmp_inb   nx    vflt  ntail vcc sg13_hv_pmos w=48u l=2u
xmn_lda   na    na    vss vss sg13_hv_nmos w=8u  l=4u
xmn_ldb   nx    na    vss vss sg13_hv_nmos w=8u  l=4u
xr_zero   nx    nz    vss rppd w=1u l=460u b=0         $ 120 kohm sets the loop gain, zero near 1 MHz
xc_zero   nz    vss   cap_cmim w=30u l=30u
xmn_sink  vref  nx    vss vss sg13_hv_nmos w=3.5u l=1u $ small gate keeps the nx pole above the 4 MHz crossover
xmp_src   vref  g1f   vcc vcc sg13_hv_pmos w=32u l=1u m=5
xc_vref1  vref  vss   cap_cmim w=260u l=260u           $ 100 pF each, 150 fC pump pulses move vref 0.4 mV
xc_vref2  vref  vss   cap_cmim w=260u l=260u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_vbg   vbg   vss cparasitic c=5f
xcw_vref  vref  vss cparasitic c=20f
xcw_vco   ivco  vss cparasitic c=10f
xcw_d1    idiv1 vss cparasitic c=10f
xcw_d2    idiv2 vss cparasitic c=10f
xcw_d3    idiv3 vss cparasitic c=10f
xcw_d4    idiv4 vss cparasitic c=10f
xcw_cml   icml  vss cparasitic c=10f
xcw_out   iout  vss cparasitic c=10f
xcw_cpp   icp_p vss cparasitic c=10f
xcw_cpi   icp_i vss cparasitic c=10f
xcw_ctl   ictl  vss cparasitic c=10f
xcw_hld   ihold vss cparasitic c=10f
.ends bias
