package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root tools worst.tcl]
source [file join $test_root tests cases worst_runs.tcl]

set worst_tool [file join $test_root tools worst.tcl]
set case_runs [worst-case-runs [file join [temporaryDirectory] worst_case]]
set case_limits [file join $test_root tests cases worst_limits.toml]

# the tool on the test case, with the given options in place of the case's
proc worst-case {args} {
    global case_runs case_limits
    set given [dict create --runs $case_runs --limits $case_limits --cells csl_inv_1,csl_inv_2 \
        --rows high,low,step,error,spread --run "the test case"]
    worst::run [dict merge $given $args]
}

# a copy of the case's runs with one edit in one run's file, which must take effect
proc edited-runs {run file pattern replacement} {
    global case_runs
    set copy [file join [tcltest::temporaryDirectory] worst_runs]
    file delete -force $copy
    file copy $case_runs $copy
    set path [file join $copy cases $run $file]
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "edited-runs: $pattern not found in $path"
    }
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $copy
}

proc table-lines {text row} {
    join [lsearch -all -inline [split $text \n] "| $row |*"] \n
}

# picking, each sense with the worst first and then last
test worst-pick-min-first {a row with only a minimum: the least value, given first} -body {
    worst::pick {min 0.5} {0.52 0.9 0.7}
} -result 0

test worst-pick-min-last {a row with only a minimum: the least value, given last} -body {
    worst::pick {min 0.5} {0.9 0.7 0.52}
} -result 2

test worst-pick-max-first {a row with only a maximum: the greatest value, given first} -body {
    worst::pick {max 0.2} {0.19 0.05 0.1}
} -result 0

test worst-pick-max-last {a row with only a maximum: the greatest value, given last} -body {
    worst::pick {max 0.2} {0.05 0.1 0.19}
} -result 2

test worst-pick-both-first {a two-sided row: the value nearest a bound, here the maximum, given first} -body {
    worst::pick {min -5 max 5} {4.5 -1 -4}
} -result 0

test worst-pick-both-last {a two-sided row: the value nearest a bound, here the minimum, given last} -body {
    worst::pick {min -5 max 5} {-4 -1 -4.5}
} -result 2

test worst-pick-stretch-first {a row without bounds: the largest magnitude, given first} -body {
    worst::pick {} {-3 2 1}
} -result 0

test worst-pick-stretch-last {a row without bounds: the largest magnitude, given last} -body {
    worst::pick {} {1 2 -3}
} -result 2

