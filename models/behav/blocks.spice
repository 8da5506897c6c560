* ------------------------------------------------------------------------------
* blocks.spice    behavioural stand-ins for loop design only
* ------------------------------------------------------------------------------
* Ideal sources and XSPICE gates are allowed here and nowhere else. The loop
* bench reads this file only with --behavioural; CI simulates transistors.

.model behav_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-15 fall_delay=1e-15)
.model behav_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model behav_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model behav_and d_and(rise_delay=150e-12 fall_delay=10e-12)
.model behav_buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model behav_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model behav_div31 d_fdiv(div_factor=31 high_cycles=15 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model behav_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* ------------------------------------------------------------------------------
* Bias and enables
* ------------------------------------------------------------------------------
.subckt bias en en_rf vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd vss
vbg vbg vss 1.2
vref vref vss 0.6
.ends bias

.subckt lvlshift in out vdd vcc vss
bout out vss v = v(in, vss) > 0.6 ? v(vcc, vss) : 0
.ends lvlshift

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* Phase in cycles on a 1 F node, frozen while the start clamp is held.
.subckt vco vp vi b0 b1 b2 b3 b4 en start ivco coil_p coil_n coil_ct out_div_p out_div_n out_buf_p out_buf_n vcc vss
.param fband0=10.71e9 fstep=65.9e6 kvp=284e6 kvi=506e6
bcode code 0 v = 16*(v(b4)>0.6) + 8*(v(b3)>0.6) + 4*(v(b2)>0.6) + 2*(v(b1)>0.6) + (v(b0)>0.6)
bfreq freq 0 v = fband0 - fstep*v(code) + kvp*(v(vp)-0.6) + kvi*(v(vi)-0.6)
cph phase 0 1
bph 0 phase i = v(start) > 0.6 ? v(freq) : 0
bop out_div_p vss v = 1.6 + 0.25*sin(6.283185307*v(phase))
bon out_div_n vss v = 1.6 - 0.25*sin(6.283185307*v(phase))
bbp out_buf_p vss v = v(out_div_p)
bbn out_buf_n vss v = v(out_div_n)
rcp coil_p coil_ct 1k
rcn coil_n coil_ct 1k
.ic v(phase)=0
.ends vco

.subckt coil p n ct vss
rct ct vss 1meg
.ends coil

.subckt outbuf in_p in_n en iout lo_p lo_n vcc vss
bp lo_p vss v = 0.5*v(in_p, in_n)
rn lo_n vss 1k
.ends outbuf

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
.subckt divchain clk_p clk_n p0 p1 p2 p3 rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc vss
bdiff diff vss v = 0.6 + 2*v(clk_p, clk_n)
aclk [diff] [dclk] behav_adc
adiv dclk dout behav_div31
aout [dout] [fbd] behav_dac
bp fb_p vss v = 1.6 + 0.3*(v(fbd)-0.6)/0.6
bn fb_n vss v = 1.6 - 0.3*(v(fbd)-0.6)/0.6
.ends divchain

* the stand-in never slips: the chain keeps N = 30 + n0 and done stays high
.subckt slip fb rst k0 k1 k2 k3 k4 n0 p0 p1 done vdd vss
bp0 p0 vss v = v(n0)
bp1 p1 vss v = v(vdd)
bdone done vss v = v(vdd)
.ends slip

.subckt cml2cmos in_p in_n out ibias vcc vdd vss
bout out vss v = 0.6 + 0.6*tanh(50*v(in_p, in_n))
.ends cml2cmos

.subckt tspc_div4 clk rst out vdd vss
aclk [clk] [dclk] behav_adc
adiv dclk dout behav_div4
aout [dout] [out] behav_dac
.ends tspc_div4

* ------------------------------------------------------------------------------
* Restart, phase detector and pumps
* ------------------------------------------------------------------------------
.subckt restart ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd done vdd vss
ain [ref req] [dref dreq] behav_adc
ainv dref drefb behav_inv
async1 dreq dref NULL NULL dsync1 nsync1 behav_dff
async2 dsync1 dref NULL NULL dsync2 nsync2 behav_dff
arun dsync2 dref NULL NULL drun nrun behav_dff
aen drun drefb NULL NULL den nen behav_dff
aout [drun nrun den] [start div_rst pfd_en] behav_dac
bref ref_pfd vss v = v(ref)
bearly early vss v = 0
.ends restart

.subckt pfd ref fb en up upb dn dnb vdd vss
ain [ref fb en] [dref dfb den] behav_adc
aone one behav_pullup
.model behav_pullup d_pullup(load=1e-15)
aneg den denb behav_inv
aup one dref NULL rst dup dupb behav_dff
adn one dfb NULL rst ddn ddnb behav_dff
aand [dup ddn] both behav_and
aor [both denb] rst behav_or
.model behav_or d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [dup dupb ddn ddnb] [up upb dn dnb] behav_dac
.ends pfd

.subckt cp_prop up upb dn dnb en ibias vp vdd vss params: up_scale=1
bp vss vp i = v(en) > 0.6 ? 1e-3*(up_scale*v(up)-v(dn))/1.2 : 0
.ends cp_prop

.subckt cp_int up upb dn dnb en hold precharge vref ibias ihold vi vdd vss params: up_scale=1
bi vss vi i = (v(en) > 0.6 && v(hold) < 0.6) ? 300e-6*(up_scale*v(up)-v(dn))/1.2 : 0
.ends cp_int

.subckt filter vp vref vi vss
r vp vref 3.9k
cp vp vss 0.9p
ci vi vss 15p
.ends filter

.subckt vi_mon vi vref en low high ibias vdd vss
bl low vss v = v(vi) < 0.44 ? 1.2 : 0
bh high vss v = v(vi) > 0.76 ? 1.2 : 0
.ends vi_mon
