package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# benches/group.sp on the extracted cells at ss, 1.08 V, -40 C, where the CSL drivers are
# slowest. The extracted netlists, sg13g2_inv_1's too, come from `make extract`. Gives every
# value printed under each name, in order.
proc group-at-ss-cold {} {
    global test_root
    set fd [open [file join $test_root benches group.sp]]
    set lines [split [string map {{{vdd}} 1.08} [read $fd]] \n]
    close $fd
    set deck [makeFile [join [concat [list [lindex $lines 0] ".lib cornerMOSlv.lib mos_ss" ".temp -40"] \
        [lrange $lines 1 end]] \n] group_ss_cold.sp]
    set netlists {}
    foreach cell {csl_inv_1 csl_nand2_1 csl_nand3_1 csl_nor2_1 csl_bias csl_biascap sg13g2_inv_1} {
        lappend netlists [file join $test_root build extracted $cell.spice]
    }
    try {
        return [kit-values $deck $netlists]
    } finally {
        removeFile group_ss_cold.sp
    }
}

# gives "within" when every value lies in [low, high]
proc inside {values low high} {
    if {[llength $values] == 0} {
        return "no values"
    }
    foreach value $values {
        if {$value < $low || $value > $high} {
            return "got $values"
        }
    }
    return within
}

set rail_values [group-at-ss-cold]

# The group's bias and its three csl_biascap return the charge that the outputs couple into
# VBP through their own VDD pins, so on a rail shared with the gates, which row group_supply
# judges, the supply moves more than the gates' own.
test group-rail-supply {on a shared rail, the group's supply stays within 5% at ss, -40 C} -body {
    inside [dict get $rail_values supply_dev_rail_pct] -5 5
} -result within

test group-rail-spike {on a shared rail, the kit group's peak is 10 times the CSL group's at ss, -40 C} -body {
    inside [dict get $rail_values spike_ratio_rail] 10 1e9
} -result within

test group-rail-kit {on a shared rail, the kit-driven group's supply stays within 5% at ss, -40 C} -body {
    inside [dict get $rail_values supply_dev_rail_kit_pct] -5 5
} -result within

test group-rail-gates {on a shared rail, the mixed group's supply stays within 5% at ss, -40 C} -body {
    inside [dict get $rail_values supply_dev_rail_gates_pct] -5 5
} -result within

test group-rail-vdd-step {a 10 mV step of the shared VDD moves the held groups' supply by less than 1% at ss, -40 C} -body {
    inside [dict get $rail_values vdd_step_pct] -1 1
} -result within

test group-own-supply {the gates' own supply stays within 5% at ss, -40 C} -body {
    inside [dict get $rail_values supply_dev_pct] -5 5
} -result within

cleanupTests