# the table of the test case
test worst-heading {the document names its generator and the run under its title} -body {
    lrange [split [worst-case] \n] 0 2
} -match glob -result {{# Worst case of each cell} {} {Written by tools/worst.tcl (`make levels`) for the test case, from the runs in *worst_case.}}

test worst-limit-edge {0.5001 against at least 0.5 is met, 0.4999 is missed} -body {
    table-lines [worst-case] high
} -result {| high | csl_inv_1 | at least 0.5 | V | 0.5001 at 27 C | 0.6 at 125 C | met |
| high | csl_inv_2 | at least 0.5 | V | 0.4999 at 125 C | 0.66 at 125 C | missed |}

test worst-cells-apart {the second cell's values stay with the second cell} -body {
    table-lines [worst-case] step
} -result {| step | csl_inv_1 | -5 to 5 | % | 4.5 at 27 C | 3 at 27 C | met |
| step | csl_inv_2 | -5 to 5 | % | -1 at 27 C | -4.8 at 27 C | met |}

test worst-not-run {a corner without values is not run, and the row not measured} -body {
    table-lines [worst-case] low
} -result {| low | csl_inv_1 | at most 0.2 | V | 0.1999 at 27 C | not run | not measured |
| low | csl_inv_2 | at most 0.2 | V | 0.2001 at 125 C | not run | not measured |}

test worst-stretch {a stretch row reports its largest magnitude} -body {
    table-lines [worst-case] error
} -result {| error | csl_inv_1 | reported | % | -2.5 at 27 C | 1.5 at 27 C | reported |
| error | csl_inv_2 | reported | % | 1 at 27 C | -0.5 at 27 C | reported |}

test worst-samples {mismatch samples are named, and a corner the row leaves out is not required} -body {
    table-lines [worst-case] spread
} -result {| spread | csl_inv_1 | at least 0.05 | V | 0.07 at 27 C, sample 2 | not required | met |
| spread | csl_inv_2 | at least 0.05 | V | 0.08 at 27 C, sample 1 | not required | met |}

# inputs that fail
test worst-missing-runs {a missing runs folder is named} -body {
    worst-case --runs [file join [temporaryDirectory] nothere]
} -returnCodes error -match glob -result {worst: *nothere: folder not found}

test worst-missing-limits {a missing limits file is named} -body {
    worst-case --limits [file join [temporaryDirectory] nothere.toml]
} -returnCodes error -match glob -result {worst: *nothere.toml: file not found}

test worst-missing-log {a run folder without its log fails} -setup {
    set copy [edited-runs tt_temp_125 run.log {^low_v = 0\.1$} {low_v = 0.1}]
    file delete [file join $copy cases tt_temp_125 run.log]
} -body {
    worst-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {worst: *tt_temp_125/run.log: file not found}

test worst-not-number {a value that is not a number fails} -setup {
    set copy [edited-runs tt_temp_27 run.log {^high_v = 0\.62$} {high_v = nan}]
} -body {
    worst-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {worst: *tt_temp_27/run.log: high_v = nan is not a number}

test worst-value-short {a where with one value too few fails, naming the row and where} -setup {
    set copy [edited-runs tt_temp_125 run.log {^high_v = 0\.4999\n} {}]
} -body {
    worst-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -result {worst: high at tt temp=125 has 1 value, not one for each of the 2 cells}

test worst-no-bench {a row whose bench has no runs fails} -setup {
    set limits [edited-copy $case_limits nobench.toml {^figure = "cases\.low_v"$} {figure = "other.low_v"}]
} -body {
    worst-case --limits $limits
} -cleanup {
    removeFile nobench.toml
} -returnCodes error -match glob -result {worst: *other holds no runs of bench other}

test worst-unknown-row {a row without a [[spec]] entry fails} -body {
    worst-case --rows high,nothing
} -returnCodes error -result {worst: nothing has no [[spec]] entry}

test worst-unknown-option {an unknown option fails} -body {
    worst-case --cell csl_inv_1
} -returnCodes error -result {worst: unknown option --cell}

test worst-option-value {an option without its value fails} -body {
    worst::run [list --runs $case_runs --limits]
} -returnCodes error -result {worst: --limits needs a value}

# the command line
test worst-command-fails {a failure exits 1 with its message on stderr} -body {
    set status [catch {exec tclsh $worst_tool --runs $case_runs --limits $case_limits \
        --cells csl_inv_1,csl_inv_2,csl_inv_4 --rows high --run "the test case" 2> [file join [temporaryDirectory] worst.err]}]
    set fd [open [file join [temporaryDirectory] worst.err]]
    set message [string trim [read $fd]]
    close $fd
    list $status $::errorCode $message
} -cleanup {
    file delete [file join [temporaryDirectory] worst.err]
} -match glob -result {1 {CHILDSTATUS * 1} {worst: high at ss temp=27 has 2 values, not one for each of the 3 cells}}

test worst-command-table {the command prints the table on stdout} -body {
    table-lines [exec tclsh $worst_tool --runs $case_runs --limits $case_limits \
        --cells csl_inv_1,csl_inv_2 --rows high --run "the test case"] high
} -result {| high | csl_inv_1 | at least 0.5 | V | 0.5001 at 27 C | 0.6 at 125 C | met |
| high | csl_inv_2 | at least 0.5 | V | 0.4999 at 125 C | 0.66 at 125 C | missed |}

file delete -force $case_runs
cleanupTests
