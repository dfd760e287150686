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

# run a deck in a folder of its own, with {vdd} set and the given netlists included after its
# title line, one thread a run; with kit set, the kit's models and .spiceinit are found there.
# Gives the exit status and the output.
proc run-deck {deck netlists {kit 0}} {
    foreach path [concat [list $deck] $netlists] {
        if {![file readable $path]} {
            error "run-deck: $path: file not found"
        }
    }
    set folder [file join [tcltest::temporaryDirectory] deck_run]
    file delete -force $folder
    file mkdir $folder
    set environment {OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive}
    if {$kit} {
        file copy [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        lappend environment PDK=ihp-sg13g2
    }
    set fd [open $deck]
    set lines [split [string map {{{vdd}} 1.2} [read $fd]] \n]
    close $fd
    set fd [open [file join $folder deck.sp] w]
    puts $fd [lindex $lines 0]
    # the kit's OSDI models take their thread count from this option, not from -D or OMP_NUM_THREADS
    puts $fd ".options num_threads=1"
    foreach path $netlists {
        puts $fd ".include [file normalize $path]"
    }
    puts $fd [join [lrange $lines 1 end] \n]
    close $fd
    set here [pwd]
    cd $folder
    set status [catch {exec env {*}$environment ngspice -b -D num_threads=1 deck.sp < /dev/null 2>@1} output]
    cd $here
    file delete -force $folder
    return [list $status $output]
}

proc failed-run {status output} {
    expr {$status != 0 || [regexp -line {^Error|error:} $output]}
}

# run a bench deck as signoff would; gives the values printed under one name, in order
proc bench-values {deck cells name} {
    lassign [run-deck $deck [list $cells]] status output
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "bench-values: $name = $value is not a number"
            }
            lappend values $value
        }
    }
    if {[failed-run $status $output] || [llength $values] == 0} {
        error "bench-values: $deck did not run: [lindex [split [string trim $output] \n] end]"
    }
    return $values
}

# run a deck with the kit's models; gives the values printed as "name = number", as a dict of
# every value under each name, in order
proc kit-values {deck netlists} {
    deck-values $deck $netlists 1
}

# the same, with the kit's models only when kit is set
proc deck-values {deck netlists {kit 0}} {
    lassign [run-deck $deck $netlists $kit] status output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict lappend values $name $value
        }
    }
    if {[failed-run $status $output] || [dict size $values] == 0} {
        error "deck-values: $deck did not run: [lindex [split [string trim $output] \n] end]"
    }
    return $values
}

# gives "within" when each value is within tolerance of the one expected, in order
proc within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got $values"
    }
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $tolerance} {
            return "got $values"
        }
    }
    return within
}

proc rounded {values} {
    set result {}
    foreach value $values {
        lappend result [format %.2f $value]
    }
    return $result
}
