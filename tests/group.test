package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# gives "near" when each value is within a fraction of the one expected, in order
proc near {values expected fraction} {
    if {[llength $values] != [llength $expected]} {
        return "got $values"
    }
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $fraction * abs($wanted)} {
            return "got $values"
        }
    }
    return near
}

set bench_group [file join $test_root benches group.sp]
set group_stubs [file join $test_root tests cases group_stubs.sp]

test group-kick {VBP moves -12 mV after the rising edge and +7 mV after the falling one, each from the settled value after it} -body {
    rounded [bench-values $bench_group $group_stubs vbp_kick_mv]
} -result {-12.00 7.00}

test group-supply {the supply current is 5% high after the rising edge and 3% low after the falling one, each against its settled value after that edge} -body {
    rounded [bench-values $bench_group $group_stubs supply_dev_pct]
} -result {5.00 -3.00}

# The static current of the csl_inv_1 stand-in changes at mid-swing, 45 ps into the rising
# ramp and 55 ps into the falling one. A gate's excess charge is then 1.0018 fC after the
# rise and -0.6622 fC after the fall, against 1.94 fC and 62.4 fC for sg13g2_inv_1.
test group-charge {the kit group's excess charge over the CSL group's, rising edge first} -body {
    near [bench-values $bench_group $group_stubs charge_ratio] {1.9365 -94.234} 0.01
} -result near

test group-no-cell {a deck whose kit cell is missing fails} -setup {
    set lacking [edited-copy $group_stubs lacking.sp {^\.subckt sg13g2_inv_1 .*$} {.subckt other Y A VDD VSS}]
} -body {
    bench-values $bench_group $lacking charge_ratio
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *group.sp did not run: *}

cleanupTests
