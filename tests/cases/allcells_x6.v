// allcells_x6: six copies of blocks/allcells/allcells.v side by side (a larger routing and
// tap/filler test for make test; generated once from allcells.v by renaming nets per copy)
module allcells_x6 (rst_n, ack_in, a_t_0, a_f_0, b_t_0, b_f_0, s_t_0, s_f_0, c_t_0, c_f_0, ack_a_0, ack_b_0, done_0, ring_0, a_t_1, a_f_1, b_t_1, b_f_1, s_t_1, s_f_1, c_t_1, c_f_1, ack_a_1, ack_b_1, done_1, ring_1, a_t_2, a_f_2, b_t_2, b_f_2, s_t_2, s_f_2, c_t_2, c_f_2, ack_a_2, ack_b_2, done_2, ring_2, a_t_3, a_f_3, b_t_3, b_f_3, s_t_3, s_f_3, c_t_3, c_f_3, ack_a_3, ack_b_3, done_3, ring_3, a_t_4, a_f_4, b_t_4, b_f_4, s_t_4, s_f_4, c_t_4, c_f_4, ack_a_4, ack_b_4, done_4, ring_4, a_t_5, a_f_5, b_t_5, b_f_5, s_t_5, s_f_5, c_t_5, c_f_5, ack_a_5, ack_b_5, done_5, ring_5);
  input rst_n, ack_in;
  input a_t_0, a_f_0, b_t_0, b_f_0;
  output s_t_0, s_f_0, c_t_0, c_f_0, ack_a_0, ack_b_0, done_0, ring_0;
wire hi_0, lo_0, m11_0, m10_0, m01_0, m00_0, st0_0, sf0_0, ct0_0, cf0_0, cf1_0, ackn_0;
  wire ds_0, dc_0, dn_0, dn_b_0, r0_0, r1_0, r2_0, n0_0, n1_0, n2_0;

  ovtac_hv__tiehi_1 u_hi_0 (.HI(hi_0));
  ovtac_hv__tielo_1 u_lo_0 (.LO(lo_0));

  ovtac_hv__c2_1  u_m11_0 (.A(a_t_0), .B(b_t_0), .Q(m11_0));
  ovtac_hv__c2_2  u_m10_0 (.A(a_t_0), .B(b_f_0), .Q(m10_0));
  ovtac_hv__c2_4  u_m01_0 (.A(a_f_0), .B(b_t_0), .Q(m01_0));
  ovtac_hv__c2_1  u_m00_0 (.A(a_f_0), .B(b_f_0), .Q(m00_0));

  ovtac_hv__or2_1  u_st_0  (.A(m10_0), .B(m01_0), .X(st0_0));
  ovtac_hv__or2_2  u_sf_0  (.A(m11_0), .B(m00_0), .X(sf0_0));
  ovtac_hv__buf_2  u_ct_0  (.A(m11_0), .X(ct0_0));
  ovtac_hv__ao21_1 u_cf1_0 (.A1(m10_0), .A2(hi_0), .B1(m01_0), .X(cf1_0));
  ovtac_hv__ao22_1 u_cf_0  (.A1(m00_0), .A2(hi_0), .B1(cf1_0), .B2(hi_0), .X(cf0_0));

  ovtac_hv__inv_1  u_ackn_0 (.A(ack_in), .Y(ackn_0));
  ovtac_hv__c2r_1  u_qst_0 (.A(st0_0), .B(ackn_0), .RESET_B(rst_n), .Q(s_t_0));
  ovtac_hv__c2r_1  u_qsf_0 (.A(sf0_0), .B(ackn_0), .RESET_B(rst_n), .Q(s_f_0));
  ovtac_hv__c2r_2  u_qct_0 (.A(ct0_0), .B(ackn_0), .RESET_B(rst_n), .Q(c_t_0));
  ovtac_hv__c2r_2  u_qcf_0 (.A(cf0_0), .B(ackn_0), .RESET_B(rst_n), .Q(c_f_0));

  ovtac_hv__ao21_4 u_ds_0  (.A1(s_t_0), .A2(hi_0), .B1(s_f_0), .X(ds_0));
  ovtac_hv__ao22_2 u_dc_0  (.A1(c_t_0), .A2(hi_0), .B1(c_f_0), .B2(hi_0), .X(dc_0));
  ovtac_hv__ao21_2 u_dn_0  (.A1(ds_0), .A2(dc_0), .B1(lo_0), .X(dn_0));
  ovtac_hv__buf_4  u_aa_0  (.A(dn_0), .X(ack_a_0));
  ovtac_hv__inv_2  u_ab0_0 (.A(dn_0), .Y(dn_b_0));
  ovtac_hv__inv_4  u_ab1_0 (.A(dn_b_0), .Y(ack_b_0));
  ovtac_hv__c2_2   u_dn2_0 (.A(ds_0), .B(dc_0), .Q(done_0));

  ovtac_hv__c2r_1  u_r0_0 (.A(r2_0), .B(n1_0), .RESET_B(rst_n), .Q(r0_0));
  ovtac_hv__c2r_1  u_r1_0 (.A(r0_0), .B(n2_0), .RESET_B(rst_n), .Q(r1_0));
  ovtac_hv__c2r_2  u_r2_0 (.A(r1_0), .B(n0_0), .RESET_B(rst_n), .Q(r2_0));
  ovtac_hv__inv_1  u_n0_0 (.A(r0_0), .Y(n0_0));
  ovtac_hv__inv_1  u_n1_0 (.A(r1_0), .Y(n1_0));
  ovtac_hv__inv_1  u_n2_0 (.A(r2_0), .Y(n2_0));
  ovtac_hv__buf_2  u_ring_0 (.A(r1_0), .X(ring_0));

  input a_t_1, a_f_1, b_t_1, b_f_1;
  output s_t_1, s_f_1, c_t_1, c_f_1, ack_a_1, ack_b_1, done_1, ring_1;
