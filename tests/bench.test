package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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
    set status [catch {exec ngspice -b $run < /dev/null 2>@1} output]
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

set bench_bias [file join $test_root benches bias.sp]
set bench_stubs [file join $test_root tests cases bias_stubs.sp]

test bench-bias-sense {the high-output gate's error comes first, and each is against 10 uA} -body {
    rounded [bench-values $bench_bias $bench_stubs current_error_pct]
} -result {4.00 -3.00}

test bench-bias-levels {the levels printed are those of the gate in each state} -body {
    rounded [concat [bench-values $bench_bias $bench_stubs voh_v] [bench-values $bench_bias $bench_stubs vol_v]]
} -result {0.60 0.05}

test bench-bias-no-cell {a deck whose cells are missing fails} -setup {
    set lacking [edited-copy $bench_stubs lacking.sp {^\.subckt csl_bias.*$} {.subckt other VBN VBP VDD VSS}]
} -body {
    bench-values $bench_bias $lacking current_error_pct
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *bias.sp did not run: *}

cleanupTests
