// orfs_add4: a 4-bit ripple-carry adder in plain Verilog, run through OpenROAD-flow-scripts on
// the ovtac_hv platform by tests/orfs.sh (config: tests/cases/orfs_add4/config.mk).
module orfs_fa (input a, input b, input ci, output s, output co);
  assign s  = a ^ b ^ ci;
  assign co = (a & b) | (ci & (a ^ b));
endmodule

module orfs_add4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  wire [4:0] c;
  assign c[0] = ci;
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_bit
      orfs_fa fa (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(c[i + 1]));
    end
  endgenerate
  assign co = c[4];
endmodule
