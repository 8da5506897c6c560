* ------------------------------------------------------------------------------
* slip.spice    restart slip counter and divider modulus select
* ------------------------------------------------------------------------------
.subckt slip fb rst k0 k1 k2 k3 k4 n0 p0 p1 done vdd vss
* Sizes start from a 0.5/0.3 um unit inverter, and series stacks are widened by
* their height. fb runs at 320 MHz, so no gate is more than twice unit.

* ------------------------------------------------------------------------------
* Reset and clocks
* ------------------------------------------------------------------------------
xmp_rn      rst_n   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ twice unit, rst_n resets six master NANDs
xmn_rn      rst_n   rst     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ about twice unit, as the PMOS
xmp_fbn     fbn     fb      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ the only load on fb, one small gate
xmn_fbn     fbn     fb      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
* the count stops once done is set; done moves only while fb is low, so fbg never glitches
xmpa_fbg    fbg_i   fbn     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmpb_fbg    fbg     dq      fbg_i   vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmna_fbg    fbg     fbn     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down, fbg clocks bit 0 alone
xmnb_fbg    fbg     dq      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down

* ------------------------------------------------------------------------------
* Ripple counter of rising fb edges
* ------------------------------------------------------------------------------
* Static flip-flops, because the count is held for as long as the loop stays locked.
* bit 0
xmp_c0_k1   c0_ckb  fbg     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit inverter, ckb carries four small gates and k2
xmn_c0_k1   c0_ckb  fbg     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
xmp_c0_k2   c0_cki  c0_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit inverter, cki carries four small gates
xmn_c0_k2   c0_cki  c0_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
xmn_c0_tm   c0_m1   c0_ckb  qb0     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ input pass gate, wider than the 0.3 um keeper it meets
xmp_c0_tm   c0_m1   c0_cki  qb0     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ input pass gate, wider than the 0.3 um keeper it meets
xmpa_c0_nm  c0_m2   c0_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up, m2 drives only the keeper and ts
xmpb_c0_nm  c0_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ reset pull-up, as the data side
xmna_c0_nm  c0_m2   c0_m1   c0_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ series pair, light load on m2
xmnb_c0_nm  c0_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ series pair, light load on m2
xmp_c0_if   c0_mf   c0_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ keeper inverter, unit size
xmn_c0_if   c0_mf   c0_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ keeper inverter, unit size
xmn_c0_tf   c0_m1   c0_cki  c0_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ clocked keeper, small as it only holds the level
xmp_c0_tf   c0_m1   c0_ckb  c0_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ clocked keeper, small as it only holds the level
xmn_c0_ts   c0_s1   c0_cki  c0_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ slave pass gate, wider than its 0.3 um keeper
xmp_c0_ts   c0_s1   c0_ckb  c0_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ slave pass gate, wider than its 0.3 um keeper
xmpa_c0_ns  c0_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmpb_c0_ns  q0      c0_s1   c0_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmna_c0_ns  q0      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down, q drives is and one pass gate
xmnb_c0_ns  q0      c0_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmp_c0_is   qb0     q0      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ twice unit, qb clocks the next bit and feeds the compare
xmn_c0_is   qb0     q0      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ about twice unit, as the PMOS
xmn_c0_tsf  c0_s1   c0_ckb  qb0     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ clocked keeper, small as it only holds the level
xmp_c0_tsf  c0_s1   c0_cki  qb0     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ clocked keeper, small as it only holds the level

* bit 1
xmp_c1_k1   c1_ckb  qb0     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c1_k1   c1_ckb  qb0     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c1_k2   c1_cki  c1_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c1_k2   c1_cki  c1_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c1_tm   c1_m1   c1_ckb  qb1     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c1_tm   c1_m1   c1_cki  qb1     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c1_nm  c1_m2   c1_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpb_c1_nm  c1_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmna_c1_nm  c1_m2   c1_m1   c1_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmnb_c1_nm  c1_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c1_if   c1_mf   c1_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c1_if   c1_mf   c1_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c1_tf   c1_m1   c1_cki  c1_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c1_tf   c1_m1   c1_ckb  c1_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0
xmn_c1_ts   c1_s1   c1_cki  c1_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c1_ts   c1_s1   c1_ckb  c1_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c1_ns  c1_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmpb_c1_ns  q1      c1_s1   c1_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmna_c1_ns  q1      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmnb_c1_ns  q1      c1_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c1_is   qb1     q1      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmn_c1_is   qb1     q1      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmn_c1_tsf  c1_s1   c1_ckb  qb1     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c1_tsf  c1_s1   c1_cki  qb1     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0