wire hi_1, lo_1, m11_1, m10_1, m01_1, m00_1, st0_1, sf0_1, ct0_1, cf0_1, cf1_1, ackn_1;
  wire ds_1, dc_1, dn_1, dn_b_1, r0_1, r1_1, r2_1, n0_1, n1_1, n2_1;

  ovtac_hv__tiehi_1 u_hi_1 (.HI(hi_1));
  ovtac_hv__tielo_1 u_lo_1 (.LO(lo_1));

  ovtac_hv__c2_1  u_m11_1 (.A(a_t_1), .B(b_t_1), .Q(m11_1));
  ovtac_hv__c2_2  u_m10_1 (.A(a_t_1), .B(b_f_1), .Q(m10_1));
  ovtac_hv__c2_4  u_m01_1 (.A(a_f_1), .B(b_t_1), .Q(m01_1));
  ovtac_hv__c2_1  u_m00_1 (.A(a_f_1), .B(b_f_1), .Q(m00_1));

  ovtac_hv__or2_1  u_st_1  (.A(m10_1), .B(m01_1), .X(st0_1));
  ovtac_hv__or2_2  u_sf_1  (.A(m11_1), .B(m00_1), .X(sf0_1));
  ovtac_hv__buf_2  u_ct_1  (.A(m11_1), .X(ct0_1));
  ovtac_hv__ao21_1 u_cf1_1 (.A1(m10_1), .A2(hi_1), .B1(m01_1), .X(cf1_1));
  ovtac_hv__ao22_1 u_cf_1  (.A1(m00_1), .A2(hi_1), .B1(cf1_1), .B2(hi_1), .X(cf0_1));

  ovtac_hv__inv_1  u_ackn_1 (.A(ack_in), .Y(ackn_1));
  ovtac_hv__c2r_1  u_qst_1 (.A(st0_1), .B(ackn_1), .RESET_B(rst_n), .Q(s_t_1));
  ovtac_hv__c2r_1  u_qsf_1 (.A(sf0_1), .B(ackn_1), .RESET_B(rst_n), .Q(s_f_1));
  ovtac_hv__c2r_2  u_qct_1 (.A(ct0_1), .B(ackn_1), .RESET_B(rst_n), .Q(c_t_1));
  ovtac_hv__c2r_2  u_qcf_1 (.A(cf0_1), .B(ackn_1), .RESET_B(rst_n), .Q(c_f_1));

  ovtac_hv__ao21_4 u_ds_1  (.A1(s_t_1), .A2(hi_1), .B1(s_f_1), .X(ds_1));
  ovtac_hv__ao22_2 u_dc_1  (.A1(c_t_1), .A2(hi_1), .B1(c_f_1), .B2(hi_1), .X(dc_1));
  ovtac_hv__ao21_2 u_dn_1  (.A1(ds_1), .A2(dc_1), .B1(lo_1), .X(dn_1));
  ovtac_hv__buf_4  u_aa_1  (.A(dn_1), .X(ack_a_1));
  ovtac_hv__inv_2  u_ab0_1 (.A(dn_1), .Y(dn_b_1));
  ovtac_hv__inv_4  u_ab1_1 (.A(dn_b_1), .Y(ack_b_1));
  ovtac_hv__c2_2   u_dn2_1 (.A(ds_1), .B(dc_1), .Q(done_1));

  ovtac_hv__c2r_1  u_r0_1 (.A(r2_1), .B(n1_1), .RESET_B(rst_n), .Q(r0_1));
  ovtac_hv__c2r_1  u_r1_1 (.A(r0_1), .B(n2_1), .RESET_B(rst_n), .Q(r1_1));
  ovtac_hv__c2r_2  u_r2_1 (.A(r1_1), .B(n0_1), .RESET_B(rst_n), .Q(r2_1));
  ovtac_hv__inv_1  u_n0_1 (.A(r0_1), .Y(n0_1));
  ovtac_hv__inv_1  u_n1_1 (.A(r1_1), .Y(n1_1));
  ovtac_hv__inv_1  u_n2_1 (.A(r2_1), .Y(n2_1));
  ovtac_hv__buf_2  u_ring_1 (.A(r1_1), .X(ring_1));

  input a_t_2, a_f_2, b_t_2, b_f_2;
  output s_t_2, s_f_2, c_t_2, c_f_2, ack_a_2, ack_b_2, done_2, ring_2;
