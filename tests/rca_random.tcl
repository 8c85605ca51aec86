# tclsh tests/rca_random.tcl <bits> <netlist.v> <outdir> [<n> [<seed> [<module>]]]
# <n> random codes (default 300) through the macro rca<bits> (the routed netlist, with supplies)
# in Icarus Verilog with the library's Verilog (lib/ovtac_hv.v, C-elements as UDPs), each a 4-phase
# return-to-zero handshake: the operands' and the carry-in's rails rise one at a time in a random
# order; when done rises every sum pair and the carry-out must be valid and equal a + b + cin; then
# the spacer, the operands first (the early reset) and the carry-in last, one rail at a time; when
# done falls every output must be spacer. Prints "RCA rca<bits> PASS|FAIL <detail>".
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
lassign $argv bits net outdir n seed m
if {$n eq ""} { set n 300 }
if {$seed eq ""} { set seed 1 }
if {$m eq ""} { set m rca$bits }
file mkdir $outdir
set ins {}
for {set i 0} {$i < $bits} {incr i} { lappend ins a0_$i a1_$i b0_$i b1_$i }
lappend ins cin0 cin1
set outs {}
for {set i 0} {$i < $bits} {incr i} { lappend outs sum0_$i sum1_$i }
lappend outs cout0 cout1 done
set tb {}
lappend tb "`timescale 1ns/1ps" "module tb;"
lappend tb "  reg \[[expr {[llength $ins] - 1}]:0\] in;"
lappend tb "  wire \[[expr {[llength $outs] - 1}]:0\] out;"
lappend tb "  supply1 VPWR; supply0 VGND;"
set conn {}
set k 0; foreach p $ins { lappend conn ".$p\(in\[$k\])"; incr k }
set k 0; foreach p $outs { lappend conn ".$p\(out\[$k\])"; incr k }
lappend conn ".VPWR(VPWR)" ".VGND(VGND)"
lappend tb "  $m dut ([join $conn {, }]);"
set N [llength $ins]
lappend tb "  integer t, i, j, r, errs, seed, order\[0:$N\], nr, a, b, c, s, want;"
lappend tb "  reg \[$N:0\] target;"
lappend tb {  task shuffle; input integer cnt; integer x, y, tmp; begin
    for (x = cnt - 1; x > 0; x = x - 1) begin y = {$random(seed)} % (x + 1); tmp = order[x]; order[x] = order[y]; order[y] = tmp; end
  end endtask}
lappend tb "  initial begin"
lappend tb "    seed = $seed; errs = 0; in = 0; #5;"
lappend tb "    for (t = 0; t < $n; t = t + 1) begin"
lappend tb "      a = {\$random(seed)} % [expr {1 << $bits}]; b = {\$random(seed)} % [expr {1 << $bits}]; c = {\$random(seed)} % 2;"
# the rails to raise: for each operand bit, rail 1 if the bit is 1
lappend tb "      target = 0;"
lappend tb "      for (i = 0; i < $bits; i = i + 1) begin target\[4*i + ((a >> i) & 1)\] = 1; target\[4*i + 2 + ((b >> i) & 1)\] = 1; end"
lappend tb "      target\[[expr {4*$bits}] + c\] = 1;"
lappend tb "      nr = 0; for (i = 0; i < $N; i = i + 1) if (target\[i\]) begin order\[nr\] = i; nr = nr + 1; end"
lappend tb "      shuffle(nr);"
lappend tb "      for (i = 0; i < nr; i = i + 1) begin #1 in\[order\[i\]\] = 1; end"
lappend tb "      #5 if (out\[[expr {[llength $outs] - 1}]\] !== 1) begin errs = errs + 1; \$display(\"code %0d: done did not rise (a=%0d b=%0d cin=%0d)\", t, a, b, c); end"
lappend tb "      s = a + b + c; want = 0;"
lappend tb "      for (i = 0; i <= $bits; i = i + 1) begin"
lappend tb "        if (out\[2*i\] === out\[2*i + 1\] || out\[2*i + 1\] !== ((s >> i) & 1)) begin"
lappend tb "          errs = errs + 1; \$display(\"code %0d: a=%0d b=%0d cin=%0d output pair %0d = %b%b, want rail %0d\", t, a, b, c, i, out\[2*i + 1\], out\[2*i\], (s >> i) & 1); end"
lappend tb "      end"
# return to zero: the operands' rails first (random order), the carry-in's last
lappend tb "      nr = 0; for (i = 0; i < [expr {4*$bits}]; i = i + 1) if (target\[i\]) begin order\[nr\] = i; nr = nr + 1; end"
lappend tb "      shuffle(nr);"
lappend tb "      for (i = 0; i < nr; i = i + 1) begin #1 in\[order\[i\]\] = 0; end"
lappend tb "      #1 in\[[expr {4*$bits}] + c\] = 0;"
lappend tb "      #5 if (out !== 0) begin errs = errs + 1; \$display(\"code %0d: outputs %b after the spacer, want all low (done low)\", t, out); end"
lappend tb "    end"
lappend tb "    if (errs == 0) \$display(\"RCA $m PASS $n random codes, 4-phase handshakes (operands before the carry-in, early reset), every output checked at done\");"
lappend tb "    else \$display(\"RCA $m FAIL %0d errors in $n codes\", errs);"
lappend tb "    \$finish;"
lappend tb "  end"
lappend tb "endmodule"
set fh [open $outdir/tb_$m.v w]; puts $fh [join $tb \n]; close $fh
set lib $root/lib/ovtac_hv.v
if {[catch {exec iverilog -g2012 -DUSE_POWER_PINS -o $outdir/tb_$m.vvp $outdir/tb_$m.v $net $lib 2>@1} e]} {
    puts "RCA $m FAIL iverilog: [string range [string map {\n " "} $e] 0 300]"; exit
}
if {[catch {exec vvp -n $outdir/tb_$m.vvp 2>@1} out]} { }
set l [lsearch -inline -glob [split $out \n] "RCA $m *"]
if {$l eq ""} { puts "RCA $m FAIL no result: [string range [string map {\n " "} $out] 0 300]" } else { puts $l }
foreach x [lrange [lsearch -all -inline -glob [split $out \n] "code *"] 0 4] { puts "  $x" }
