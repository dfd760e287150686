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

# one run of the bench on the stand-ins serves every test that reads it unchanged
set stub_run [deck-values $bench_group [list $group_stubs]]
proc stub-values {name} {
    global stub_run
    if {![dict exists $stub_run $name]} {
        error "stub-values: the bench printed no $name"
    }
    dict get $stub_run $name
}

# Every gate under test has a driver of its own kind, so its input falls at the rise edge
# and rises at the fall edge; each figure is printed for the rise edge first. The kicks
# are 16 x 0.4375 uA and 16 x 0.75 uA (twice that from a kit cell's full swing) into 1 kohm,
# each from the settled value after its edge.
test group-kick {VBP of the CSL-driven group moves +7 mV at the rise edge and -12 mV at the fall edge} -body {
    rounded [stub-values vbp_kick_mv]
} -result {7.00 -12.00}

test group-kick-kit {VBP of the kit-driven group moves +7 mV and -24 mV} -body {
    rounded [stub-values vbp_kick_kit_mv]
} -result {7.00 -24.00}

# The 0.2 ns spikes end before the first window, 1 ns after the edge.
test group-supply {the CSL-driven group draws 3% less after its inputs fall and 5% more after they rise} -body {
    rounded [stub-values supply_dev_pct]
} -result {-3.00 5.00}

test group-supply-kit {the kit-driven group draws 3% less and 10% more} -body {
    rounded [stub-values supply_dev_kit_pct]
} -result {-3.00 10.00}

# On the shared rail the bias adds 20 uA and its three hold capacitors 36 uA to the settled
# 160 uA, and the bias draws 10 uA more while VBP is 12 mV low after the inputs rise:
# -4.8 uA / 216 uA = -2.2222% and (8 + 10) uA / 216 uA = 8.3333%.
test group-supply-rail {the CSL-driven group with its bias and hold capacitors on the same rail} -body {
    near [stub-values supply_dev_rail_pct] {-2.2222 8.3333} 0.001
} -result near

# A bench that leaves the bias and hold current out of the shared-rail sum gives the gates'
# own -3% and 5%, so the hand-worked values above catch it.
test group-supply-rail-gates-only {a shared-rail sum without the bias and hold current misses the hand values} -setup {
    set lacking [edited-copy $bench_group lacking.sp {^(\s*let supply = i\(vgroup\)) \+ i\(vgroupb\)$} {\1}]
} -body {
    set values [bench-values $lacking $group_stubs supply_dev_rail_pct]
    list [near $values {-2.2222 8.3333} 0.001] [rounded $values]
} -cleanup {
    removeFile lacking.sp
} -match glob -result {{got *} {-3.00 5.00}}

# The kit-driven group's inputs swing past 0.9 V, so its rise draws 16 uA more and its kick of
# -24 mV takes VBP below 0.545 V: -4.8 uA / 216 uA = -2.2222% and (16 + 10) uA / 216 uA = 12.037%.
test group-supply-rail-kit {the kit-driven group with its bias and hold capacitors on the same rail} -body {
    near [stub-values supply_dev_rail_kit_pct] {-2.2222 12.037} 0.001
} -result near

# the mixed group: -5 uA / 216 uA = -2.3148% and (8.16 + 10) uA / 216 uA = 8.4074%
test group-supply-rail-gates {the mixed group with its bias and hold capacitors on the same rail} -body {
    near [stub-values supply_dev_rail_gates_pct] {-2.3148 8.4074} 0.001
} -result near

# Each held group draws 160 uA in its gates, 20 uA in its bias and 36 uA in its capacitors.
# 10 mV more VDD adds 16 x 1 uA in the gates and 3 x 0.1 uA in the capacitors: +16.3 uA /
# 216 uA = +7.5463% at the step up and -16.3 uA / 232.3 uA = -7.0168% at the step down,
# inputs low and then high. Without the bias and capacitors it would be +10% and -9.0909%.
test group-vdd-step {a 10 mV step of the held groups' shared VDD, up and down, in each input state} -body {
    near [stub-values vdd_step_pct] {7.5463 -7.0168 7.5463 -7.0168} 0.001
} -result near

# Peaks from the settled current: the CSL group 16 x (0.3 + 1) uA = 20.8 uA and
# 16 x (0.5 + 2) uA = 40 uA, the kit group 16 x 31.2 uA = 499.2 uA and 16 x 0.97 uA
# = 15.52 uA, so the ratios are 24.0 and 0.388. Without the spikes they would be 104 and 1.94.
test group-spike-ratio {the kit group's peak deviation over the CSL group's, each edge} -body {
    near [stub-values spike_ratio] {24.0 0.388} 0.01
} -result near

# On the shared rail the fall edge's peak is 40 uA + 10 uA from the bias: 15.52 / 50 = 0.3104.
test group-spike-ratio-rail {the same ratio with the CSL group's bias on its rail} -body {
    near [stub-values spike_ratio_rail] {24.0 0.3104} 0.01
} -result near

# Excess charge: the CSL group 16 x (0.3 uA x 2 ns + 1 uA x 0.2 ns) = 12.8 fC less and
# 16 x (0.5 uA x 2 ns + 2 uA x 0.2 ns) = 22.4 fC more, the kit group 998.4 fC and 31.04 fC more.
test group-charge {the kit group's excess charge over the CSL group's, rise edge first} -body {
    near [stub-values charge_ratio] {-78.0 1.3857} 0.01
} -result near

# The mixed group holds 4 of each gate kind. Its outputs rise at the rise edge and source
# 4 x (0.4375 + 0.5 + 0.75 + 0.5625) uA = 9 uA into VBP, and at the fall edge sink
# 4 x (0.75 + 1.125 + 1.75 + 1.5) uA = 20.5 uA, just past the 20 mV of bias_kick_gates.
# A NAND whose held inputs were not high, or a NOR whose inputs did not both move, would
# leave its share out.
test group-kick-gates {VBP of the mixed group moves +9 mV and -20.5 mV} -body {
    rounded [stub-values vbp_kick_gates_mv]
} -result {9.00 -20.50}

# -4 x (0.3 + 0.2 + 0.4 + 0.35) uA / 160 uA = -3.125% and 4 x (0.5 + 0.44 + 0.6 + 0.5) uA
# / 160 uA = 5.1%, just past the 5% of group_supply_gates
test group-supply-gates {the mixed group draws 3.125% less and 5.1% more} -body {
    near [stub-values supply_dev_gates_pct] {-3.125 5.1} 0.001
} -result near

test group-gates-no-figure {a bench that prints no kick for the mixed group fails} -setup {
    set lacking [edited-copy $bench_group lacking.sp {^\s*echo "vbp_kick_gates_mv = \$&kick"$} {}]
} -body {
    bench-values $lacking $group_stubs vbp_kick_gates_mv
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *lacking.sp did not run: *}

test group-gates-no-cell {a deck whose csl_nand3_1 is missing fails} -setup {
    set lacking [edited-copy $group_stubs lacking.sp {^\.subckt csl_nand3_1 .*$} {.subckt other A B C Y VBP VDD VSS}]
} -body {
    bench-values $bench_group $lacking supply_dev_gates_pct
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *group.sp did not run: *}

test group-no-cell {a deck whose kit cell is missing fails} -setup {
    set lacking [edited-copy $group_stubs lacking.sp {^\.subckt sg13g2_inv_1 .*$} {.subckt other Y A VDD VSS}]
} -body {
    bench-values $bench_group $lacking charge_ratio
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *group.sp did not run: *}

cleanupTests
