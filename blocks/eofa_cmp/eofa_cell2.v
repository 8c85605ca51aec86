// eofa_cell2: ovtac_hv__eofa_2 alone, with the ports of eofa_comp.v (the same block flow and
// constraints, for the delay comparison of issue 12)
module eofa_cell2 (e0, e1, e2, e3, cin0, cin1, sum0, sum1, cout0, cout1);
  input e0, e1, e2, e3, cin0, cin1;
  output sum0, sum1, cout0, cout1;
  ovtac_hv__eofa_2 u_eofa (.E0(e0), .E1(e1), .E2(e2), .E3(e3), .CIN0(cin0), .CIN1(cin1),
                           .SUM0(sum0), .SUM1(sum1), .COUT0(cout0), .COUT1(cout1));
endmodule
