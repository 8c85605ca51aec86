// allcells: every logic cell of ovtac_hv at every drive, in a few dual-rail 4-phase stages.
//  - a DIMS half adder: four C2 minterms of the dual-rail inputs a, b; OR2/AO21/AO22 merge them
//    into dual-rail sum s and carry c;
//  - a WCHB output register: one C2R per rail, acknowledged by the (inverted) output ack;
//  - completion: per-pair OR-like merges and a C2, buffered back as the input acknowledges;
//  - a three-stage Muller ring of C2R and inverters (a free-running handshake loop);
//  - Release 2: the completion of (a, b) (CD2) and a C3 joining it with the half adder's
//    completion and the output acknowledge; the 1-of-4 code of (a, b) (ENC14) on its own ports,
//    and the early-output full adders (EOFA X1, then X2 taking its carry) of that code and a dual-rail
//    carry-in.
module allcells (a_t, a_f, b_t, b_f, rst_n, ack_in, cin0, cin1, s_t, s_f, c_t, c_f, ack_a, ack_b, done, ring, enc_done, e0, e1, e2, e3,
                 sum0, sum1, cout0, cout1, sum0_2, sum1_2, cout0_2, cout1_2);
  input a_t, a_f, b_t, b_f, rst_n, ack_in, cin0, cin1;
  output s_t, s_f, c_t, c_f, ack_a, ack_b, done, ring, enc_done, e0, e1, e2, e3, sum0, sum1, cout0, cout1;
  output sum0_2, sum1_2, cout0_2, cout1_2;
  wire cde;
  wire hi, lo, m11, m10, m01, m00, st0, sf0, ct0, cf0, cf1, ackn;
  wire ds, dc, dn, dn_b, r0, r1, r2, n0, n1, n2;

  ovtac_hv__tiehi_1 u_hi (.HI(hi));
  ovtac_hv__tielo_1 u_lo (.LO(lo));

  ovtac_hv__c2_1  u_m11 (.A(a_t), .B(b_t), .Q(m11));
  ovtac_hv__c2_2  u_m10 (.A(a_t), .B(b_f), .Q(m10));
  ovtac_hv__c2_4  u_m01 (.A(a_f), .B(b_t), .Q(m01));
  ovtac_hv__c2_1  u_m00 (.A(a_f), .B(b_f), .Q(m00));

  ovtac_hv__or2_1  u_st  (.A(m10), .B(m01), .X(st0));
  ovtac_hv__or2_2  u_sf  (.A(m11), .B(m00), .X(sf0));
  ovtac_hv__buf_2  u_ct  (.A(m11), .X(ct0));
  ovtac_hv__ao21_1 u_cf1 (.A1(m10), .A2(hi), .B1(m01), .X(cf1));
  ovtac_hv__ao22_1 u_cf  (.A1(m00), .A2(hi), .B1(cf1), .B2(hi), .X(cf0));

  ovtac_hv__inv_1  u_ackn (.A(ack_in), .Y(ackn));
  ovtac_hv__c2r_1  u_qst (.A(st0), .B(ackn), .RESET_B(rst_n), .Q(s_t));
  ovtac_hv__c2r_1  u_qsf (.A(sf0), .B(ackn), .RESET_B(rst_n), .Q(s_f));
  ovtac_hv__c2r_2  u_qct (.A(ct0), .B(ackn), .RESET_B(rst_n), .Q(c_t));
  ovtac_hv__c2r_2  u_qcf (.A(cf0), .B(ackn), .RESET_B(rst_n), .Q(c_f));

  ovtac_hv__ao21_4 u_ds  (.A1(s_t), .A2(hi), .B1(s_f), .X(ds));
  ovtac_hv__ao22_2 u_dc  (.A1(c_t), .A2(hi), .B1(c_f), .B2(hi), .X(dc));
  ovtac_hv__ao21_2 u_dn  (.A1(ds), .A2(dc), .B1(lo), .X(dn));
  ovtac_hv__buf_4  u_aa  (.A(dn), .X(ack_a));
  ovtac_hv__inv_2  u_ab0 (.A(dn), .Y(dn_b));
  ovtac_hv__inv_4  u_ab1 (.A(dn_b), .Y(ack_b));
  ovtac_hv__c2_2   u_dn2 (.A(ds), .B(dc), .Q(done));

  ovtac_hv__c2r_1  u_r0 (.A(r2), .B(n1), .RESET_B(rst_n), .Q(r0));
  ovtac_hv__c2r_1  u_r1 (.A(r0), .B(n2), .RESET_B(rst_n), .Q(r1));
  ovtac_hv__c2r_2  u_r2 (.A(r1), .B(n0), .RESET_B(rst_n), .Q(r2));
  ovtac_hv__inv_1  u_n0 (.A(r0), .Y(n0));
  ovtac_hv__inv_1  u_n1 (.A(r1), .Y(n1));
  ovtac_hv__inv_1  u_n2 (.A(r2), .Y(n2));
  ovtac_hv__buf_2  u_ring (.A(r1), .X(ring));

  ovtac_hv__cd2_1   u_cde (.A0(a_f), .A1(a_t), .B0(b_f), .B1(b_t), .Q(cde));
  ovtac_hv__c3_1    u_c3  (.A(cde), .B(dn), .C(ack_in), .Q(enc_done));
  ovtac_hv__enc14_1 u_enc (.A0(a_f), .A1(a_t), .B0(b_f), .B1(b_t), .E0(e0), .E1(e1), .E2(e2), .E3(e3));
  ovtac_hv__eofa_1  u_eofa (.E0(e0), .E1(e1), .E2(e2), .E3(e3), .CIN0(cin0), .CIN1(cin1),
                            .SUM0(sum0), .SUM1(sum1), .COUT0(cout0), .COUT1(cout1));
  ovtac_hv__eofa_2  u_eofa2 (.E0(e0), .E1(e1), .E2(e2), .E3(e3), .CIN0(cout0), .CIN1(cout1),
                             .SUM0(sum0_2), .SUM1(sum1_2), .COUT0(cout0_2), .COUT1(cout1_2));
endmodule
