// a 4-bit binary adder in RTL: make test synthesizes it with Yosys/ABC onto the tt Liberty and
// runs it through make block (the path a user with synthesized logic takes)
module add4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule
