package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root size table1.tcl]

set table_fits [file join $test_root size fits]
set table_hand {vt 0.3 n 1.2 kp 3e-4 l 5e-7 w 1e-6}

# I = 12 uA into beta_D = 240 uA/V2 with n = 1.2 gives VOH - Vt = sqrt(0.12) = 0.34641 V
test table1-hand-voh {VOH of a hand-worked point} -body {
    within [dict get [table1::levels 12e-6 4 2.4e-4 $table_hand] voh] 0.64641 1e-5
} -result within

# Gv = 4: VM = Vt + 0.34641 / sqrt(5) and VOL = 0.34641 (1 - sqrt(0.75)) / 1.2
test table1-hand-vm-vol {VM and VOL of the same point} -body {
    set levels [table1::levels 12e-6 4 2.4e-4 $table_hand]
    list [within [dict get $levels vm] 0.45492 1e-5] [within [dict get $levels vol] 0.038675 1e-6]
} -result {within within}

test table1-inverse {beta_D and beta_L for a target VOH give that VOH back} -body {
    set betas [table1::size 12e-6 0.64641 4 $table_hand]
    list [within [dict get $betas beta_d] 2.4e-4 1e-8] [within [dict get $betas beta_l] 9.6e-4 1e-8]
} -result {within within}

test table1-gv-below-one {Gv just below 1 is refused} -body {
    table1::size 10e-6 0.6 0.999 $table_hand
} -returnCodes error -result {table1: Gv = 0.999 is out of range, Gv must be at least 1}

test table1-voh-at-vt {a target VOH at Vt is refused} -body {
    table1::size 10e-6 0.3 4 $table_hand
} -returnCodes error -result {table1: VOH = 0.3 V is out of range, VOH must lie above Vt (0.300 V)}

test table1-missing-fit {a corner without a fit file is named} -body {
    table1::fit $table_fits nocorner 27
} -returnCodes error -match glob -result {table1: *nocorner.tcl: file not found, no fit for corner nocorner}

test table1-missing-temperature {a temperature without a fit is named} -body {
    table1::fit $table_fits tt 85
} -returnCodes error -match glob -result {table1: *tt.tcl has no fit for tt at 85 C}

test table1-decimal-temperature {a temperature written as 27.0 finds the fit of 27 C} -body {
    expr {[table1::fit $table_fits tt 27.0] eq [table1::fit $table_fits tt 27]}
} -result 1

test table1-near-temperature {a temperature 0.01 C off a fit has none} -body {
    table1::fit $table_fits tt 27.01
} -returnCodes error -match glob -result {table1: *tt.tcl has no fit for tt at 27.01 C}

test table1-garbled-temperature {a temperature that is not a number is named} -body {
    table1::fit $table_fits tt warm
} -returnCodes error -match glob -result {table1: *tt.tcl has no fit for tt at warm C}

test table1-garbled-fit {a fit without n fails} -setup {
    set folder [file join [temporaryDirectory] garbled_fits]
    file mkdir $folder
    set fd [open [file join $folder tt.tcl] w]
    puts $fd {dict set fits tt 27 {vt 0.27 kp 3e-4 l 5e-07 w 1e-06}}
    close $fd
} -body {
    table1::fit $folder tt 27
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {table1: the fit for tt at 27 C has no n}

test table1-cdl-without-diode {a schematic without MD fails} -setup {
    set lacking [edited-copy [file join $test_root cells csl_inv_1.cdl] lacking.cdl {^MD .*$} {}]
} -body {
    table1::drawn $lacking
} -cleanup {
    removeFile lacking.cdl
} -returnCodes error -match glob -result {table1: *lacking.cdl has no device MD}

test table1-voh-hand {VOH of any gate from its current and beta_D, the same point} -body {
    within [table1::voh 12e-6 2.4e-4 $table_hand] 0.64641 1e-5
} -result within

test table1-voh-no-current {a current of zero is refused} -body {
    table1::voh 0 2.4e-4 $table_hand
} -returnCodes error -result {table1: I = 0 is out of range, I must be positive}

# MD of csl_nand3_1 is 340 nm by 500 nm, and the stack has no ML
test table1-drawn-diode {beta_D of a NAND3 from its MD alone} -body {
    within [table1::drawn_diode [file join $test_root cells csl_nand3_1.cdl] $table_hand] 2.04e-4 1e-9
} -result within

test table1-diode-missing {a schematic without MD fails, also where only MD is needed} -setup {
    set lacking [edited-copy [file join $test_root cells csl_nand3_1.cdl] lacking.cdl {^MD .*$} {}]
} -body {
    table1::drawn_diode $lacking $table_hand
} -cleanup {
    removeFile lacking.cdl
} -returnCodes error -match glob -result {table1: *lacking.cdl has no device MD}

# Each expression against an ngspice DC sweep of the drawn csl_inv_1 with its csl_bias at
# tt, 27 C. The extracted netlists come from `make extract`.
set table_extracted [list [file join $test_root build extracted csl_inv_1.spice] \
    [file join $test_root build extracted csl_bias.spice]]
set table_sweep [file join $test_root tests cases inverter_sweep.sp]

proc table-point {} {
    global table_fits table_extracted table_sweep test_root
    set fit [table1::fit $table_fits tt 27]
    set drawn [table1::drawn_betas [file join $test_root cells csl_inv_1.cdl] $fit]
    set levels [table1::levels 10e-6 [dict get $drawn gv] [dict get $drawn beta_d] $fit]
    return [list $levels [kit-values $table_sweep $table_extracted]]
}

foreach {level tolerance} {voh 0.020 vm 0.020 vol 0.020 vil 0.020 vih 0.020} {
    test table1-sweep-$level "Table I's $level lies within [expr {$tolerance * 1000}] mV of the sweep" -body {
        lassign [table-point] levels simulated
        within [dict get $levels $level] [dict get $simulated $level] $tolerance
    } -result within
}

# design review R9: the copy of Table I puts Gv^-1 under the root, which misses by far
test table1-sweep-vm-printed {the printed form of VM lies more than 100 mV from the sweep} -body {
    lassign [table-point] levels simulated
    expr {abs([dict get $levels vm_printed] - [dict get $simulated vm]) > 0.100}
} -result 1

cleanupTests
