* ------------------------------------------------------------------------------
* tspc_div4.spice    TSPC divide-by-4 with asynchronous reset
* ------------------------------------------------------------------------------
.subckt tspc_div4 clk rst out vdd vss

* ------------------------------------------------------------------------------
* First toggle stage, clk
* ------------------------------------------------------------------------------
* reset cuts the x pull-up and grounds x, so y stays precharged and no node fights
xmp_r1    r1    rst   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_a1    a1    q1b   r1  vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_x1    x1    clk   a1  vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_x1    x1    q1b   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_rx1   x1    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_y1    y1    clk   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_y1    y1    x1    b1  vss sg13_lv_nmos w=1u   l=0.13u
xmn_b1    b1    clk   vss vss sg13_lv_nmos w=1u   l=0.13u
xmp_q1    q1b   y1    vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_q1    q1b   clk   c1  vss sg13_lv_nmos w=1u   l=0.13u
xmn_c1    c1    y1    vss vss sg13_lv_nmos w=1u   l=0.13u
xmn_rq1   q1b   rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_rr1   r1    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u   $ r1, a1 and b1 sit between off devices in reset
xmn_ra1   a1    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_rb1   b1    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u

* clock for the second stage, low during reset so y2 precharges
xmp_k1    k1    q1b   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_k1    k1    q1b   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_k2    clk2  k1    vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_k2    clk2  k1    vss vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Second toggle stage, clk2
* ------------------------------------------------------------------------------
xmp_r2    r2    rst   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_a2    a2    q2b   r2  vdd sg13_lv_pmos w=1.5u l=0.13u
xmp_x2    x2    clk2  a2  vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_x2    x2    q2b   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn_rx2   x2    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_y2    y2    clk2  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_y2    y2    x2    b2  vss sg13_lv_nmos w=1u   l=0.13u
xmn_b2    b2    clk2  vss vss sg13_lv_nmos w=1u   l=0.13u
xmp_q2    q2b   y2    vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn_q2    q2b   clk2  c2  vss sg13_lv_nmos w=1u   l=0.13u
xmn_c2    c2    y2    vss vss sg13_lv_nmos w=1u   l=0.13u
xmn_rq2   q2b   rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_rr2   r2    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u   $ r2, a2 and b2 sit between off devices in reset
xmn_ra2   a2    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn_rb2   b2    rst   vss vss sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xmp_o1    o1    q2b   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xmn_o1    o1    q2b   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_o2    out   o1    vdd vdd sg13_lv_pmos w=2u   l=0.13u
xmn_o2    out   o1    vss vss sg13_lv_nmos w=1u   l=0.13u

xcw_out   out   vss cparasitic c=5f
.ends tspc_div4
