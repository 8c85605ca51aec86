# sta -exit -no_init blocks/eofa_cmp/delays.tcl — issue 12's adder delays of one routed block
# (make block, its routed netlist and SPEF) at one corner, with blocks/eofa_cmp/eofa.sdc.
# env: OV_LIB (Liberty), OV_TOP, OV_NETLIST, OV_SPEF, OV_SDC, OV_CORNER
# Prints "DELAY <top> <corner> <figure> <ns> <from>-><to>", the worst path of each figure:
#   e_sum_rise   E -> SUM rising (an operand arrives after the carry: SUM becomes valid)
#   e_sum_fall   E -> SUM falling (the early reset: the operands leave, SUM returns to spacer)
#   e_cout_fall  E -> COUT falling (the early reset of the carry)
#   cin_sum_rise CIN -> SUM rising (the carry arrives after the operands)
read_liberty $::env(OV_LIB)
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
read_sdc $::env(OV_SDC)
read_spef $::env(OV_SPEF)
proc worst {froms tos edge} {
    set best -1; set what ""
    foreach f $froms {
        foreach t $tos {
            set ps [find_timing_paths -from [get_ports $f] -${edge}_to [get_ports $t] -path_delay max]
            foreach p $ps {
                set a [get_property [lindex [get_property $p points] end] arrival]
                if {$a > $best} { set best $a; set what "$f->$t" }
            }
        }
    }
    return [list $best $what]
}
set E {e0 e1 e2 e3}; set CIN {cin0 cin1}; set SUM {sum0 sum1}; set COUT {cout0 cout1}
foreach {fig froms tos edge} [list e_sum_rise $E $SUM rise e_sum_fall $E $SUM fall e_cout_fall $E $COUT fall cin_sum_rise $CIN $SUM rise] {
    lassign [worst $froms $tos $edge] d what
    puts "DELAY $::env(OV_TOP) $::env(OV_CORNER) $fig [format %.4f $d] $what"
}
