// tests/cases/usage_top.v — the README's "Using the library" example netlist (tests/usage.sh):
// A inverted and B|C feed a C-element and a C-element with reset; Q through a buffer
`timescale 1ns / 1ps
module usage_top (a, b, c, rst_n, q, qr);
  input a, b, c, rst_n;
  output q, qr;
  wire na, o, q0;
  ovtac_hv__inv_1  u_inv (.Y(na), .A(a));
  ovtac_hv__or2_1  u_or  (.X(o), .A(b), .B(c));
  ovtac_hv__c2_1   u_c2  (.Q(q0), .A(na), .B(o));
  ovtac_hv__buf_2  u_buf (.X(q), .A(q0));
  ovtac_hv__c2r_1  u_c2r (.Q(qr), .A(na), .B(o), .RESET_B(rst_n));
endmodule