wire hi_2, lo_2, m11_2, m10_2, m01_2, m00_2, st0_2, sf0_2, ct0_2, cf0_2, cf1_2, ackn_2;
  wire ds_2, dc_2, dn_2, dn_b_2, r0_2, r1_2, r2_2, n0_2, n1_2, n2_2;

  ovtac_hv__tiehi_1 u_hi_2 (.HI(hi_2));
  ovtac_hv__tielo_1 u_lo_2 (.LO(lo_2));

  ovtac_hv__c2_1  u_m11_2 (.A(a_t_2), .B(b_t_2), .Q(m11_2));
  ovtac_hv__c2_2  u_m10_2 (.A(a_t_2), .B(b_f_2), .Q(m10_2));
  ovtac_hv__c2_4  u_m01_2 (.A(a_f_2), .B(b_t_2), .Q(m01_2));
  ovtac_hv__c2_1  u_m00_2 (.A(a_f_2), .B(b_f_2), .Q(m00_2));

  ovtac_hv__or2_1  u_st_2  (.A(m10_2), .B(m01_2), .X(st0_2));
  ovtac_hv__or2_2  u_sf_2  (.A(m11_2), .B(m00_2), .X(sf0_2));
  ovtac_hv__buf_2  u_ct_2  (.A(m11_2), .X(ct0_2));
  ovtac_hv__ao21_1 u_cf1_2 (.A1(m10_2), .A2(hi_2), .B1(m01_2), .X(cf1_2));
  ovtac_hv__ao22_1 u_cf_2  (.A1(m00_2), .A2(hi_2), .B1(cf1_2), .B2(hi_2), .X(cf0_2));

  ovtac_hv__inv_1  u_ackn_2 (.A(ack_in), .Y(ackn_2));
  ovtac_hv__c2r_1  u_qst_2 (.A(st0_2), .B(ackn_2), .RESET_B(rst_n), .Q(s_t_2));
  ovtac_hv__c2r_1  u_qsf_2 (.A(sf0_2), .B(ackn_2), .RESET_B(rst_n), .Q(s_f_2));
  ovtac_hv__c2r_2  u_qct_2 (.A(ct0_2), .B(ackn_2), .RESET_B(rst_n), .Q(c_t_2));
  ovtac_hv__c2r_2  u_qcf_2 (.A(cf0_2), .B(ackn_2), .RESET_B(rst_n), .Q(c_f_2));

  ovtac_hv__ao21_4 u_ds_2  (.A1(s_t_2), .A2(hi_2), .B1(s_f_2), .X(ds_2));
  ovtac_hv__ao22_2 u_dc_2  (.A1(c_t_2), .A2(hi_2), .B1(c_f_2), .B2(hi_2), .X(dc_2));
  ovtac_hv__ao21_2 u_dn_2  (.A1(ds_2), .A2(dc_2), .B1(lo_2), .X(dn_2));
  ovtac_hv__buf_4  u_aa_2  (.A(dn_2), .X(ack_a_2));
  ovtac_hv__inv_2  u_ab0_2 (.A(dn_2), .Y(dn_b_2));
  ovtac_hv__inv_4  u_ab1_2 (.A(dn_b_2), .Y(ack_b_2));
  ovtac_hv__c2_2   u_dn2_2 (.A(ds_2), .B(dc_2), .Q(done_2));

  ovtac_hv__c2r_1  u_r0_2 (.A(r2_2), .B(n1_2), .RESET_B(rst_n), .Q(r0_2));
  ovtac_hv__c2r_1  u_r1_2 (.A(r0_2), .B(n2_2), .RESET_B(rst_n), .Q(r1_2));
  ovtac_hv__c2r_2  u_r2_2 (.A(r1_2), .B(n0_2), .RESET_B(rst_n), .Q(r2_2));
  ovtac_hv__inv_1  u_n0_2 (.A(r0_2), .Y(n0_2));
  ovtac_hv__inv_1  u_n1_2 (.A(r1_2), .Y(n1_2));
  ovtac_hv__inv_1  u_n2_2 (.A(r2_2), .Y(n2_2));
  ovtac_hv__buf_2  u_ring_2 (.A(r1_2), .X(ring_2));

  input a_t_3, a_f_3, b_t_3, b_f_3;
  output s_t_3, s_f_3, c_t_3, c_f_3, ack_a_3, ack_b_3, done_3, ring_3;
