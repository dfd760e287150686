package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root tools noise_table.tcl]
source [file join $test_root tests cases noise_runs.tcl]

set table_tool [file join $test_root tools noise_table.tcl]
set case_runs [noise-case-runs [file join [temporaryDirectory] noise_case]]
set case_limits [file join $test_root tests cases noise_limits.toml]

# the tool on the test case, with the given options in place of the case's
proc table-case {args} {
    global case_runs case_limits
    noise::run [dict merge [dict create --runs $case_runs --limits $case_limits --run "the test case"] $args]
}

# the lines of one section of the document, from its heading to the next
proc section {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} {
        return "no section $heading"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "## *" $line]} break
        if {[string match "|*" $line]} {
            lappend rows $line
        }
    }
    join $rows \n
}

# a copy of the case's runs with one edit in one run.log, which must take effect
proc edited-runs {run pattern replacement} {
    global case_runs
    set copy [file join [temporaryDirectory] noise_runs]
    file delete -force $copy
    file copy $case_runs $copy
    set path [file join $copy $run run.log]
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

# picking, each way with the worst first and then last
test noise-table-pick-largest-first {the largest value, given first} -body {
    noise::pick largest {1.3 1.08 1.29}
} -result 0

test noise-table-pick-largest-last {the largest value, given last} -body {
    noise::pick largest {2.29 1.95 2.3}
} -result 2

test noise-table-pick-least-first {the least value, given first} -body {
    noise::pick least {80 167 80.5}
} -result 0

test noise-table-pick-least-last {the least value, given last} -body {
    noise::pick least {40.5 92.8 40}
} -result 2

test noise-table-pick-equal {of equal values the first} -body {
    noise::pick largest {4.03 4.03 4.03}
} -result 0

test noise-table-heading {the document names its generator and the run} -body {
    lrange [split [table-case] \n] 0 2
} -match glob -result {{# Switching noise of each cell} {} {Written by tools/noise_table.tcl for the test case, from the runs of benches/noise.sp in *noise_case.}}

# Runs are taken tt before ss, each at -40, 27, 125 and 150 C. csl_inv_1 is largest at
# tt, -40 C (1.3 against 1.29 at ss, 150 C), csl_inv_2 at ss, 150 C (2.3 against 2.29),
# sg13g2_nand2_1 in the middle, at ss, 27 C; the others are equal everywhere and the first
# run is named.
test noise-table-spike {the largest spike of each cell and where it falls} -body {
    section [table-case] "Supply current spike"
} -result {| Cell | tt, 27 C (uA) | Largest (uA) | At |
|---|---|---|---|
| csl_inv_1 | 1.08 | 1.3 | tt, -40 C |
| csl_inv_2 | 1.95 | 2.3 | ss, 150 C |
| csl_inv_4 | 4.03 | 4.03 | tt, -40 C |
| csl_nand2_1 | 0.965 | 0.965 | tt, -40 C |
| csl_nand3_1 | 0.975 | 0.975 | tt, -40 C |
| csl_nor2_1 | 1.2 | 1.2 | tt, -40 C |
| sg13g2_inv_1 | 183 | 183 | tt, -40 C |
| sg13g2_nand2_1 | 181 | 190 | ss, 27 C |}

test noise-table-ratio {the least spike ratio of each CSL cell} -body {
    section [table-case] "Spike ratio, the quieter kit cell's spike over the cell's"
} -result {| Cell | tt, 27 C | Least | At |
|---|---|---|---|
| csl_inv_1 | 167 | 80 | tt, -40 C |
| csl_inv_2 | 92.8 | 40 | ss, 150 C |
| csl_inv_4 | 44.8 | 30 | ss, 27 C |
| csl_nand2_1 | 187 | 187 | tt, -40 C |
| csl_nand3_1 | 185 | 185 | tt, -40 C |
| csl_nor2_1 | 150 | 150 | tt, -40 C |}

test noise-table-delay {the largest delay of each cell} -body {
    section [table-case] "Delay, the larger of rise and fall"
} -result {| Cell | tt, 27 C (ps) | Largest (ps) | At |
|---|---|---|---|
| csl_inv_1 | 432 | 432 | tt, -40 C |
| csl_inv_2 | 490 | 490 | tt, -40 C |
| csl_inv_4 | 680 | 680 | tt, -40 C |
| csl_nand2_1 | 483 | 500 | ss, 150 C |
| csl_nand3_1 | 626 | 700 | tt, -40 C |
| csl_nor2_1 | 451 | 451 | tt, -40 C |
| sg13g2_inv_1 | 29.6 | 29.6 | tt, -40 C |
| sg13g2_nand2_1 | 46.2 | 60 | ss, 27 C |}

test noise-table-rate {the least toggle rate of each cell} -body {
    section [table-case] "Highest toggle rate that keeps a swing of 0.45 V"
} -result {| Cell | tt, 27 C (MHz) | Least (MHz) | At |
|---|---|---|---|
| csl_inv_1 | 501 | 501 | tt, -40 C |
| csl_inv_2 | 575 | 575 | tt, -40 C |
| csl_inv_4 | 540 | 400 | ss, 27 C |
| csl_nand2_1 | 470 | 470 | tt, -40 C |
| csl_nand3_1 | 428 | 428 | tt, -40 C |
| csl_nor2_1 | 455 | 330 | ss, 150 C |
| sg13g2_inv_1 | 14110 | 8000 | tt, -40 C |
| sg13g2_nand2_1 | 13700 | 13700 | tt, -40 C |}

# inputs that fail
test noise-table-no-run {a run that a row asks for and that is missing fails} -setup {
    set copy [edited-runs ss_temp_150 {^spike_ua = 1\.29$} {spike_ua = 1.29}]
    file delete -force [file join $copy ss_temp_150]
} -body {
    table-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {noise_table: *noise_runs has no run at ss, 150 C}

test noise-table-no-runs {a missing runs folder is named} -body {
    table-case --runs [file join [temporaryDirectory] nothere]
} -returnCodes error -match glob -result {noise_table: *nothere: folder not found}

test noise-table-no-log {a run folder without its log fails} -setup {
    set copy [edited-runs tt_temp_125 {^spike_ua = 4\.03$} {spike_ua = 4.03}]
    file delete [file join $copy tt_temp_125 run.log]
} -body {
    table-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {noise_table: *tt_temp_125/run.log: file not found}

test noise-table-garbled {a value that is not a number fails} -setup {
    set copy [edited-runs ss_temp_27 {^spike_ratio = 30$} {spike_ratio = nan}]
} -body {
    table-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {noise_table: *ss_temp_27/run.log: spike_ratio = nan is not a number}

test noise-table-short {a run with a value too few fails} -setup {
    set copy [edited-runs tt_temp_27 {^delay_ps = 680\n} {}]
} -body {
    table-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {noise_table: *tt_temp_27/run.log has 7 values of delay_ps, not one for each of its 8 cells}

test noise-table-long {a run with a value too many fails} -setup {
    set copy [edited-runs tt_temp_150 {^max_rate_mhz = 13700$} "max_rate_mhz = 13700\nmax_rate_mhz = 13700"]
} -body {
    table-case --runs $copy
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {noise_table: *tt_temp_150/run.log has 9 values of max_rate_mhz, not one for each of its 8 cells}

test noise-table-no-row {a limits file without a row of a figure fails} -setup {
    set limits [edited-copy $case_limits norow.toml {^figure = "noise\.delay_ps"$} {figure = "other.delay_ps"}]
} -body {
    table-case --limits $limits
} -cleanup {
    removeFile norow.toml
} -returnCodes error -match glob -result {noise_table: *norow.toml has no row of noise.delay_ps}

test noise-table-no-name {a run without --run fails} -body {
    noise::run [list --runs $case_runs --limits $case_limits]
} -returnCodes error -result {noise_table: --run is required}

test noise-table-unknown-option {an unknown option fails} -body {
    table-case --cells csl_inv_1
} -returnCodes error -result {noise_table: unknown option --cells}

# the command line
test noise-table-command {the command writes the document and names it} -setup {
    set out [file join [temporaryDirectory] noise.md]
    file delete $out
} -body {
    set said [exec tclsh $table_tool --runs $case_runs --limits $case_limits --run "the test case" --out $out]
    set fd [open $out]
    set text [read $fd]
    close $fd
    list $said [section $text "Supply current spike"]
} -cleanup {
    file delete $out
} -match glob -result {{wrote *noise.md} {| Cell | tt, 27 C (uA) | Largest (uA) | At |*| sg13g2_nand2_1 | 181 | 190 | ss, 27 C |}}

test noise-table-command-fails {a failure exits 1 with its message on stderr and writes nothing} -setup {
    set out [file join [temporaryDirectory] noise.md]
    file delete $out
} -body {
    set status [catch {exec tclsh $table_tool --runs [file join [temporaryDirectory] nothere] --limits $case_limits \
        --run "the test case" --out $out 2> [file join [temporaryDirectory] noise.err]}]
    set fd [open [file join [temporaryDirectory] noise.err]]
    set message [string trim [read $fd]]
    close $fd
    list $status [lindex $::errorCode 0] [file exists $out] $message
} -cleanup {
    file delete [file join [temporaryDirectory] noise.err]
} -match glob -result {1 CHILDSTATUS 0 {noise_table: *nothere: folder not found}}

file delete -force $case_runs
cleanupTests
