* ------------------------------------------------------------------------------
* restart.spice    restart retiming, trimmed release, ref_pfd replica, arbiter
* ------------------------------------------------------------------------------
.subckt restart ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd done vdd vss

* ------------------------------------------------------------------------------
* Request synchroniser
* ------------------------------------------------------------------------------
* reset is asserted at once by req low and released through two flip-flops
xmp_rqb     reqb    req     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rqb     reqb    req     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rqn     reqn    reqb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rqn     reqn    reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sa_c1   sa_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sa_c1   sa_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sa_c2   sa_cki  sa_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sa_c2   sa_cki  sa_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_sa_tm   sa_m1   sa_ckb  vdd     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sa_tm   sa_m1   sa_cki  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_sa_nm  sa_m2   sa_m1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_sa_nm  sa_m2   reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_sa_nm  sa_m2   sa_m1   sa_nm_i vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_sa_nm  sa_nm_i reqn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_sa_if   sa_mf   sa_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_sa_if   sa_mf   sa_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_sa_tf   sa_m1   sa_cki  sa_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_sa_tf   sa_m1   sa_ckb  sa_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_sa_ts   sa_s1   sa_cki  sa_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sa_ts   sa_s1   sa_ckb  sa_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_sa_ns  sa_ns_i reqb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_sa_ns  sync1   sa_s1   sa_ns_i vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_sa_ns  sync1   reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_sa_ns  sync1   sa_s1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sa_is   sa_sf   sync1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_sa_is   sa_sf   sync1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_sa_tsf  sa_s1   sa_ckb  sa_sf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_sa_tsf  sa_s1   sa_cki  sa_sf   vdd  sg13_lv_pmos w=0.3u  l=0.13u

xmp_sb_c1   sb_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sb_c1   sb_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sb_c2   sb_cki  sb_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sb_c2   sb_cki  sb_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_sb_tm   sb_m1   sb_ckb  sync1   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sb_tm   sb_m1   sb_cki  sync1   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_sb_nm  sb_m2   sb_m1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_sb_nm  sb_m2   reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_sb_nm  sb_m2   sb_m1   sb_nm_i vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_sb_nm  sb_nm_i reqn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_sb_if   sb_mf   sb_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_sb_if   sb_mf   sb_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_sb_tf   sb_m1   sb_cki  sb_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_sb_tf   sb_m1   sb_ckb  sb_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_sb_ts   sb_s1   sb_cki  sb_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sb_ts   sb_s1   sb_ckb  sb_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_sb_ns  sb_ns_i reqb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_sb_ns  sync2   sb_s1   sb_ns_i vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_sb_ns  sync2   reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_sb_ns  sync2   sb_s1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sb_is   sb_sf   sync2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_sb_is   sb_sf   sync2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_sb_tsf  sb_s1   sb_ckb  sb_sf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_sb_tsf  sb_s1   sb_cki  sb_sf   vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Release flip-flop and trimmed delay
* ------------------------------------------------------------------------------
xmp_rl_c1   rl_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rl_c1   rl_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rl_c2   rl_cki  rl_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rl_c2   rl_cki  rl_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_rl_tm   rl_m1   rl_ckb  sync2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rl_tm   rl_m1   rl_cki  sync2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_rl_nm  rl_m2   rl_m1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_rl_nm  rl_m2   reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_rl_nm  rl_m2   rl_m1   rl_nm_i vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_rl_nm  rl_nm_i reqn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_rl_if   rl_mf   rl_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rl_if   rl_mf   rl_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_rl_tf   rl_m1   rl_cki  rl_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rl_tf   rl_m1   rl_ckb  rl_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_rl_ts   rl_s1   rl_cki  rl_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rl_ts   rl_s1   rl_ckb  rl_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_rl_ns  rl_ns_i reqb    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_rl_ns  rel     rl_s1   rl_ns_i vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_rl_ns  rel     reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_rl_ns  rel     rl_s1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rl_is   rl_sf   rel     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rl_is   rl_sf   rel     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_rl_tsf  rl_s1   rl_ckb  rl_sf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rl_tsf  rl_s1   rl_cki  rl_sf   vdd  sg13_lv_pmos w=0.3u  l=0.13u

