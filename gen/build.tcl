# magic -dnull -noconsole -rcfile <sky130A.magicrc> gen/build.tcl <cell> <outdir>
# Builds one cell from its definition: writes mag/<cell>.mag, gds/<cell>.gds, lef/<cell>.lef
# under <outdir> (temp name, then rename).
set ::OV(root) [file dirname [file dirname [file normalize [info script]]]]
source $::OV(root)/tech/template.tcl
# the routing layers and vias (the tiler checks that a block's router reaches every met1 pin)
source $::OV(root)/tech/layers.tcl
source $::OV(root)/gen/tile.tcl
source $::OV(root)/gen/cells.tcl
if {[catch {
set args [lrange $argv [lsearch -exact $argv [info script]] end]
set full [lindex $argv end-1]
set ::OV(out) [file normalize [lindex $argv end]]
set c [ov_short $full]
if {$c eq "" || ![dict exists $::OV_CELLS $c]} {
    set base [regsub {_[0-9]+$} $c ""]
    set drives [lmap n [ov_cellnames] { if {[regsub {_[0-9]+$} $n ""] eq $base && $base ne ""} { regsub {^.*_} $n "" } else continue }]
    if {[llength $drives]} {
        ov_die "unknown drive in '$full': [tpl lib]__${base} comes in drives [join $drives {, }] (fix CELL=)"
    }
    ov_die "unknown cell '$full': known cells are [join [lmap n [ov_cellnames] {ov_full $n}] {, }] (fix CELL=)"
}
foreach d {mag gds lef} { file mkdir $::OV(out)/$d }
set def [dict get $::OV_CELLS $c]
# write into a private temp folder, then rename into place: no half-written views
set tmp $::OV(out)/tmp.$full.[pid]
file delete -force $tmp; file mkdir $tmp
cd $tmp
set kind [dict get $def kind]
switch -- $kind {
    logic {
        # names the function defines besides its pins (internal nets) are labelled in the layout
        set pn [lmap p [dict get $def pins] {lindex $p 0}]
        set inames [lmap n [regexp -all -inline -- {\m\w+(?=\s*=)} [dict get $def func]] { expr {$n in $pn ? [continue] : $n} }]
        ov_cell $full [dict get $def cols] [dict get $def pins] $inames [expr {[dict exists $def hints] ? [dict get $def hints] : {}}]; puts "ROUTES $::OV(route,$full)"
    }
    tap   { ov_tap $full }
    fill  { ov_fill $full [dict get $def cols] }
}
# the port indices in the library's port order (gen/cells.tcl ov_ports), the order of the CDL's
# .SUBCKT line: the extraction's .subckt line and the LEF list the ports so (signoff/lvs.sh compares)
set i 0
foreach p [ov_ports $c] {
    if {[port $p index] eq ""} { ov_die "cell $full: no port $p in the layout" }
    port $p index [incr i]
}
property LEFsite [tpl site_name]
property LEFsymmetry "X Y"
switch -- $kind {
    tap  { property LEFclass "CORE WELLTAP" }
    fill { property LEFclass "CORE SPACER" }
    default {
        if {[string match tiehi* $c]} { property LEFclass "CORE TIEHIGH" } \
        elseif {[string match tielo* $c]} { property LEFclass "CORE TIELOW" } \
        else { property LEFclass CORE }
    }
}
select top cell
save $full
gds write $full.gds
# -toplayer: a pin joined by in-cell met1 is that met1 only (its li1 becomes OBS), so a router
# reaches it on met1 and never drops its own mcon beside one of the cell's (ct.1 in a block)
lef write $full.lef -toplayer
file rename -force $tmp/$full.mag $::OV(out)/mag/$full.mag
file rename -force $tmp/$full.gds $::OV(out)/gds/$full.gds
file rename -force $tmp/$full.lef $::OV(out)/lef/$full.lef
cd $::OV(out)
file delete -force $tmp
} err]} {
    puts stderr "ERROR: building [lindex $argv end-1]: $err"
    if {[info exists ::env(OV_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