wire hi_3, lo_3, m11_3, m10_3, m01_3, m00_3, st0_3, sf0_3, ct0_3, cf0_3, cf1_3, ackn_3;
  wire ds_3, dc_3, dn_3, dn_b_3, r0_3, r1_3, r2_3, n0_3, n1_3, n2_3;

  ovtac_hv__tiehi_1 u_hi_3 (.HI(hi_3));
  ovtac_hv__tielo_1 u_lo_3 (.LO(lo_3));

  ovtac_hv__c2_1  u_m11_3 (.A(a_t_3), .B(b_t_3), .Q(m11_3));
  ovtac_hv__c2_2  u_m10_3 (.A(a_t_3), .B(b_f_3), .Q(m10_3));
  ovtac_hv__c2_4  u_m01_3 (.A(a_f_3), .B(b_t_3), .Q(m01_3));
  ovtac_hv__c2_1  u_m00_3 (.A(a_f_3), .B(b_f_3), .Q(m00_3));

  ovtac_hv__or2_1  u_st_3  (.A(m10_3), .B(m01_3), .X(st0_3));
  ovtac_hv__or2_2  u_sf_3  (.A(m11_3), .B(m00_3), .X(sf0_3));
  ovtac_hv__buf_2  u_ct_3  (.A(m11_3), .X(ct0_3));
  ovtac_hv__ao21_1 u_cf1_3 (.A1(m10_3), .A2(hi_3), .B1(m01_3), .X(cf1_3));
  ovtac_hv__ao22_1 u_cf_3  (.A1(m00_3), .A2(hi_3), .B1(cf1_3), .B2(hi_3), .X(cf0_3));

  ovtac_hv__inv_1  u_ackn_3 (.A(ack_in), .Y(ackn_3));
  ovtac_hv__c2r_1  u_qst_3 (.A(st0_3), .B(ackn_3), .RESET_B(rst_n), .Q(s_t_3));
  ovtac_hv__c2r_1  u_qsf_3 (.A(sf0_3), .B(ackn_3), .RESET_B(rst_n), .Q(s_f_3));
  ovtac_hv__c2r_2  u_qct_3 (.A(ct0_3), .B(ackn_3), .RESET_B(rst_n), .Q(c_t_3));
  ovtac_hv__c2r_2  u_qcf_3 (.A(cf0_3), .B(ackn_3), .RESET_B(rst_n), .Q(c_f_3));

  ovtac_hv__ao21_4 u_ds_3  (.A1(s_t_3), .A2(hi_3), .B1(s_f_3), .X(ds_3));
  ovtac_hv__ao22_2 u_dc_3  (.A1(c_t_3), .A2(hi_3), .B1(c_f_3), .B2(hi_3), .X(dc_3));
  ovtac_hv__ao21_2 u_dn_3  (.A1(ds_3), .A2(dc_3), .B1(lo_3), .X(dn_3));
  ovtac_hv__buf_4  u_aa_3  (.A(dn_3), .X(ack_a_3));
  ovtac_hv__inv_2  u_ab0_3 (.A(dn_3), .Y(dn_b_3));
  ovtac_hv__inv_4  u_ab1_3 (.A(dn_b_3), .Y(ack_b_3));
  ovtac_hv__c2_2   u_dn2_3 (.A(ds_3), .B(dc_3), .Q(done_3));

  ovtac_hv__c2r_1  u_r0_3 (.A(r2_3), .B(n1_3), .RESET_B(rst_n), .Q(r0_3));
  ovtac_hv__c2r_1  u_r1_3 (.A(r0_3), .B(n2_3), .RESET_B(rst_n), .Q(r1_3));
  ovtac_hv__c2r_2  u_r2_3 (.A(r1_3), .B(n0_3), .RESET_B(rst_n), .Q(r2_3));
  ovtac_hv__inv_1  u_n0_3 (.A(r0_3), .Y(n0_3));
  ovtac_hv__inv_1  u_n1_3 (.A(r1_3), .Y(n1_3));
  ovtac_hv__inv_1  u_n2_3 (.A(r2_3), .Y(n2_3));
  ovtac_hv__buf_2  u_ring_3 (.A(r1_3), .X(ring_3));

  input a_t_4, a_f_4, b_t_4, b_f_4;
  output s_t_4, s_f_4, c_t_4, c_f_4, ack_a_4, ack_b_4, done_4, ring_4;