* pass gates, not NMOS switches: a cap charged through an NMOS switch for a long time
* slowed the release edge by 47 ps against the replica, which toggles every cycle
xmp_tb0     t0b     t0      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_tb0     t0b     t0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_tb1     t1b     t1      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_tb1     t1b     t1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_tb2     t2b     t2      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_tb2     t2b     t2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_tb3     t3b     t3      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_tb3     t3b     t3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_tb4     t4b     t4      vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_tb4     t4b     t4      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_tr_a    tr_d    rel     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u          $ drive sets the step
xmn_tr_a    tr_d    rel     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u
xms_tr0     tr_c0   t0      tr_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=1      $ unit about 5 ps at tt, 4 ps at ff_m40
xmt_tr0     tr_c0   t0b     tr_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=1
xmc_tr0     vss     tr_c0   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=1
xms_tr1     tr_c1   t1      tr_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=2
xmt_tr1     tr_c1   t1b     tr_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=2
xmc_tr1     vss     tr_c1   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=2
xms_tr2     tr_c2   t2      tr_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=4
xmt_tr2     tr_c2   t2b     tr_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=4
xmc_tr2     vss     tr_c2   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=4
xms_tr3     tr_c3   t3      tr_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=8
xmt_tr3     tr_c3   t3b     tr_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=8
xmc_tr3     vss     tr_c3   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=8
xms_tr4     tr_c4   t4      tr_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=16
xmt_tr4     tr_c4   t4b     tr_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=16
xmc_tr4     vss     tr_c4   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=16
xmp_tr_b    rel_d   tr_d    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_tr_b    rel_d   tr_d    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u

* start and div_rst leave through two matched stages, an inverter pair and a pass gate with an inverter
xmp_st1     st_n    rel_d   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_st1     st_n    rel_d   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_st2     start   st_n    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u          $ drives the VCO start line
xmn_st2     start   st_n    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmn_dr1     dr_p    vdd     rel_d   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_dr1     dr_p    vss     rel_d   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmp_dr2     div_rst dr_p    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_dr2     div_rst dr_p    vss     vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* ref_pfd replica
* ------------------------------------------------------------------------------
* same flip-flop, delay line at code 16 and output stages; the flip-flop is reset for a
* short time after each falling ref edge so that every rising edge takes the clock-to-Q path
xmp_rp1     rp_n1   ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u          $ seven stages set the reset width
xmn_rp1     rp_n1   ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rp2     rp_n2   rp_n1   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp2     rp_n2   rp_n1   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rp3     rp_n3   rp_n2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp3     rp_n3   rp_n2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rp4     rp_n4   rp_n3   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp4     rp_n4   rp_n3   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rp5     rp_n5   rp_n4   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp5     rp_n5   rp_n4   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rp6     rp_n6   rp_n5   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp6     rp_n6   rp_n5   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rp7     rp_n7   rp_n6   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rp7     rp_n7   rp_n6   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmpa_rpr    rpr_i   ref     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_rpr    rp_rst  rp_n7   rpr_i   vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_rpr    rp_rst  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_rpr    rp_rst  rp_n7   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rprn    rp_rstn rp_rst  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rprn    rp_rstn rp_rst  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rr_c1   rr_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rr_c1   rr_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rr_c2   rr_cki  rr_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rr_c2   rr_cki  rr_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_rr_tm   rr_m1   rr_ckb  vdd     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rr_tm   rr_m1   rr_cki  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_rr_nm  rr_m2   rr_m1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_rr_nm  rr_m2   rp_rstn vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_rr_nm  rr_m2   rr_m1   rr_nm_i vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_rr_nm  rr_nm_i rp_rstn vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_rr_if   rr_mf   rr_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rr_if   rr_mf   rr_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_rr_tf   rr_m1   rr_cki  rr_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rr_tf   rr_m1   rr_ckb  rr_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_rr_ts   rr_s1   rr_cki  rr_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rr_ts   rr_s1   rr_ckb  rr_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_rr_ns  rr_ns_i rp_rst  vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_rr_ns  rep     rr_s1   rr_ns_i vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_rr_ns  rep     rp_rst  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_rr_ns  rep     rr_s1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rr_is   rr_sf   rep     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rr_is   rr_sf   rep     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_rr_tsf  rr_s1   rr_ckb  rr_sf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rr_tsf  rr_s1   rr_cki  rr_sf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
* rel also feeds the pfd_en flip-flop; the same input gate and load sit on rep, and the
* load is grounded between samples as pe_m1 is before a release (rep led by 21 ps otherwise)
xmn_rrd     rep_m1  pe_cki  rep     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rrd     rep_m1  pe_ckb  rep     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_rrf     rep_m1  pe_ckb  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_rrf     rep_m1  pe_cki  vss     vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmpa_rrdn   rep_m2  rep_m1  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_rrdn   rep_m2  vdd     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_rrdn   rep_m2  rep_m1  rrdn_i  vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_rrdn   rrdn_i  vdd     vss     vss  sg13_lv_nmos w=1u    l=0.13u

