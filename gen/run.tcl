# tclsh gen/run.tcl <script.tcl> <args...> : run one of our Tcl view writers; a Tcl error becomes
# one line "ERROR: <script>: <message>" and exit 1 (make then deletes the half-made target)
set argv0 [lindex $argv 0]
set argv [lrange $argv 1 end]; set argc [llength $argv]
if {[catch {source $argv0} e]} { puts stderr "ERROR: [file tail $argv0]: $e"; exit 1 }
