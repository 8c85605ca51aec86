# Sourced by signoff/gds_check.tcl, which checks a whole routed layout (make block, tests/orfs.sh,
# the tap_sparse damage case). With <top> loaded, selected and expanded:
# ov_block_extract <top> <outdir> writes <outdir>/<top>.lvs.spice (extraction for LVS; done before
# the DRC: switching to the drc(full) style left the nfets out of the extraction in Magic 8.3.629);
# ov_block_drc <outdir> writes <outdir>/magic_drc.rpt (drc(full) of the whole layout: "<n> errors"
# and one line per rule); ov_block_check <top> <outdir> does both, in that order.
proc ov_block_extract {top outdir} {
    set here [pwd]
    cd $outdir
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $top.lvs.spice
    cd $here
}
proc ov_block_drc {outdir} {
    drc style drc(full)
    drc check
    drc catchup
    set n 0; set why {}
    foreach {msg boxes} [drc listall why] {
        incr n [llength $boxes]
        lappend why "  [llength $boxes] x $msg"
    }
    set fh [open $outdir/magic_drc.rpt w]
    puts $fh "$n errors"
    foreach l $why { puts $fh $l }
    close $fh
}
proc ov_block_check {top outdir} {
    ov_block_extract $top $outdir
    ov_block_drc $outdir
}