wire hi_4, lo_4, m11_4, m10_4, m01_4, m00_4, st0_4, sf0_4, ct0_4, cf0_4, cf1_4, ackn_4;
  wire ds_4, dc_4, dn_4, dn_b_4, r0_4, r1_4, r2_4, n0_4, n1_4, n2_4;

  ovtac_hv__tiehi_1 u_hi_4 (.HI(hi_4));
  ovtac_hv__tielo_1 u_lo_4 (.LO(lo_4));

  ovtac_hv__c2_1  u_m11_4 (.A(a_t_4), .B(b_t_4), .Q(m11_4));
  ovtac_hv__c2_2  u_m10_4 (.A(a_t_4), .B(b_f_4), .Q(m10_4));
  ovtac_hv__c2_4  u_m01_4 (.A(a_f_4), .B(b_t_4), .Q(m01_4));
  ovtac_hv__c2_1  u_m00_4 (.A(a_f_4), .B(b_f_4), .Q(m00_4));

  ovtac_hv__or2_1  u_st_4  (.A(m10_4), .B(m01_4), .X(st0_4));
  ovtac_hv__or2_2  u_sf_4  (.A(m11_4), .B(m00_4), .X(sf0_4));
  ovtac_hv__buf_2  u_ct_4  (.A(m11_4), .X(ct0_4));
  ovtac_hv__ao21_1 u_cf1_4 (.A1(m10_4), .A2(hi_4), .B1(m01_4), .X(cf1_4));
  ovtac_hv__ao22_1 u_cf_4  (.A1(m00_4), .A2(hi_4), .B1(cf1_4), .B2(hi_4), .X(cf0_4));

  ovtac_hv__inv_1  u_ackn_4 (.A(ack_in), .Y(ackn_4));
  ovtac_hv__c2r_1  u_qst_4 (.A(st0_4), .B(ackn_4), .RESET_B(rst_n), .Q(s_t_4));
  ovtac_hv__c2r_1  u_qsf_4 (.A(sf0_4), .B(ackn_4), .RESET_B(rst_n), .Q(s_f_4));
  ovtac_hv__c2r_2  u_qct_4 (.A(ct0_4), .B(ackn_4), .RESET_B(rst_n), .Q(c_t_4));
  ovtac_hv__c2r_2  u_qcf_4 (.A(cf0_4), .B(ackn_4), .RESET_B(rst_n), .Q(c_f_4));

  ovtac_hv__ao21_4 u_ds_4  (.A1(s_t_4), .A2(hi_4), .B1(s_f_4), .X(ds_4));
  ovtac_hv__ao22_2 u_dc_4  (.A1(c_t_4), .A2(hi_4), .B1(c_f_4), .B2(hi_4), .X(dc_4));
  ovtac_hv__ao21_2 u_dn_4  (.A1(ds_4), .A2(dc_4), .B1(lo_4), .X(dn_4));
  ovtac_hv__buf_4  u_aa_4  (.A(dn_4), .X(ack_a_4));
  ovtac_hv__inv_2  u_ab0_4 (.A(dn_4), .Y(dn_b_4));
  ovtac_hv__inv_4  u_ab1_4 (.A(dn_b_4), .Y(ack_b_4));
  ovtac_hv__c2_2   u_dn2_4 (.A(ds_4), .B(dc_4), .Q(done_4));

  ovtac_hv__c2r_1  u_r0_4 (.A(r2_4), .B(n1_4), .RESET_B(rst_n), .Q(r0_4));
  ovtac_hv__c2r_1  u_r1_4 (.A(r0_4), .B(n2_4), .RESET_B(rst_n), .Q(r1_4));
  ovtac_hv__c2r_2  u_r2_4 (.A(r1_4), .B(n0_4), .RESET_B(rst_n), .Q(r2_4));
  ovtac_hv__inv_1  u_n0_4 (.A(r0_4), .Y(n0_4));
  ovtac_hv__inv_1  u_n1_4 (.A(r1_4), .Y(n1_4));
  ovtac_hv__inv_1  u_n2_4 (.A(r2_4), .Y(n2_4));
  ovtac_hv__buf_2  u_ring_4 (.A(r1_4), .X(ring_4));

  input a_t_5, a_f_5, b_t_5, b_f_5;
  output s_t_5, s_f_5, c_t_5, c_f_5, ack_a_5, ack_b_5, done_5, ring_5;
