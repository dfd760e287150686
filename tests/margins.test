package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the margin lines and the deck's own error lines that a deck prints before it ends,
# whether or not it runs through
proc printed-margins {deck cells} {
    lassign [run-deck $deck [list $cells]] status output
    return [regexp -all -inline -line {^(?:nm[hl]_v = |error: ).*$} $output]
}

set bench_margins [file join $test_root benches margins.sp]
set margins_stubs [file join $test_root tests cases margins_stubs.sp]

# The gain of each stand-in, -6 (vh - vl) / w x (1 - x), is -1 where x (1 - x) = w / 6 (vh - vl):
#   csl_inv_1  w / 6 (vh - vl) = 0.27 / 3.0 = 0.09, x = 0.1 and 0.9
#              VIL = 0.20 + 0.1 x 0.27 = 0.227, VIH = 0.20 + 0.9 x 0.27 = 0.443
#   csl_inv_2  0.459 / 3.6 = 0.1275, x = 0.15 and 0.85
#              VIL = 0.12 + 0.15 x 0.459 = 0.18885, VIH = 0.12 + 0.85 x 0.459 = 0.51015
#   csl_inv_4  0.2916 / 3.24 = 0.09, x = 0.1 and 0.9
#              VIL = 0.30 + 0.1 x 0.2916 = 0.32916, VIH = 0.30 + 0.9 x 0.2916 = 0.56244
# Each curve is flat below a and above a + w, and vh and vl lie outside that span, so a
# chain of like gates gives VOH = vh and VOL = vl:
#   csl_inv_1  NMH = 0.60 - 0.443 = 0.157      NML = 0.227 - 0.10 = 0.127
#   csl_inv_2  NMH = 0.64 - 0.51015 = 0.12985  NML = 0.18885 - 0.04 = 0.14885
#   csl_inv_4  NMH = 0.62 - 0.56244 = 0.05756  NML = 0.32916 - 0.08 = 0.24916
# Each input of a gate has its own a and w, and its other inputs hold their factors at 1
# (NAND) or 0 (NOR):
#   csl_nand2_1  vh 0.60, vl 0.08, w / 6 (vh - vl) = w / 3.12
#                A  0.2808 / 3.12 = 0.09, VIL 0.27808, VIH 0.50272, NMH 0.09728, NML 0.19808
#                B  0.3978 / 3.12 = 0.1275, VIL 0.20967, VIH 0.48813, NMH 0.11187, NML 0.12967
#   csl_nand3_1  vh 0.63, vl 0.06, w / 3.42
#                A  0.3078 / 3.42 = 0.09, VIL 0.25078, VIH 0.49702, NMH 0.13298, NML 0.19078
#                B  0.5472 / 3.42 = 0.16 (x = 0.2 and 0.8), VIL 0.17944, VIH 0.50776, NMH 0.12224, NML 0.11944
#                C  0.43605 / 3.42 = 0.1275, VIL 0.24541, VIH 0.55064, NMH 0.07936, NML 0.18541
#   csl_nor2_1   vh 0.58, vl 0.10, w / 2.88
#                A  0.2592 / 2.88 = 0.09, VIL 0.26592, VIH 0.47328, NMH 0.10672, NML 0.16592
#                B  0.3672 / 2.88 = 0.1275, VIL 0.25508, VIH 0.51212, NMH 0.06788, NML 0.15508
# The sweep's 2 mV steps move these by at most 0.5 mV.
test margins-high {VOH of a like gate minus the upper unity-gain point, each cell and input} -body {
    within [bench-values $bench_margins $margins_stubs nmh_v] \
        {0.157 0.12985 0.05756 0.09728 0.11187 0.13298 0.12224 0.07936 0.10672 0.06788} 0.001
} -result within

test margins-low {the lower unity-gain point minus VOL of a like gate, each cell and input} -body {
    within [bench-values $bench_margins $margins_stubs nml_v] \
        {0.127 0.14885 0.24916 0.19808 0.12967 0.19078 0.11944 0.18541 0.16592 0.15508} 0.001
} -result within

# With w = 1.2 the steepest gain of csl_inv_2 is 1.5 x 0.60 / 1.2 = 0.75.
test margins-shallow {a curve that never reaches a gain of -1 fails the run} -setup {
    set shallow [edited-copy $margins_stubs shallow.sp {^bout Y VSS v = 0\.64 .*$} \
        {bout Y VSS v = 0.64 - 0.60 * smooth((v(A, VSS) - 0.12) / 1.2)}]
} -body {
    bench-values $bench_margins $shallow nmh_v
} -cleanup {
    removeFile shallow.sp
} -returnCodes error -match glob -result {bench-values: *margins.sp did not run: *}

test margins-shallow-silent {a curve that never reaches a gain of -1 stops the deck before any margin is printed} -setup {
    set shallow [edited-copy $margins_stubs shallow.sp {^bout Y VSS v = 0\.64 .*$} \
        {bout Y VSS v = 0.64 - 0.60 * smooth((v(A, VSS) - 0.12) / 1.2)}]
} -body {
    printed-margins $bench_margins $shallow
} -cleanup {
    removeFile shallow.sp
} -result {{error: csl_inv_2 input a has no unity-gain point on one side}}

# With a = 0.70 csl_inv_4 falls through a gain of -1 at 0.70 + 0.1 x 0.2916 = 0.72916 and
# would come back only at 0.70 + 0.9 x 0.2916 = 0.96244, beyond the sweep's end at 0.9 V.
test margins-one-side {a curve with its upper unity-gain point beyond the sweep fails the run} -setup {
    set late [edited-copy $margins_stubs late.sp {^bout Y VSS v = 0\.62 .*$} \
        {bout Y VSS v = 0.62 - 0.54 * smooth((v(A, VSS) - 0.70) / 0.2916)}]
} -body {
    bench-values $bench_margins $late nml_v
} -cleanup {
    removeFile late.sp
} -returnCodes error -match glob -result {bench-values: *margins.sp did not run: *}

# ngspice gives the deck's names in lower case
test margins-deaf-input {a gate whose input C has no effect stops the deck, naming the cell and input} -setup {
    set deaf [edited-copy $margins_stubs deaf.sp {\* smooth\(\(v\(C, VSS\) - 0\.18\) / 0\.43605\)$} {}]
} -body {
    printed-margins $bench_margins $deaf
} -cleanup {
    removeFile deaf.sp
} -result {{error: csl_nand3_1 input c has no unity-gain point on one side}}

test margins-no-cell {a deck whose csl_inv_4 is missing fails} -setup {
    set lacking [edited-copy $margins_stubs lacking.sp {^\.subckt csl_inv_4 .*$} {.subckt other A Y VBP VDD VSS}]
} -body {
    bench-values $bench_margins $lacking nmh_v
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *margins.sp did not run: *}

test margins-no-gate {a deck whose csl_nand3_1 is missing fails} -setup {
    set lacking [edited-copy $margins_stubs lacking.sp {^\.subckt csl_nand3_1 .*$} {.subckt other A B C Y VBP VDD VSS}]
} -body {
    bench-values $bench_margins $lacking nmh_v
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *margins.sp did not run: *}

cleanupTests
