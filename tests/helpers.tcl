# shared by the test files
set test_root [file dirname [file dirname [file normalize [info script]]]]

proc need-env {name} {
    global env
    if {![info exists env($name)]} {
        error "$name is not set"
    }
    return $env($name)
}

# run gen/build.tcl in magic into a fresh folder of the temporary directory;
# gives the exit status, the last line of stderr and the files written
proc build-cells {folder args} {
    global test_root
    set rcfile [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set out [file join [tcltest::temporaryDirectory] $folder]
    set errors $out.err
    file delete -force $out
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $test_root gen build.tcl] \
            --out $out {*}$args < /dev/null 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
    }
    set fd [open $errors]
    set text [string trim [read $fd]]
    close $fd
    file delete $errors
    set written {}
    foreach path [glob -nocomplain -directory $out */*] {
        lappend written [file tail $path]
    }
    return [list $status [lindex [split $text \n] end] [lsort $written]]
}

# netgen on two netlists of one cell: match, property errors or mismatch
proc compare-netlists {first second cell} {
    foreach path [list $first $second] {
        if {![file readable $path]} {
            error "compare-netlists: $path: file not found"
        }
    }
    set setup [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    set report [file join [tcltest::temporaryDirectory] $cell.netgen]
    file delete $report
    exec netgen -batch lvs [list $first $cell] [list $second $cell] $setup $report < /dev/null > $report.log 2>@1
    if {![file exists $report]} {
        error "compare-netlists: netgen wrote no report for $cell"
    }
    set fd [open $report]
    set text [read $fd]
    close $fd
    file delete $report $report.log
    if {![regexp -line {^Final result: (.*)$} $text -> final]} {
        error "compare-netlists: netgen's report for $cell has no final result"
    }
    if {[regexp -line {^Netlists match uniquely with property errors\.$} $text]} {
        return "property errors"
    }
    if {$final eq "Circuits match uniquely." && [regexp -line {^Netlists match uniquely\.$} $text]} {
        return match
    }
    return mismatch
}

# a copy of a file with one edit, which must take effect
proc edited-copy {path name pattern replacement} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "edited-copy: $pattern not found in $path"
    }
    return [tcltest::makeFile $text $name]
}

# run a bench deck as signoff would, with {vdd} set and the given cells included;
# gives the values printed under one name, in order
proc bench-values {deck cells name} {
    set fd [open $deck]
    set text [string map {{{vdd}} 1.2} [read $fd]]
    close $fd
    set folder [file join [tcltest::temporaryDirectory] bench]
    file delete -force $folder
    file mkdir $folder
    set run [file join $folder deck.sp]
    set fd [open $run w]
    puts $fd [lindex [split $text \n] 0]
    puts $fd ".include $cells"
    puts $fd [join [lrange [split $text \n] 1 end] \n]
    close $fd
    # one thread a run
    set status [catch {exec env OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
        ngspice -D num_threads=1 -b $run < /dev/null 2>@1} output]
    file delete -force $folder
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "bench-values: $name = $value is not a number"
            }
            lappend values $value
        }
    }
    if {$status != 0 || [regexp -line {^Error|error:} $output] || [llength $values] == 0} {
        error "bench-values: $deck did not run: [lindex [split [string trim $output] \n] end]"
    }
    return $values
}

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.2f $value]
    }
    return $result
}

# run a deck with the kit's models and the given netlists included after its title line;
# gives the values printed as "name = number", as a dict
proc kit-values {deck netlists} {
    foreach path [concat [list $deck] $netlists] {
        if {![file readable $path]} {
            error "kit-values: $path: file not found"
        }
    }
    set folder [file join [tcltest::temporaryDirectory] kit_run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set fd [open $deck]
    set lines [split [read $fd] \n]
    close $fd
    set fd [open [file join $folder deck.sp] w]
    puts $fd [lindex $lines 0]
    foreach path $netlists {
        puts $fd ".include [file normalize $path]"
    }
    puts $fd [join [lrange $lines 1 end] \n]
    close $fd
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
        ngspice -b -D num_threads=1 deck.sp < /dev/null 2>@1} output]
    cd $here
    file delete -force $folder
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    if {$status != 0 || [regexp -line {^Error|error:} $output] || [dict size $values] == 0} {
        error "kit-values: $deck did not run: [lindex [split [string trim $output] \n] end]"
    }
    return $values
}
