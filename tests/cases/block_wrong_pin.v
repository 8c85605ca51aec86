// make block must stop naming pin Z, which ovtac_hv__inv_1 does not have
module wrong_pin (a, y);
  input a; output y;
  ovtac_hv__inv_1 u0 (.A(a), .Z(y));
endmodule