* bit 2
xmp_c2_k1   c2_ckb  qb1     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c2_k1   c2_ckb  qb1     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c2_k2   c2_cki  c2_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c2_k2   c2_cki  c2_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c2_tm   c2_m1   c2_ckb  qb2     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c2_tm   c2_m1   c2_cki  qb2     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c2_nm  c2_m2   c2_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpb_c2_nm  c2_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmna_c2_nm  c2_m2   c2_m1   c2_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmnb_c2_nm  c2_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c2_if   c2_mf   c2_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c2_if   c2_mf   c2_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c2_tf   c2_m1   c2_cki  c2_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c2_tf   c2_m1   c2_ckb  c2_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0
xmn_c2_ts   c2_s1   c2_cki  c2_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c2_ts   c2_s1   c2_ckb  c2_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c2_ns  c2_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmpb_c2_ns  q2      c2_s1   c2_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmna_c2_ns  q2      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmnb_c2_ns  q2      c2_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c2_is   qb2     q2      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmn_c2_is   qb2     q2      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmn_c2_tsf  c2_s1   c2_ckb  qb2     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c2_tsf  c2_s1   c2_cki  qb2     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0

* bit 3
xmp_c3_k1   c3_ckb  qb2     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c3_k1   c3_ckb  qb2     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c3_k2   c3_cki  c3_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c3_k2   c3_cki  c3_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c3_tm   c3_m1   c3_ckb  qb3     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c3_tm   c3_m1   c3_cki  qb3     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c3_nm  c3_m2   c3_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpb_c3_nm  c3_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmna_c3_nm  c3_m2   c3_m1   c3_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmnb_c3_nm  c3_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c3_if   c3_mf   c3_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c3_if   c3_mf   c3_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c3_tf   c3_m1   c3_cki  c3_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c3_tf   c3_m1   c3_ckb  c3_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0
xmn_c3_ts   c3_s1   c3_cki  c3_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c3_ts   c3_s1   c3_ckb  c3_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c3_ns  c3_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmpb_c3_ns  q3      c3_s1   c3_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmna_c3_ns  q3      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmnb_c3_ns  q3      c3_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c3_is   qb3     q3      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmn_c3_is   qb3     q3      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmn_c3_tsf  c3_s1   c3_ckb  qb3     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c3_tsf  c3_s1   c3_cki  qb3     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0

* bit 4
xmp_c4_k1   c4_ckb  qb3     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c4_k1   c4_ckb  qb3     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c4_k2   c4_cki  c4_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c4_k2   c4_cki  c4_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c4_tm   c4_m1   c4_ckb  qb4     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c4_tm   c4_m1   c4_cki  qb4     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c4_nm  c4_m2   c4_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpb_c4_nm  c4_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmna_c4_nm  c4_m2   c4_m1   c4_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmnb_c4_nm  c4_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c4_if   c4_mf   c4_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_c4_if   c4_mf   c4_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_c4_tf   c4_m1   c4_cki  c4_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c4_tf   c4_m1   c4_ckb  c4_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0
xmn_c4_ts   c4_s1   c4_cki  c4_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_c4_ts   c4_s1   c4_ckb  c4_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_c4_ns  c4_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmpb_c4_ns  q4      c4_s1   c4_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmna_c4_ns  q4      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmnb_c4_ns  q4      c4_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c4_is   qb4     q4      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as bit 0
xmn_c4_is   qb4     q4      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmn_c4_tsf  c4_s1   c4_ckb  qb4     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmp_c4_tsf  c4_s1   c4_cki  qb4     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as bit 0

