# tclsh char/compare.tcl <build> <kit.csv> <outdir> <kit hvl GDS files...> (gen/hvl_gds.sh lists them:
# one GDS per cell, or the PDK's one library GDS)
# Same bench, same extraction, same model file for our cells and the kit's hvl counterparts
# (their GDS is used for measurement only): input transition 0.1 ns, loads 10 and 20 fF, tt and ss.
# Prints, per pair and corner: area, worst delay, worst output transition, rise+fall energy
# (supply energy of both events, load included) and the largest input cap, as ours / kit ratios,
# with the kit's published Liberty figures beside.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
set kitgds [lassign $argv B csv outdir]
file mkdir $outdir/ext $outdir/char
set PAIRS [ov_kit_logic]
set magic [list setarch [exec uname -m] -R magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
# extract the kit cells from their GDS the same way as ours (rc: parasitic R and C, extresist)
foreach {o k} $PAIRS {
    set kc sky130_fd_sc_hvl__$k
    if {[file exists $outdir/ext/$kc.rc.spice]} continue
    file mkdir $outdir/mag
    set t [open $outdir/mag/read_$k.tcl w]
    set g [lsearch -inline -glob $kitgds */$kc.gds]
    if {$g eq ""} { set g [lindex $kitgds 0] }
    puts $t "gds read $g\nload $kc\nsave $outdir/mag/$kc.mag\nquit -noprompt"
    close $t
    exec {*}$magic $outdir/mag/read_$k.tcl > $outdir/mag/read_$k.log 2>@1
    exec bash $root/gen/extract.sh $outdir/mag $outdir/ext rc $kc > $outdir/ext/$kc.log 2>@1
}
set env(OV_CHAR_SLEWS) 0.1
set env(OV_CHAR_LOADS) {0.01 0.02}
set env(OMP_NUM_THREADS) 1
set jobs {}
foreach {o k} $PAIRS {
    foreach corner {tt_025C_3v30 ss_125C_3v00} {
        set env(OV_CHAR_AS) $o
        exec tclsh $root/char/cellchar.tcl $outdir/ext $outdir/char $corner sky130_fd_sc_hvl__$k 2>@1
        unset env(OV_CHAR_AS)
        exec tclsh $root/char/cellchar.tcl $B/ext $outdir/char $corner [ov_full $o] 2>@1
    }
}
array set KIT {}
set h [open $csv]; set hdr [split [gets $h] ,]
while {[gets $h l] >= 0} { set f [split $l ,]; foreach kk $hdr v $f { set KIT([lindex $f 0],[lindex $f 1],$kk) $v } }
close $h
proc figs {file area} {
    set fh [open $file]; set ch [read $fh]; close $fh
    set V [dict get $ch voltage]
    set r {}
    foreach jl {0 1} {
        set cl [lindex [dict get $ch loads] $jl]
        set d 0; set tr 0; set e 0; set cin 0
        dict for {p a} [dict get $ch arcs] {
            set d [expr {max($d, [lindex [dict get $a cell_rise] 0 $jl], [lindex [dict get $a cell_fall] 0 $jl])}]
            set tr [expr {max($tr, [lindex [dict get $a rise_transition] 0 $jl], [lindex [dict get $a fall_transition] 0 $jl])}]
            # supply energy of a rise plus a fall = both internal energies + C V^2
            set e [expr {max($e, [lindex [dict get $a rise_power] 0 $jl] + [lindex [dict get $a fall_power] 0 $jl] + $cl*$V*$V)}]
            set cin [expr {max($cin, [dict get $a cin])}]
        }
        lappend r [list $area $d $tr $e $cin]
    }
    return $r
}
set out {}
lappend out "same bench: ngspice on Magic extractions (parasitic R and C, extresist), input transition 0.1 ns, worst arc"
lappend out [format "%-8s %-8s %-13s %5s | %-31s | %-31s | %-31s | %-31s | %s" ours kit corner load "area ours/kit" "delay ns ours/kit" "tran ns ours/kit" "energy pJ (rise+fall) ours/kit" "cin fF ours/kit"]
foreach {o k} $PAIRS {
    set kc sky130_fd_sc_hvl__$k
    set fh [open $B/lef/[ov_full $o].lef]; set lt [read $fh]; close $fh
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lt -> w hh
    set aO [expr {$w*$hh}]; set aK $KIT($k,tt_025C_3v30,area_um2)
    foreach corner {tt_025C_3v30 ss_125C_3v00} {
        set fo [figs $outdir/char/[ov_full $o].$corner.char $aO]
        set fk [figs $outdir/char/$kc.$corner.char $aK]
        foreach jl {0 1} load {10fF 20fF} {
            set line [format "%-8s %-8s %-13s %5s |" $o $k $corner $load]
            foreach i {0 1 2 3 4} sc {1 1 1 1 1000} {
                set x [expr {[lindex $fo $jl $i]*$sc}]; set y [expr {[lindex $fk $jl $i]*$sc}]
                append line [format " %8.4g / %-8.4g = %5.2f |" $x $y [expr {$x/$y}]]
            }
            lappend out $line
        }
    }
    set kp "  kit published (tt, 10 fF): rise $KIT($k,tt_025C_3v30,cell_rise_ns@0.01pF) fall $KIT($k,tt_025C_3v30,cell_fall_ns@0.01pF) ns, cin [format %.2f [expr {$KIT($k,tt_025C_3v30,input_cap_pF)*1000}]] fF"
    lappend out $kp
}
set fh [open $outdir/compare.txt w]; puts $fh [join $out \n]; close $fh
puts [join $out \n]
