// make block must stop naming pin B of u1 (ovtac_hv__or2_1), which is left unconnected
module bad_pin (a, y);
  input a; output y; wire n;
  ovtac_hv__inv_1 u0 (.A(a), .Y(n));
  ovtac_hv__or2_1 u1 (.A(n), .X(y));
endmodule