* ------------------------------------------------------------------------------
* Count against k
* ------------------------------------------------------------------------------
xmp_kb0     kb0     k0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit inverter, k is static
xmn_kb0     kb0     k0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
xmn_xa0     x0      k0      q0      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ pass gate for q, unit width, one NAND input
xmp_xa0     x0      kb0     q0      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ pass gate for q, unit width, one NAND input
xmn_xb0     x0      kb0     qb0     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ pass gate for qb, as for q
xmp_xb0     x0      k0      qb0     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ pass gate for qb, as for q
xmp_kb1     kb1     k1      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_kb1     kb1     k1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_xa1     x1      k1      q1      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xa1     x1      kb1     q1      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_xb1     x1      kb1     qb1     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xb1     x1      k1      qb1     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmp_kb2     kb2     k2      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_kb2     kb2     k2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_xa2     x2      k2      q2      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xa2     x2      kb2     q2      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_xb2     x2      kb2     qb2     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xb2     x2      k2      qb2     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmp_kb3     kb3     k3      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_kb3     kb3     k3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_xa3     x3      k3      q3      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xa3     x3      kb3     q3      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_xb3     x3      kb3     qb3     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xb3     x3      k3      qb3     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmp_kb4     kb4     k4      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_kb4     kb4     k4      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as bit 0
xmn_xa4     x4      k4      q4      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xa4     x4      kb4     q4      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmn_xb4     x4      kb4     qb4     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as bit 0
xmp_xb4     x4      k4      qb4     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as bit 0
xmpa_ea     ea      x0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmpb_ea     ea      x1      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmpc_ea     ea      x2      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmna_ea     ea      x0      ea_i    vss  sg13_lv_nmos w=0.9u  l=0.13u           $ stack of three at three times the unit 0.3 um
xmnb_ea     ea_i    x1      ea_j    vss  sg13_lv_nmos w=0.9u  l=0.13u           $ stack of three at three times the unit 0.3 um
xmnc_ea     ea_j    x2      vss     vss  sg13_lv_nmos w=0.9u  l=0.13u           $ stack of three at three times the unit 0.3 um
xmpa_eb     eb      x3      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmpb_eb     eb      x4      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmna_eb     eb      x3      eb_i    vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmnb_eb     eb_i    x4      vss     vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmpa_eq     eq_i    ea      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmpb_eq     eq      eb      eq_i    vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice the unit 0.5 um
xmna_eq     eq      ea      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down, eq feeds the done flip-flop alone
xmnb_eq     eq      eb      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down

* ------------------------------------------------------------------------------
* Done
* ------------------------------------------------------------------------------
* eq is sampled half an fb cycle after the count moves, when the ripple has settled
xmp_dn_k1   dn_ckb  fbn     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmn_dn_k1   dn_ckb  fbn     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmp_dn_k2   dn_cki  dn_ckb  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmn_dn_k2   dn_cki  dn_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmn_dn_tm   dn_m1   dn_ckb  eq      vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as counter bit 0
xmp_dn_tm   dn_m1   dn_cki  eq      vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmpa_dn_nm  dn_m2   dn_m1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmpb_dn_nm  dn_m2   rst_n   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmna_dn_nm  dn_m2   dn_m1   dn_mi   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as counter bit 0
xmnb_dn_nm  dn_mi   rst_n   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as counter bit 0
xmp_dn_if   dn_mf   dn_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmn_dn_if   dn_mf   dn_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmn_dn_tf   dn_m1   dn_cki  dn_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmp_dn_tf   dn_m1   dn_ckb  dn_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as counter bit 0
xmn_dn_ts   dn_s1   dn_cki  dn_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as counter bit 0
xmp_dn_ts   dn_s1   dn_ckb  dn_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ as counter bit 0
xmpa_dn_ns  dn_si   rst     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as counter bit 0
xmpb_dn_ns  dq      dn_s1   dn_si   vdd  sg13_lv_pmos w=1u    l=0.13u           $ as counter bit 0
xmna_dn_ns  dq      rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmnb_dn_ns  dq      dn_s1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmp_dn_is   dqb     dq      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as counter bit 0
xmn_dn_is   dqb     dq      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ as counter bit 0
xmn_dn_tsf  dn_s1   dn_ckb  dqb     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ as counter bit 0
xmp_dn_tsf  dn_s1   dn_cki  dqb     vdd  sg13_lv_pmos w=0.3u  l=0.13u           $ as counter bit 0