xmp_tm_a    tm_d    rep     vdd     vdd  sg13_lv_pmos w=3u    l=0.13u          $ drive sets the step
xmn_tm_a    tm_d    rep     vss     vss  sg13_lv_nmos w=1.5u  l=0.13u
xms_tm0     tm_c0   vss     tm_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=1      $ unit about 5 ps at tt, 4 ps at ff_m40
xmt_tm0     tm_c0   vdd     tm_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=1
xmc_tm0     vss     tm_c0   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=1
xms_tm1     tm_c1   vss     tm_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=2
xmt_tm1     tm_c1   vdd     tm_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=2
xmc_tm1     vss     tm_c1   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=2
xms_tm2     tm_c2   vss     tm_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=4
xmt_tm2     tm_c2   vdd     tm_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=4
xmc_tm2     vss     tm_c2   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=4
xms_tm3     tm_c3   vss     tm_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=8
xmt_tm3     tm_c3   vdd     tm_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=8
xmc_tm3     vss     tm_c3   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=8
xms_tm4     tm_c4   vdd     tm_d    vss  sg13_lv_nmos w=0.5u  l=0.13u m=16
xmt_tm4     tm_c4   vss     tm_d    vdd  sg13_lv_pmos w=0.5u  l=0.13u m=16
xmc_tm4     vss     tm_c4   vss     vss  sg13_lv_nmos w=1.25u l=0.13u m=16
xmp_tm_b    rep_d   tm_d    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_tm_b    rep_d   tm_d    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u

