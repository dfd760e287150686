# tclsh benches/levels_post.tcl [--fits DIR] [--cells DIR]
# After each run of benches/levels.sp: Table I's VOH of every cell against the simulated one.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root size table1.tcl]

proc fail {message} {
    puts stderr "levels_post: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

# voh_CELL_v and ioh_CELL_a lines of the run, by cell in the order printed
proc readings {path} {
    if {![file readable $path]} {
        fail "$path: file not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set cells [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(voh|ioh)_(\w+)_(v|a) = (.*)$} $line -> figure cell unit value]} continue
        if {![string is double -strict $value]} {
            fail "$path: $figure of $cell is not a number: $value"
        }
        dict set cells $cell $figure $value
    }
    if {[dict size $cells] == 0} {
        fail "$path has no voh_CELL_v line"
    }
    dict for {cell figures} $cells {
        foreach figure {voh ioh} {
            if {![dict exists $figures $figure]} {
                fail "$path has no ${figure} line for $cell"
            }
        }
    }
    return $cells
}

set fits [file join $root size fits]
set schematics [file join $root cells]
foreach {key value} $argv {
    switch -- $key {
        --fits {set fits $value}
        --cells {set schematics $value}
        default {fail "unknown option $key, the options are --fits --cells"}
    }
}

set corner [setting SIGNOFF_CORNER]
set temp [setting SIGNOFF_TEMP]
set cells [readings [file join [setting SIGNOFF_DIR] run.log]]

# The diode carries the whole source current in the high state, so Table I takes the measured
# one. VOH depends only on MD and that current, so a NAND or NOR needs no stack beta here.
if {[catch {
    set fit [table1::fit $fits $corner $temp]
    dict for {cell figures} $cells {
        set beta_d [table1::drawn_diode [file join $schematics $cell.cdl] $fit]
        set simulated [dict get $figures voh]
        set error [expr {([table1::voh [dict get $figures ioh] $beta_d $fit] - $simulated) / $simulated * 100}]
        puts "voh_table1_error_pct = [format %.4g $error]"
    }
} message]} {
    fail $message
}
