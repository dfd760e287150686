package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench_bias [file join $test_root benches bias.sp]
set bench_stubs [file join $test_root tests cases bias_stubs.sp]

test bench-bias-sense {the high-output gate's error comes first, and each is against 10 uA} -body {
    rounded [bench-values $bench_bias $bench_stubs current_error_pct]
} -result {4.00 -3.00}

test bench-bias-levels {the levels printed are those of the gate in each state} -body {
    rounded [concat [bench-values $bench_bias $bench_stubs voh_v] [bench-values $bench_bias $bench_stubs vol_v]]
} -result {0.60 0.05}

test bench-bias-startup {the settling time after power-up, with the three capacitors and bare} -body {
    within [concat [bench-values $bench_bias $bench_stubs startup_ns_caps] \
        [bench-values $bench_bias $bench_stubs startup_ns_bare]] {465.5 51.05} 2
} -result within

test bench-bias-no-cell {a deck whose cells are missing fails} -setup {
    set lacking [edited-copy $bench_stubs lacking.sp {^\.subckt csl_bias.*$} {.subckt other VBN VBP VDD VSS}]
} -body {
    bench-values $bench_bias $lacking current_error_pct
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *bias.sp did not run: *}

cleanupTests
