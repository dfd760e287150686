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
#
# The gates take each input in turn, with the other inputs at the high of the first gate of
# the chain (NAND) or at the low of the second (NOR). The second NAND has every input high,
# the second NOR only A, with B at 0 V:
#   csl_nand2_1  vh 0.62  VOL 0.40 - 0.5 x 0.62 = 0.090
#                A: VOH 0.62 - 0.2 x 0.090 - 0.1 x 0.62 = 0.540, step (10.0 - 10.4) / 10.4 = -3.8462%
#                B: VOH 0.62 - 0.2 x 0.62 - 0.1 x 0.090 = 0.487, step (10.0 - 10.2) / 10.2 = -1.9608%
#   csl_nand3_1  vh 0.64  VOL 0.35 - 0.4 x 0.64 = 0.094
#                A: VOH 0.64 - 0.2 x 0.094 - 0.15 x 0.64 = 0.5252, step (10.1 - 10.6) / 10.6 = -4.7170%
#                B: VOH 0.64 - 0.25 x 0.64 - 0.1 x 0.094 = 0.4706, step (10.1 - 10.5) / 10.5 = -3.8095%
#                C: VOH 0.64 - 0.3 x 0.64 - 0.05 x 0.094 = 0.4433, step (10.1 - 10.3) / 10.3 = -1.9417%
#   csl_nor2_1   vh 0.61  vl 0.30 - 0.3 x 0.61 = 0.117, VOH 0.61 - 0.3 x 0.117 = 0.5749 for both
#                A: VOL 0.30 - 0.3 x 0.61 - 0.2 x 0.117 = 0.0936, step (10.1 - 9.8) / 9.8 = 3.0612%
#                B: VOL 0.30 - 0.3 x 0.117 - 0.2 x 0.61 = 0.1429, step (10.3 - 9.8) / 9.8 = 5.1020%
test levels-high {VOH of each cell and input, that input at a like gate's low} -body {
    within [bench-values $bench_levels $levels_stubs voh_v] \
        {0.570 0.620 0.529 0.540 0.487 0.5252 0.4706 0.4433 0.5749 0.5749} 0.001
} -result within

test levels-low {VOL of each cell and input, that input at a like gate's high} -body {
    within [bench-values $bench_levels $levels_stubs vol_v] \
        {0.060 0.040 0.102 0.090 0.090 0.094 0.094 0.094 0.0936 0.1429} 0.001
} -result within

test levels-swing {VOH minus VOL of each cell and input} -body {
    within [bench-values $bench_levels $levels_stubs swing_v] \
        {0.510 0.580 0.427 0.450 0.397 0.4312 0.3766 0.3493 0.4813 0.4320} 0.001
} -result within

test levels-supply-step {low-output current over high-output current of each cell and input, each on its own branch} -body {
    within [bench-values $bench_levels $levels_stubs supply_step_pct] \
        {-1.9417 2.5510 -1.4851 -3.8462 -1.9608 -4.7170 -3.8095 -1.9417 3.0612 5.1020} 0.001
} -result within

# the gates give the levels of their first input
test levels-by-name {VOH printed once under each cell's name} -body {
    set values {}
    foreach cell {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1} {
        lappend values {*}[bench-values $bench_levels $levels_stubs voh_${cell}_v]
    }
    within $values {0.570 0.620 0.529 0.540 0.5252 0.5749} 0.001
} -result within

test levels-current-by-name {high-output current of each cell under its name, in A} -body {
    set values {}
    foreach cell {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1} {
        lappend values {*}[bench-values $bench_levels $levels_stubs ioh_${cell}_a]
    }
    within $values {10.3e-6 19.6e-6 40.4e-6 10.4e-6 10.6e-6 9.8e-6} 1e-9
} -result within

# tools/worst.tcl takes the values in this order from tools/cell_names.tcl
test levels-order {the library's cells and inputs come in the order the deck prints them} -body {
    exec tclsh [file join $test_root tools cell_names.tcl] --inputs
} -result {csl_inv_1
csl_inv_2
csl_inv_4
csl_nand2_1/A
csl_nand2_1/B
csl_nand3_1/A
csl_nand3_1/B
csl_nand3_1/C
csl_nor2_1/A
csl_nor2_1/B}

test levels-no-cell {a deck whose csl_inv_4 is missing fails} -setup {
    set lacking [edited-copy $levels_stubs lacking.sp {^\.subckt csl_inv_4 .*$} {.subckt other A Y VBP VDD VSS}]
} -body {
    bench-values $bench_levels $lacking voh_v
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *levels.sp did not run: *}

test levels-no-gate {a deck whose csl_nor2_1 is missing fails} -setup {
    set lacking [edited-copy $levels_stubs lacking.sp {^\.subckt csl_nor2_1 .*$} {.subckt other A B Y VBP VDD VSS}]
} -body {
    bench-values $bench_levels $lacking voh_v
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *levels.sp did not run: *}

cleanupTests
