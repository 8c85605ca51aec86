// tests/cases/usage_tb.v — Icarus testbench of usage_top against lib/ovtac_hv.v: the C-elements
// follow when both inputs agree and hold otherwise; RESET_B = 0 clears qr only.
// Prints one line per step and "usage_tb: N checks, M errors".
`timescale 1ns / 1ps
module usage_tb;
  reg a, b, c, rst_n;
  wire q, qr;
  integer n = 0, err = 0;
  usage_top dut (.a(a), .b(b), .c(c), .rst_n(rst_n), .q(q), .qr(qr));
  task step(input ta, tb, tc, tr, input eq, eqr);
    begin
      a = ta; b = tb; c = tc; rst_n = tr; #10;
      n = n + 1;
      if (q !== eq || qr !== eqr) err = err + 1;
      $display("a=%b b=%b c=%b rst_n=%b -> q=%b qr=%b (want %b %b)", a, b, c, rst_n, q, qr, eq, eqr);
    end
  endtask
  initial begin
    //    a  b  c  rst_n   q  qr
    step(1, 0, 0, 0,      0, 0);  // C inputs 0,0: both 0 (and reset)
    step(0, 0, 0, 1,      0, 0);  // inputs 1,0: hold 0
    step(0, 1, 0, 1,      1, 1);  // inputs 1,1: both 1
    step(1, 1, 0, 1,      1, 1);  // inputs 0,1: hold 1
    step(1, 1, 0, 0,      1, 0);  // reset clears qr, q holds
    step(1, 0, 1, 1,      1, 0);  // inputs 0,1 after reset: q holds 1, qr holds 0
    step(1, 0, 0, 1,      0, 0);  // inputs 0,0: both 0
    $display("usage_tb: %0d checks, %0d errors", n, err);
    $finish;
  end
endmodule
