# tclsh gen/verilog.tcl <out.v> — functional Verilog with specify blocks, from gen/cells.tcl
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
set out [lindex $argv 0]
set fh [open $out.tmp w]
puts $fh "// [tpl lib] functional models, written by gen/verilog.tcl from gen/cells.tcl"
puts $fh "// Supplies are ports under USE_POWER_PINS, as in the kit's libraries."
puts $fh "`timescale 1ns / 1ps\n`default_nettype none"
# state-holding C-elements: user-defined primitives (reset dominates in the C2R one)
puts $fh {
// Muller C-element: Q goes to A when A == B, holds otherwise
primitive ovtac_hv__udp_c2 (Q, A, B);
    output Q; reg Q;
    input A, B;
    table
    //  A B : Q : Q+
        1 1 : ? : 1 ;
        0 0 : ? : 0 ;
        1 0 : ? : - ;
        0 1 : ? : - ;
        1 x : 1 : 1 ;
        x 1 : 1 : 1 ;
        0 x : 0 : 0 ;
        x 0 : 0 : 0 ;
    endtable
endprimitive

// three-input Muller C-element: Q goes to 1 when all are 1, to 0 when all are 0, holds otherwise
primitive ovtac_hv__udp_c3 (Q, A, B, C);
    output Q; reg Q;
    input A, B, C;
    table
    //  A B C : Q : Q+
        1 1 1 : ? : 1 ;
        0 0 0 : ? : 0 ;
        1 1 0 : ? : - ;
        1 0 1 : ? : - ;
        0 1 1 : ? : - ;
        1 0 0 : ? : - ;
        0 1 0 : ? : - ;
        0 0 1 : ? : - ;
        1 1 x : 1 : 1 ;
        1 x 1 : 1 : 1 ;
        x 1 1 : 1 : 1 ;
        1 x x : 1 : 1 ;
        x 1 x : 1 : 1 ;
        x x 1 : 1 : 1 ;
        0 0 x : 0 : 0 ;
        0 x 0 : 0 : 0 ;
        x 0 0 : 0 : 0 ;
        0 x x : 0 : 0 ;
        x 0 x : 0 : 0 ;
        x x 0 : 0 : 0 ;
    endtable
endprimitive

// C-element with active-low reset: RESET_B = 0 forces Q = 0 whatever A and B are
primitive ovtac_hv__udp_c2r (Q, A, B, RESET_B);
    output Q; reg Q;
    input A, B, RESET_B;
    table
    //  A B R : Q : Q+
        ? ? 0 : ? : 0 ;
        1 1 1 : ? : 1 ;
        0 0 1 : ? : 0 ;
        1 0 1 : ? : - ;
        0 1 1 : ? : - ;
        1 x 1 : 1 : 1 ;
        x 1 1 : 1 : 1 ;
        0 x 1 : 0 : 0 ;
        x 0 1 : 0 : 0 ;
        0 0 x : ? : 0 ;
        0 ? x : 0 : 0 ;
        ? 0 x : 0 : 0 ;
    endtable
endprimitive}
foreach c [ov_cellnames] {
    set def [dict get $::OV_CELLS $c]
    set ins {}; set outs {}
    foreach p [dict get $def pins] {
        if {[lindex $p 1] eq "input"} { lappend ins [lindex $p 0] } else { lappend outs [lindex $p 0] }
    }
    set kind [dict get $def kind]
    set sup [expr {$kind eq "tap" ? {VPWR VGND} : {VPWR VGND VPB VNB}}]
    set ports [concat $outs $ins]
    puts $fh "\n`celldefine\nmodule [ov_full $c] ("
    set plist {}
    foreach p $ports { lappend plist "    $p" }
    if {[llength $plist]} { puts $fh "[join $plist ,\n][expr {[llength $sup] ? "\n`ifdef USE_POWER_PINS\n    ," : ""}]" } else { puts $fh "`ifdef USE_POWER_PINS" }
    puts $fh "    [join $sup {, }]\n`endif\n);"
    foreach p $outs { puts $fh "    output $p;" }
    foreach p $ins { puts $fh "    input  $p;" }
    puts $fh "`ifdef USE_POWER_PINS\n    inout  [join $sup {, }];\n`else"
    foreach s $sup { puts $fh "    [expr {[string match *GND $s] || $s eq "VNB" ? "supply0" : "supply1"}] $s;" }
    puts $fh "`endif"
    if {[dict get $def func] ne ""} {
        # one line per statement of the function (gen/logic.tcl): assign, or a C-element UDP
        set u -1
        foreach st [ov_stmts $def] {
            lassign $st lhs kind rhs args
            if {$lhs ni $outs} { puts $fh "    wire $lhs;" }
            switch -- $kind {
                comb {
                    if {$rhs eq "1"} { set rhs "1'b1" } elseif {$rhs eq "0"} { set rhs "1'b0" }
                    puts $fh "    assign $lhs = $rhs;"
                }
                cr { puts $fh "    ovtac_hv__udp_c2r u[incr u] ($lhs, A, B, RESET_B);" }
                c  { puts $fh "    ovtac_hv__udp_c[llength $args] u[incr u] ($lhs, [join $args {, }]);" }
            }
        }
        if {[llength $ins]} {
            puts $fh "    specify"
            foreach o $outs { foreach i $ins { if {$i in [ov_cone $def $o]} { puts $fh "        ($i => $o) = 0;" } } }
            puts $fh "    endspecify"
        }
    }
    puts $fh "endmodule\n`endcelldefine"
}
puts $fh "\n`default_nettype wire"
close $fh
file rename -force $out.tmp $out
