package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set netlist_built [file join [temporaryDirectory] netlist]
lassign [build-cells netlist csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1 csl_bias csl_biascap] netlist_status netlist_error
if {$netlist_status != 0} {
    error "netlist.test: the generator failed: $netlist_error"
}
set netlist_inv [file join $test_root cells csl_inv_1.cdl]

foreach cell {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1} {
    test netlist-$cell "the generated $cell matches cells/$cell.cdl" -body {
        compare-netlists [file join $netlist_built cdl $cell.cdl] [file join $test_root cells $cell.cdl] $cell
    } -result match
}

test netlist-bias {the generated csl_bias matches cells/csl_bias.cdl} -body {
    compare-netlists [file join $netlist_built cdl csl_bias.cdl] [file join $test_root cells csl_bias.cdl] csl_bias
} -result match

test netlist-biascap {the generated csl_biascap matches cells/csl_biascap.cdl} -body {
    compare-netlists [file join $netlist_built cdl csl_biascap.cdl] [file join $test_root cells csl_biascap.cdl] csl_biascap
} -result match

test netlist-width {a logic device 2% wider in the schematic is caught} -setup {
    set wider [edited-copy $netlist_inv wider.cdl {w=1.59u} {w=1.62u}]
} -body {
    compare-netlists [file join $netlist_built cdl csl_inv_1.cdl] $wider csl_inv_1
} -cleanup {
    removeFile wider.cdl
} -result {property errors}

test netlist-wiring {a diode whose gate sits on A in the schematic is caught} -setup {
    set rewired [edited-copy $netlist_inv rewired.cdl {^MD Y Y } {MD Y A }]
} -body {
    compare-netlists [file join $netlist_built cdl csl_inv_1.cdl] $rewired csl_inv_1
} -cleanup {
    removeFile rewired.cdl
} -result mismatch

test netlist-stack-order {a NAND2 whose inputs trade places in the stack is caught} -setup {
    set nand2 [file join $test_root cells csl_nand2_1.cdl]
    set swapped [edited-copy $nand2 swapped.cdl {^MLA Y A N1 } {MLA Y B N1 }]
    set swapped [edited-copy $swapped swapped.cdl {^MLB N1 B VSS } {MLB N1 A VSS }]
} -body {
    compare-netlists [file join $netlist_built cdl csl_nand2_1.cdl] $swapped csl_nand2_1
} -cleanup {
    removeFile swapped.cdl
} -result mismatch

test netlist-missing {a missing schematic fails with its name} -body {
    compare-netlists [file join $netlist_built cdl csl_inv_1.cdl] [file join $test_root cells nothere.cdl] csl_inv_1
} -returnCodes error -match glob -result {compare-netlists: *nothere.cdl: file not found}

file delete -force $netlist_built
cleanupTests
