* ------------------------------------------------------------------------------
* synth.spice    synthesizer core, every block wired
* ------------------------------------------------------------------------------

.subckt synth ref en_bias en_rf en_vco en_out en_cp hold precharge req t0 t1 t2 t3 t4
+ b0 b1 b2 b3 b4 n0 k0 k1 k2 k3 k4 lo_p lo_n vp vi low high early wide flag_test fbclk clk80 vcc vdd vss

* ------------------------------------------------------------------------------
* Enables to 2.5 V
* ------------------------------------------------------------------------------
xls_bias  en_bias en_bias_h vdd vcc vss lvlshift
xls_rf    en_rf   en_rf_h   vdd vcc vss lvlshift
xls_vco   en_vco  en_vco_h  vdd vcc vss lvlshift
xls_out   en_out  en_out_h  vdd vcc vss lvlshift

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias en_bias_h en_rf_h vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold
+ vcc vdd vss bias

* ------------------------------------------------------------------------------
* Oscillator, coil and LO buffer
* ------------------------------------------------------------------------------
xvco vp vi b0 b1 b2 b3 b4 en_vco_h start ivco coil_p coil_n coil_ct
+ clk_p clk_n buf_p buf_n vcc vss vco
xcoil coil_p coil_n coil_ct vss coil
xout buf_p buf_n en_out_h iout lo_p lo_n vcc vss outbuf

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------
* p3 and p2 held high: N = 30 + n0, and N - 1 while the slip counter runs
xdiv clk_p clk_n p0 p1 vdd vdd div_rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc vss divchain
xcml fb_p fb_n fb icml vcc vdd vss cml2cmos
xfbq fb div_rst fbclk vdd vss tspc_div4
xslip fb div_rst k0 k1 k2 k3 k4 n0 p0 p1 done vdd vss slip

* ------------------------------------------------------------------------------
* Reference path and restart
* ------------------------------------------------------------------------------
* The logic clock divider runs free: its phase carries no information.
xrefq ref vss clk80 vdd vss tspc_div4
xrst ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd done vdd vss restart

* ------------------------------------------------------------------------------
* Phase detector, pumps and filter
* ------------------------------------------------------------------------------
xpfd ref_pfd fb pfd_en up upb dn dnb vdd vss pfd
xcpp up upb dn dnb en_cp icp_p vp vdd vss cp_prop
xcpi up upb dn dnb en_cp hold precharge vref icp_i ihold vi vdd vss cp_int
xflt vp vref vi vss filter
xmon vi vref en_cp low high ictl vdd vss vi_mon
xflag up dn clk80 flag_test wide vdd vss phase_flag

.ends synth
