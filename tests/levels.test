package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench_levels [file join $test_root benches levels.sp]
set levels_stubs [file join $test_root tests cases levels_stubs.sp]

# Each stand-in's output follows its input, so the levels tell which driver it had. The
# first like gate of a chain sees 0 V and gives vh, the second sees vh, and the gates under
# test see those two levels:
#   csl_inv_1  vh 0.60  VOL 0.30 - 0.4 x 0.60 = 0.060  VOH 0.60 - 0.5 x 0.060 = 0.570
#   csl_inv_2  vh 0.64  VOL 0.36 - 0.5 x 0.64 = 0.040  VOH 0.64 - 0.5 x 0.040 = 0.620
#   csl_inv_4  vh 0.58  VOL 0.45 - 0.6 x 0.58 = 0.102  VOH 0.58 - 0.5 x 0.102 = 0.529
# The supply steps are (10.1 - 10.3) / 10.3 = -1.9417%, (20.1 - 19.6) / 19.6 = 2.5510%
# and (39.8 - 40.4) / 40.4 = -1.4851%.
test levels-high {VOH of each cell, its input at a like gate's low} -body {
    within [bench-values $bench_levels $levels_stubs voh_v] {0.570 0.620 0.529} 0.001
} -result within

test levels-low {VOL of each cell, its input at a like gate's high} -body {
    within [bench-values $bench_levels $levels_stubs vol_v] {0.060 0.040 0.102} 0.001
} -result within

test levels-swing {VOH minus VOL of each cell} -body {
    within [bench-values $bench_levels $levels_stubs swing_v] {0.510 0.580 0.427} 0.001
} -result within

test levels-supply-step {low-output current over high-output current of each cell, each on its own branch} -body {
    within [bench-values $bench_levels $levels_stubs supply_step_pct] {-1.9417 2.5510 -1.4851} 0.001
} -result within

test levels-by-name {VOH printed under each cell's name} -body {
    set values {}
    foreach cell {csl_inv_1 csl_inv_2 csl_inv_4} {
        lappend values {*}[bench-values $bench_levels $levels_stubs voh_${cell}_v]
    }
    within $values {0.570 0.620 0.529} 0.001
} -result within

test levels-current-by-name {high-output current of each cell under its name, in A} -body {
    set values {}
    foreach cell {csl_inv_1 csl_inv_2 csl_inv_4} {
        lappend values {*}[bench-values $bench_levels $levels_stubs ioh_${cell}_a]
    }
    within $values {10.3e-6 19.6e-6 40.4e-6} 1e-9
} -result within

test levels-no-cell {a deck whose csl_inv_4 is missing fails} -setup {
    set lacking [edited-copy $levels_stubs lacking.sp {^\.subckt csl_inv_4 .*$} {.subckt other A Y VBP VDD VSS}]
} -body {
    bench-values $bench_levels $lacking voh_v
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *levels.sp did not run: *}

cleanupTests
