# the library's cells, one a line, in the order of cells/cells.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cells.tcl]
puts [join [dict keys $cells] \n]
