// tests/cases/usage_rtl.v — RTL for the README's Yosys example (tests/usage.sh): combinational
// logic for Yosys/ABC to map onto the library, and a C-element instantiated by name (Yosys never
// infers one: it is a black box from read_liberty -lib)
module usage_rtl (input a, input b, input c, input d, output x, output q);
  wire y = (a & b) | (c & d);
  wire z = a | c;
  ovtac_hv__c2_1 u_c2 (.Q(q), .A(y), .B(z));
  assign x = !(y | d);
endmodule
