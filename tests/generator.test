package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test generator-unknown-cell {an unknown cell stops the build and writes nothing} -body {
    build-cells unknown csl_inv_1 nocell
} -result {1 {build: unknown cell nocell, the cells are: csl_inv_1, csl_bias} {}}

test generator-gv-below-one {Gv just below 1 is refused} -body {
    build-cells gv_low --name csl_inv_t --current 10u --gv 0.99
} -result {1 {build: csl::inv csl_inv_t: GV = 0.99 is out of range, Gv must be a number of at least 1} {}}

test generator-gv-one {Gv of exactly 1 is drawn} -body {
    lindex [build-cells gv_one --name csl_inv_t --current 10u --gv 1] 0
} -result 0

test generator-part-unit {a current between two whole numbers of unit sources is refused} -body {
    build-cells part_unit --name csl_inv_t --current 12.5u --gv 5
} -result {1 {build: csl::inv csl_inv_t: I = 12.5 uA is out of range, I must be a whole number of unit sources of 5 uA} {}}

test generator-past-width {one unit source past the 64-site limit is refused} -body {
    build-cells past_width --name csl_inv_t --current 105u --gv 5
} -result {1 {build: csl::inv csl_inv_t: I = 105 uA is out of range, it needs 67 sites, past the limit of 64; at Gv = 5, I must be 5 uA to 100 uA} {}}

test generator-at-width {the largest current that fits is drawn, 64 sites wide} -body {
    build-cells at_width --name csl_inv_t --current 100u --gv 5
} -result {0 {} {csl_inv_t.cdl csl_inv_t.gds csl_inv_t.lef csl_inv_t.v}}

test generator-gv-past-width {a Gv too large for the row is refused by name} -body {
    lrange [build-cells gv_wide --name csl_inv_t --current 10u --gv 400] 0 1
} -result {1 {build: csl::inv csl_inv_t: GV = 400 is out of range, at I = 10 uA it needs 399 sites, past the limit of 64 sites}}

test generator-not-a-current {a current that is not a number is refused} -body {
    build-cells garbled --name csl_inv_t --current ten --gv 5
} -result {1 {build: I = ten is not a current (for example 15u)} {}}

test generator-library {both library cells are drawn, with every view} -body {
    build-cells library
} -result {0 {} {csl_bias.cdl csl_bias.gds csl_bias.lef csl_bias.v csl_inv_1.cdl csl_inv_1.gds csl_inv_1.lef csl_inv_1.v}}

foreach folder {unknown gv_low gv_one part_unit past_width at_width gv_wide garbled library} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