xmp_rs1     rs_n    rep_d   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_rs1     rs_n    rep_d   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rs2     ref_pfd rs_n    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_rs2     ref_pfd rs_n    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmn_rd1     rd_p    vdd     rep_d   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_rd1     rd_p    vss     rep_d   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmp_rd2     rd_out  rd_p    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_rd2     rd_out  rd_p    vss     vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* PFD enable on the falling ref edge
* ------------------------------------------------------------------------------
* done comes from the slip counter in the fb domain, so two flip-flops on the falling
* ref edge take it over; until the second is set the enable flip-flop is held reset
xmp_sd_c1   sd_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sd_c1   sd_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_sd_c2   sd_cki  sd_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_sd_c2   sd_cki  sd_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_ds1_tm  ds1_m1  sd_cki  done    vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds1_tm  ds1_m1  sd_ckb  done    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_ds1_nm ds1_m2  ds1_m1  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ds1_nm ds1_m2  reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ds1_nm ds1_m2  ds1_m1  ds1_ni  vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_ds1_nm ds1_ni  reqn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_ds1_if  ds1_mf  ds1_m2  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_ds1_if  ds1_mf  ds1_m2  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_ds1_tf  ds1_m1  sd_ckb  ds1_mf  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_ds1_tf  ds1_m1  sd_cki  ds1_mf  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_ds1_ts  ds1_s1  sd_ckb  ds1_m2  vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds1_ts  ds1_s1  sd_cki  ds1_m2  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_ds1_ns ds1_si  reqb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ds1_ns sd1     ds1_s1  ds1_si  vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ds1_ns sd1     reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_ds1_ns sd1     ds1_s1  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds1_is  ds1_sf  sd1     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_ds1_is  ds1_sf  sd1     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_ds1_tsf ds1_s1  sd_cki  ds1_sf  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_ds1_tsf ds1_s1  sd_ckb  ds1_sf  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_ds2_tm  ds2_m1  sd_cki  sd1     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds2_tm  ds2_m1  sd_ckb  sd1     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_ds2_nm ds2_m2  ds2_m1  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ds2_nm ds2_m2  reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ds2_nm ds2_m2  ds2_m1  ds2_ni  vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_ds2_nm ds2_ni  reqn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_ds2_if  ds2_mf  ds2_m2  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_ds2_if  ds2_mf  ds2_m2  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_ds2_tf  ds2_m1  sd_ckb  ds2_mf  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_ds2_tf  ds2_m1  sd_cki  ds2_mf  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_ds2_ts  ds2_s1  sd_ckb  ds2_m2  vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds2_ts  ds2_s1  sd_cki  ds2_m2  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_ds2_ns ds2_si  reqb    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ds2_ns sd2     ds2_s1  ds2_si  vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ds2_ns sd2     reqb    vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_ds2_ns sd2     ds2_s1  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_ds2_is  ds2_sf  sd2     vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_ds2_is  ds2_sf  sd2     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_ds2_tsf ds2_s1  sd_cki  ds2_sf  vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_ds2_tsf ds2_s1  sd_ckb  ds2_sf  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmpa_per    pe_rb   reqn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_per    pe_rb   sd2     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_per    pe_rb   reqn    per_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_per    per_i   sd2     vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_pern    pe_rn   pe_rb   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_pern    pe_rn   pe_rb   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_pe_c1   pe_ckb  ref     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_pe_c1   pe_ckb  ref     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_pe_c2   pe_cki  pe_ckb  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_pe_c2   pe_cki  pe_ckb  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmn_pe_tm   pe_m1   pe_cki  rel     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_pe_tm   pe_m1   pe_ckb  rel     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_pe_nm  pe_m2   pe_m1   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_pe_nm  pe_m2   pe_rn   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_pe_nm  pe_m2   pe_m1   pe_nm_i vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_pe_nm  pe_nm_i pe_rn   vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_pe_if   pe_mf   pe_m2   vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_pe_if   pe_mf   pe_m2   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_pe_tf   pe_m1   pe_ckb  pe_mf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_pe_tf   pe_m1   pe_cki  pe_mf   vdd  sg13_lv_pmos w=0.3u  l=0.13u
xmn_pe_ts   pe_s1   pe_ckb  pe_m2   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_pe_ts   pe_s1   pe_cki  pe_m2   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_pe_ns  pe_ns_i pe_rb   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_pe_ns  pfd_en  pe_s1   pe_ns_i vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_pe_ns  pfd_en  pe_rb   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_pe_ns  pfd_en  pe_s1   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_pe_is   pe_sf   pfd_en  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_pe_is   pe_sf   pfd_en  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmn_pe_tsf  pe_s1   pe_cki  pe_sf   vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_pe_tsf  pe_s1   pe_ckb  pe_sf   vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Arbiter
* ------------------------------------------------------------------------------
* the first up and dn edges after pfd_en are latched, and a NAND mutex then compares the
* two levels, so it may take as long as it needs to resolve a few-ps race; a mutex on the
* PFD pulses themselves lost 5 ps races when the pulses ended before it had settled
xmp_peb     pfd_enb pfd_en  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_peb     pfd_enb pfd_en  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_s2b     sync2b  sync2   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_s2b     sync2b  sync2   vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
* clear from the synchronised request until pfd_en, so early holds through standby
xmpa_clr    clr_i   sync2b  vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmpb_clr    clr     pfd_en  clr_i   vdd  sg13_lv_pmos w=2u    l=0.13u
xmna_clr    clr     sync2b  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmnb_clr    clr     pfd_en  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_clrb    clr_n   clr     vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_clrb    clr_n   clr     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmpa_gu     up_sn   up      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_gu     up_sn   pfd_en  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_gu     up_sn   up      gu_i    vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_gu     gu_i    pfd_en  vss     vss  sg13_lv_nmos w=1u    l=0.13u
* up reaches its latch two delay-line units after dn, so that early changes at the loop's
* lock point rather than at zero skew, and the skew follows the trim step over corners
xmp_sku1    up_sk1  up_sn   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_sku1    up_sk1  up_sn   vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_sku2    up_sk   up_sk1  vdd     vdd  sg13_lv_pmos w=4.5u  l=0.13u          $ 1.5 times the line's drive
xmn_sku2    up_sk   up_sk1  vss     vss  sg13_lv_nmos w=2.25u l=0.13u
xms_sku0    up_kc0  vdd     up_sk   vss  sg13_lv_nmos w=0.5u  l=0.13u          $ delay-line units, switched in
xmt_sku0    up_kc0  vss     up_sk   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmc_sku0    vss     up_kc0  vss     vss  sg13_lv_nmos w=1.25u l=0.13u
xms_sku1    up_kc1  vdd     up_sk   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmt_sku1    up_kc1  vss     up_sk   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmc_sku1    vss     up_kc1  vss     vss  sg13_lv_nmos w=1.25u l=0.13u
xmpa_lu1    up_q    up_sk   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_lu1    up_q    up_qb   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_lu1    up_q    up_sk   lu1_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_lu1    lu1_i   up_qb   vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmpa_lu2    up_qb   clr_n   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_lu2    up_qb   up_q    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_lu2    up_qb   clr_n   lu2_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_lu2    lu2_i   up_q    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmpa_gd     dn_sn   dn      vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_gd     dn_sn   pfd_en  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_gd     dn_sn   dn      gd_i    vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_gd     gd_i    pfd_en  vss     vss  sg13_lv_nmos w=1u    l=0.13u
* the same stages on dn, with the units' switches held off and their far side grounded
xmp_skd1    dn_sk1  dn_sn   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_skd1    dn_sk1  dn_sn   vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmp_skd2    dn_sk   dn_sk1  vdd     vdd  sg13_lv_pmos w=4.5u  l=0.13u
xmn_skd2    dn_sk   dn_sk1  vss     vss  sg13_lv_nmos w=2.25u l=0.13u
xms_skd0    vss     vss     dn_sk   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmt_skd0    vss     vdd     dn_sk   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xms_skd1    vss     vss     dn_sk   vss  sg13_lv_nmos w=0.5u  l=0.13u
xmt_skd1    vss     vdd     dn_sk   vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmpa_ld1    dn_q    dn_sk   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ld1    dn_q    dn_qb   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ld1    dn_q    dn_sk   ld1_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_ld1    ld1_i   dn_qb   vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmpa_ld2    dn_qb   clr_n   vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_ld2    dn_qb   dn_q    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_ld2    dn_qb   clr_n   ld2_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_ld2    ld2_i   dn_q    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmpa_mxu    g_up    up_q    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_mxu    g_up    g_dn    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_mxu    g_up    up_q    mxu_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_mxu    mxu_i   g_dn    vss     vss  sg13_lv_nmos w=1u    l=0.13u
xmpa_mxd    g_dn    dn_q    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmpb_mxd    g_dn    g_up    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmna_mxd    g_dn    dn_q    mxd_i   vss  sg13_lv_nmos w=1u    l=0.13u
xmnb_mxd    mxd_i   g_up    vss     vss  sg13_lv_nmos w=1u    l=0.13u
* early is taken from the fb side: dn_won is high when the first fb edge after pfd_en
* reached the PFD before ref_pfd
xmp_eo1     dn_won  g_dn    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_eo1     dn_won  g_dn    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_eo2     early_n dn_won  vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_eo2     early_n dn_won  vss     vss  sg13_lv_nmos w=0.5u  l=0.13u
xmp_eo3     early   early_n vdd     vdd  sg13_lv_pmos w=2u    l=0.13u
xmn_eo3     early   early_n vss     vss  sg13_lv_nmos w=1u    l=0.13u
* same load on g_up as on g_dn
xmp_eb1     up_won  g_up    vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
xmn_eb1     up_won  g_up    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u
xmp_eb2     up_won_n up_won vdd     vdd  sg13_lv_pmos w=1u    l=0.13u
xmn_eb2     up_won_n up_won vss     vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_start    start    vss cparasitic c=5f
xcw_div_rst  div_rst  vss cparasitic c=5f
xcw_pfd_en   pfd_en   vss cparasitic c=5f
xcw_early    early    vss cparasitic c=5f
xcw_ref_pfd  ref_pfd  vss cparasitic c=5f
xcw_rd       rd_out   vss cparasitic c=5f                 $ replica of the div_rst load
.ends restart
