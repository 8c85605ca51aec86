// eofa_comp: the early-output full adder of the reference paper (equations (1)-(4)) composed of
// Release 1 cells, the gate list issue 12 compares ovtac_hv__eofa_1 with: OR1 = E0|E3,
// OR2 = E1|E2, OR3 = OR1|OR2 (or2_1), the sum rails' AO22s (ao22_1), the carry rails' AO21s
// (ao21_1) and the C-elements SUM = C(isum, OR3) (c2_1). Ports as eofa_cell.v.
module eofa_comp (e0, e1, e2, e3, cin0, cin1, sum0, sum1, cout0, cout1);
  input e0, e1, e2, e3, cin0, cin1;
  output sum0, sum1, cout0, cout1;
  wire or1, or2, or3, isum0, isum1;
  ovtac_hv__or2_1  u_or1 (.A(e0), .B(e3), .X(or1));
  ovtac_hv__or2_1  u_or2 (.A(e1), .B(e2), .X(or2));
  ovtac_hv__or2_1  u_or3 (.A(or1), .B(or2), .X(or3));
  // sum 1 = (a xor b) xor cin: OR2 with CIN0, or OR1 with CIN1; sum 0 the other two
  ovtac_hv__ao22_1 u_is1 (.A1(or2), .A2(cin0), .B1(or1), .B2(cin1), .X(isum1));
  ovtac_hv__ao22_1 u_is0 (.A1(or2), .A2(cin1), .B1(or1), .B2(cin0), .X(isum0));
  ovtac_hv__c2_1   u_s1  (.A(isum1), .B(or3), .Q(sum1));
  ovtac_hv__c2_1   u_s0  (.A(isum0), .B(or3), .Q(sum0));
  ovtac_hv__ao21_1 u_c1  (.A1(or2), .A2(cin1), .B1(e3), .X(cout1));
  ovtac_hv__ao21_1 u_c0  (.A1(or2), .A2(cin0), .B1(e0), .X(cout0));
endmodule
