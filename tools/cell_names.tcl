# the library's cells, one a line, in the order of cells/cells.tcl; --logic leaves out csl_bias
# and csl_biascap
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
set names {}
dict for {name entry} $cells {
    if {[lindex $argv 0] eq "--logic" && [lindex $entry 0] in {bias cap}} continue
    lappend names $name
}
puts [join $names \n]
