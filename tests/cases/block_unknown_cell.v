// make block must stop naming the unknown cell ovtac_hv__nand9_1
module bad_cell (a, y);
  input a; output y; wire n;
  ovtac_hv__inv_1 u0 (.A(a), .Y(n));
  ovtac_hv__nand9_1 u1 (.A(n), .Y(y));
endmodule
