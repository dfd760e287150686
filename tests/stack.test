package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root size stack.tcl]

# a copy of a schematic whose devices are instances of the kit's models
proc instance-netlist {cell} {
    global test_root
    set fd [open [file join $test_root cells $cell.cdl]]
    set text [read $fd]
    close $fd
    regsub -all -line {^M} $text {xm} text
    return [makeFile $text $cell.spice]
}

proc factor-file {text} {
    set folder [file join [temporaryDirectory] stack_factor]
    file delete -force $folder
    file mkdir $folder
    set fd [open [file join $folder stack.tcl] w]
    puts $fd $text
    close $fd
    return $folder
}

# printed values of a run with two stacks, one of them edited
proc run-values {edit} {
    set values {-i(vd1) 1.0e-5 -i(vd2) 1.0e-5 -i(vd3) 1.0e-5
        v(n2_1) 0.012 @n.xm2_1.nsg13_lv_nmos[vth] 0.290 @n.xm2_2.nsg13_lv_nmos[vth] 0.288
        v(n3_1) 0.017 v(n3_2) 0.008 @n.xm3_1.nsg13_lv_nmos[vth] 0.291
        @n.xm3_2.nsg13_lv_nmos[vth] 0.290 @n.xm3_3.nsg13_lv_nmos[vth] 0.288}
    return [dict merge $values $edit]
}

test stack-factor-weak-stack {a stack carrying 80% of the current gets 1.25 times the width} -body {
    format %.4f [dict get [stack::measure [run-values {-i(vd2) 0.8e-5}] {2 3}] 2 factor]
} -result 1.2500

test stack-threshold-order {the rise is the top device's threshold over the lowest, either way round} -body {
    set rises {}
    foreach edit {{@n.xm3_1.nsg13_lv_nmos[vth] 0.295} {@n.xm3_3.nsg13_lv_nmos[vth] 0.299}} {
        lappend rises [format %.1f [dict get [stack::measure [run-values $edit] {2 3}] 3 rise_mv]]
    }
    set rises
} -result {7.0 -8.0}

test stack-missing-figure {a run that printed no current for a stack fails} -body {
    stack::measure [dict remove [run-values {}] -i(vd3)] {2 3}
} -returnCodes error -result {stack: the run printed no -i(vd3)}

test stack-no-current {a stack carrying no current fails} -body {
    stack::measure [run-values {-i(vd2) 0}] {2 3}
} -returnCodes error -result {stack: the stack of 2 carries no current (0 A)}

test stack-garbled {a value that is not a number fails} -body {
    stack::readings "v(n2_1) = nan"
} -returnCodes error -result {stack: v(n2_1) = nan is not a number}

test stack-factor-limits {factors just inside 0.8 and 1.5 are read, just outside refused} -body {
    lmap factor {0.79 0.81 1.49 1.51} {
        set folder [factor-file "dict set stacks 2 {factor $factor}"]
        expr {[catch {stack::factor $folder 2}] ? "refused" : "read"}
    }
} -result {refused read read refused}

test stack-factor-missing {a missing factor file fails with its name} -body {
    stack::factor [file join [temporaryDirectory] nofolder] 2
} -returnCodes error -match glob -result {stack: */nofolder/stack.tcl: file not found}

test stack-factor-no-depth {a file without the depth asked for fails} -body {
    stack::factor [factor-file "dict set stacks 2 {factor 1.0}"] 3
} -returnCodes error -match glob -result {stack: */stack.tcl has no factor for a stack of 3}

# The upper device's source sits at Vx, so in the bulk-referenced square law its threshold,
# taken from its source, rises by (n - 1) Vx: 0.115 x 12.87 mV = 1.48 mV at tt, 27 C.
test stack-rise-hand {the committed threshold rise of the NAND2 stack is (n - 1) Vx within 15%} -body {
    set stacks {}
    source [file join $test_root size fits stack.tcl]
    set fit [table1::fit [file join $test_root size fits] tt 27]
    set source [lindex [dict get $stacks 2 sources] 0]
    set hand [expr {([dict get $fit n] - 1) * $source * 1e3}]
    set measured [dict get $stacks 2 rise_mv]
    expr {abs($measured / $hand - 1) < 0.15 ? "within" : "hand $hand mV, measured $measured mV"}
} -result within

# second simulation: the widened stacks reach the low level of an inverter at their Gv, and
# a stack that keeps the inverter's width does not
test stack-low-level {the NAND stacks of the schematics hold the VOL of an inverter at their Gv within 1 mV} -setup {
    set netlists [lmap cell {csl_bias csl_inv_1 csl_nand2_1 csl_nand3_1} {instance-netlist $cell}]
} -body {
    set values [kit-values [file join $test_root tests cases stack_vol.sp] $netlists]
    lassign [lmap name {vol_inv45 vol_inv40 vol_nand2 vol_nand3 vol_narrow} {dict get $values $name}] \
        inverter45 inverter40 nand2 nand3 narrow
    list [expr {abs($nand2 - $inverter45) < 1e-3}] [expr {abs($nand3 - $inverter40) < 1e-3}] \
        [expr {$narrow - $inverter45 > 10e-3}]
} -cleanup {
    foreach cell {csl_bias csl_inv_1 csl_nand2_1 csl_nand3_1} {
        removeFile $cell.spice
    }
} -result {1 1 1}

file delete -force [file join [temporaryDirectory] stack_factor]
cleanupTests