wire hi_5, lo_5, m11_5, m10_5, m01_5, m00_5, st0_5, sf0_5, ct0_5, cf0_5, cf1_5, ackn_5;
  wire ds_5, dc_5, dn_5, dn_b_5, r0_5, r1_5, r2_5, n0_5, n1_5, n2_5;

  ovtac_hv__tiehi_1 u_hi_5 (.HI(hi_5));
  ovtac_hv__tielo_1 u_lo_5 (.LO(lo_5));

  ovtac_hv__c2_1  u_m11_5 (.A(a_t_5), .B(b_t_5), .Q(m11_5));
  ovtac_hv__c2_2  u_m10_5 (.A(a_t_5), .B(b_f_5), .Q(m10_5));
  ovtac_hv__c2_4  u_m01_5 (.A(a_f_5), .B(b_t_5), .Q(m01_5));
  ovtac_hv__c2_1  u_m00_5 (.A(a_f_5), .B(b_f_5), .Q(m00_5));

  ovtac_hv__or2_1  u_st_5  (.A(m10_5), .B(m01_5), .X(st0_5));
  ovtac_hv__or2_2  u_sf_5  (.A(m11_5), .B(m00_5), .X(sf0_5));
  ovtac_hv__buf_2  u_ct_5  (.A(m11_5), .X(ct0_5));
  ovtac_hv__ao21_1 u_cf1_5 (.A1(m10_5), .A2(hi_5), .B1(m01_5), .X(cf1_5));
  ovtac_hv__ao22_1 u_cf_5  (.A1(m00_5), .A2(hi_5), .B1(cf1_5), .B2(hi_5), .X(cf0_5));

  ovtac_hv__inv_1  u_ackn_5 (.A(ack_in), .Y(ackn_5));
  ovtac_hv__c2r_1  u_qst_5 (.A(st0_5), .B(ackn_5), .RESET_B(rst_n), .Q(s_t_5));
  ovtac_hv__c2r_1  u_qsf_5 (.A(sf0_5), .B(ackn_5), .RESET_B(rst_n), .Q(s_f_5));
  ovtac_hv__c2r_2  u_qct_5 (.A(ct0_5), .B(ackn_5), .RESET_B(rst_n), .Q(c_t_5));
  ovtac_hv__c2r_2  u_qcf_5 (.A(cf0_5), .B(ackn_5), .RESET_B(rst_n), .Q(c_f_5));

  ovtac_hv__ao21_4 u_ds_5  (.A1(s_t_5), .A2(hi_5), .B1(s_f_5), .X(ds_5));
  ovtac_hv__ao22_2 u_dc_5  (.A1(c_t_5), .A2(hi_5), .B1(c_f_5), .B2(hi_5), .X(dc_5));
  ovtac_hv__ao21_2 u_dn_5  (.A1(ds_5), .A2(dc_5), .B1(lo_5), .X(dn_5));
  ovtac_hv__buf_4  u_aa_5  (.A(dn_5), .X(ack_a_5));
  ovtac_hv__inv_2  u_ab0_5 (.A(dn_5), .Y(dn_b_5));
  ovtac_hv__inv_4  u_ab1_5 (.A(dn_b_5), .Y(ack_b_5));
  ovtac_hv__c2_2   u_dn2_5 (.A(ds_5), .B(dc_5), .Q(done_5));

  ovtac_hv__c2r_1  u_r0_5 (.A(r2_5), .B(n1_5), .RESET_B(rst_n), .Q(r0_5));
  ovtac_hv__c2r_1  u_r1_5 (.A(r0_5), .B(n2_5), .RESET_B(rst_n), .Q(r1_5));
  ovtac_hv__c2r_2  u_r2_5 (.A(r1_5), .B(n0_5), .RESET_B(rst_n), .Q(r2_5));
  ovtac_hv__inv_1  u_n0_5 (.A(r0_5), .Y(n0_5));
  ovtac_hv__inv_1  u_n1_5 (.A(r1_5), .Y(n1_5));
  ovtac_hv__inv_1  u_n2_5 (.A(r2_5), .Y(n2_5));
  ovtac_hv__buf_2  u_ring_5 (.A(r1_5), .X(ring_5));

endmodule