* k = 0 slips nothing and leaves done high through reset, so the PFD is enabled as
* if the cell were absent
xmpa_kz1    kz1_i   k0      vdd     vdd  sg13_lv_pmos w=1.5u  l=0.13u           $ stack of three at three times unit, k is static
xmpb_kz1    kz1_j   k1      kz1_i   vdd  sg13_lv_pmos w=1.5u  l=0.13u           $ stack of three at three times unit
xmpc_kz1    kz1     k2      kz1_j   vdd  sg13_lv_pmos w=1.5u  l=0.13u           $ stack of three at three times unit
xmna_kz1    kz1     k0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmnb_kz1    kz1     k1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmnc_kz1    kz1     k2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmpa_kz2    kz2_i   k3      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice unit
xmpb_kz2    kz2     k4      kz2_i   vdd  sg13_lv_pmos w=1u    l=0.13u           $ stack of two at twice unit
xmna_kz2    kz2     k3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmnb_kz2    kz2     k4      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit pull-down
xmpa_kzb    kzb     kz1     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmpb_kzb    kzb     kz2     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit pull-up
xmna_kzb    kzb     kz1     kzb_i   vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmnb_kzb    kzb_i   kz2     vss     vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmp_kz      kz      kzb     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit inverter, one NOR input
xmn_kz      kz      kzb     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
xmpa_sl     sl_i    dq      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u           $ stack of two at 2 um, twice unit for the load on slip
xmpb_sl     slip    kz      sl_i    vdd  sg13_lv_pmos w=2u    l=0.13u           $ stack of two at 2 um, twice unit for the load on slip
xmna_sl     slip    dq      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ about twice unit, slip drives done and two mode NANDs
xmnb_sl     slip    kz      vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ about twice unit
xmp_dn      done    slip    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ twice unit, done runs to the restart cell and pu
xmn_dn      done    slip    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u           $ about twice unit, as the PMOS

* ------------------------------------------------------------------------------
* Modulus: N - 1 while slipping
* ------------------------------------------------------------------------------
* N = 31 drops p0, N = 30 (p0 low) raises p0 and drops p1
xmp_n0b     n0b     n0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit inverter, n0 is static
xmn_n0b     n0b     n0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u           $ unit inverter
xmpa_pu     pu      n0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit NAND
xmpb_pu     pu      done    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit NAND
xmna_pu     pu      n0      pu_i    vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmnb_pu     pu_i    done    vss     vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmpa_pv     pv      n0b     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit NAND
xmpb_pv     pv      slip    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u           $ unit NAND
xmna_pv     pv      n0b     pv_i    vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmnb_pv     pv_i    slip    vss     vss  sg13_lv_nmos w=0.6u  l=0.13u           $ stack of two at twice the unit 0.3 um
xmpa_p0     p0      pu      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ twice unit, drives the 2 um p switch of div23_hs
xmpb_p0     p0      pv      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ twice unit, drives the 2 um p switch of div23_hs
xmna_p0     p0      pu      p0_i    vss  sg13_lv_nmos w=1u    l=0.13u           $ stack of two at 1 um, to match the pull-up
xmnb_p0     p0_i    pv      vss     vss  sg13_lv_nmos w=1u    l=0.13u           $ stack of two at 1 um, to match the pull-up
xmpa_p1     p1      n0b     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as p0, drives the 2 um p switch of div23_ls
xmpb_p1     p1      slip    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u           $ as p0
xmna_p1     p1      n0b     p1_i    vss  sg13_lv_nmos w=1u    l=0.13u           $ as p0
xmnb_p1     p1_i    slip    vss     vss  sg13_lv_nmos w=1u    l=0.13u           $ as p0

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_p0   p0   vss cparasitic c=5f                                               $ wire to div23_hs
xcw_p1   p1   vss cparasitic c=5f                                               $ wire to the first div23_ls
xcw_done done vss cparasitic c=5f                                               $ wire to the restart cell
.ends slip
