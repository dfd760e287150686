package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test generator-unknown-cell {an unknown cell stops the build and writes nothing} -body {
    build-cells unknown csl_inv_1 nocell
} -result {1 {build: unknown cell nocell, the cells are: csl_inv_1, csl_inv_2, csl_inv_4, csl_nand2_1, csl_nand3_1, csl_nor2_1, csl_bias, csl_biascap} {}}

test generator-gv-below-one {Gv just below 1 is refused} -body {
    build-cells gv_low --name csl_inv_t --current 10u --gv 0.99
} -result {1 {build: csl::inv csl_inv_t: GV = 0.99 is out of range, Gv must be a number of at least 1} {}}

test generator-gv-one {Gv of exactly 1 is drawn} -body {
    lindex [build-cells gv_one --name csl_inv_t --current 10u --gv 1] 0
} -result 0

test generator-part-unit {a current between two whole numbers of unit sources is refused} -body {
    build-cells part_unit --name csl_inv_t --current 12.5u --gv 5
} -result {1 {build: csl::inv csl_inv_t: I = 12.5u is out of range, I must be a whole number of unit sources of 5 uA; at Gv = 5 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

test generator-past-width {one unit source past the 64-site limit is refused} -body {
    build-cells past_width --name csl_inv_t --current 110u --gv 5.9
} -result {1 {build: csl::inv csl_inv_t: I = 110u is out of range, it needs 65 sites, past the limit of 64; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

test generator-at-width {the largest current that fits is drawn} -body {
    build-cells at_width --name csl_inv_t --current 105u --gv 5.9
} -result {0 {} {csl_inv_t.cdl csl_inv_t.gds csl_inv_t.lef csl_inv_t.v}}

test generator-gv-past-width {a Gv too large for the row is refused by name} -body {
    lrange [build-cells gv_wide --name csl_inv_t --current 10u --gv 400] 0 1
} -result {1 {build: csl::inv csl_inv_t: GV = 400 and VOH = 0.60 are out of range together, at I = 10u they need 270 sites, past the limit of 64 sites}}

# Vt is 0.2665 V at tt, 27 C. The diode of 10 uA is 0.2950 um wide at VOH = 0.625 V, which
# rounds to 0.29 um, and 0.3000 um at 0.622 V, the 0.30 um of a contact and its Activ
# enclosure. A narrower finger gets dog-bone ends that break the kit's DRC.
test generator-voh-at-vt {a target VOH below Vt is refused} -body {
    build-cells voh_low --name csl_inv_t --current 10u --gv 5.9 --voh 0.26
} -result {1 {build: csl::inv csl_inv_t: VOH = 0.26 is out of range, VOH must be a voltage above Vt (0.267 V at tt, 27 C)} {}}

test generator-voh-past-width {a target VOH whose diode is narrower than a contacted finger is refused} -body {
    build-cells voh_high --name csl_inv_t --current 10u --gv 5.9 --voh 0.625
} -result {1 {build: csl::inv csl_inv_t: I = 10u and VOH = 0.625 V are out of range together, the diode would be 0.29 um wide, under the 0.30 um of a contacted finger; at I = 10 uA, VOH must lie between Vt (0.267 V at tt, 27 C) and 0.622 V; at Gv = 5.9 and VOH = 0.625 V, I must be 15 uA to 105 uA} {}}

test generator-voh-at-width {the highest VOH whose diode is a contacted finger is drawn} -body {
    lindex [build-cells voh_top --name csl_inv_t --current 10u --gv 5.9 --voh 0.622] 0
} -result 0

test generator-unit-current {one unit source, whose diode is too narrow at VOH 0.60 V, is refused} -body {
    build-cells unit_current --name csl_inv_t --current 5u --gv 5.9
} -result {1 {build: csl::inv csl_inv_t: I = 5u and VOH = 0.60 V, the library's VOH, are out of range together, the diode would be 0.17 um wide, under the 0.30 um of a contacted finger; at I = 5 uA, VOH must lie between Vt (0.267 V at tt, 27 C) and 0.518 V; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

test generator-voh-garbled {a VOH that is not a number is refused} -body {
    build-cells voh_garbled --name csl_inv_t --current 10u --gv 5.9 --voh high
} -result {1 {build: csl::inv csl_inv_t: VOH = high is out of range, VOH must be a voltage above Vt (0.267 V at tt, 27 C)} {}}

test generator-not-a-current {a current that is not a number is refused} -body {
    build-cells garbled --name csl_inv_t --current ten --gv 5
} -result {1 {build: csl::inv csl_inv_t: I = ten is not a current (for example 15u); at Gv = 5 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

# In 64 sites the Activ of the hold capacitor spans 29.42 um with its end spaces, so 21
# fingers are 1.02 um long and 22 would be 0.95 um, under the 1 um of csl_bias's capacitor.
test generator-cap-past-width {a hold capacitor one site past the limit is refused} -body {
    build-cells cap_wide --name csl_cap_t --kind cap --sites 65 --fingers 6
} -result {1 {build: csl::cap csl_cap_t: SITES = 65 is out of range, the cell must be a whole number of sites up to 64} {}}

test generator-cap-short {one finger more than fits at 1 um is refused} -body {
    build-cells cap_short --name csl_cap_t --kind cap --sites 64 --fingers 22
} -result {1 {build: csl::cap csl_cap_t: FINGERS = 22 and SITES = 64 are out of range together, the fingers would be 0.95 um long, under 1.0 um} {}}

test generator-cap-most {the most fingers that fit are drawn} -body {
    build-cells cap_most --name csl_cap_t --kind cap --sites 64 --fingers 21
} -result {0 {} {csl_cap_t.cdl csl_cap_t.gds csl_cap_t.lef csl_cap_t.v}}

test generator-cap-garbled {a width that is not a number is refused} -body {
    build-cells cap_garbled --name csl_cap_t --kind cap --sites wide --fingers 6
} -result {1 {build: csl::cap csl_cap_t: SITES = wide is out of range, the cell must be a whole number of sites up to 64} {}}

# Each device of the NAND3 stack is three times the inverter's ML, so at Gv = 5.9 20 uA needs
# 82 sites and 15 uA, 61 sites. Two NOR2 devices of the inverter's width fit up to 65 uA.
test generator-nand3-past-width {a NAND3 one unit source past the largest that fits is refused} -body {
    build-cells nand3_wide --name csl_nand3_t --kind nand3 --current 20u --gv 5.9
} -result {1 {build: csl::nand3 csl_nand3_t: I = 20u is out of range, it needs 82 sites, past the limit of 64; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 15 uA} {}}

test generator-nand3-at-width {the largest NAND3 that fits is drawn} -body {
    build-cells nand3_top --name csl_nand3_t --kind nand3 --current 15u --gv 5.9
} -result {0 {} {csl_nand3_t.cdl csl_nand3_t.gds csl_nand3_t.lef csl_nand3_t.v}}

test generator-nor2-past-width {a NOR2 one unit source past the largest that fits is refused} -body {
    build-cells nor2_wide --name csl_nor2_t --kind nor2 --current 70u --gv 5.9
} -result {1 {build: csl::nor2 csl_nor2_t: I = 70u is out of range, it needs 67 sites, past the limit of 64; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 65 uA} {}}

test generator-nor2-at-width {the largest NOR2 that fits is drawn} -body {
    lindex [build-cells nor2_top --name csl_nor2_t --kind nor2 --current 65u --gv 5.9] 0
} -result 0

test generator-nand2-gv-below-one {a NAND2 with Gv just below 1 is refused} -body {
    build-cells nand2_gv --name csl_nand2_t --kind nand2 --current 10u --gv 0.99
} -result {1 {build: csl::nand2 csl_nand2_t: GV = 0.99 is out of range, Gv must be a number of at least 1} {}}

test generator-nand2-part-unit {a NAND2 current between two whole numbers of unit sources is refused} -body {
    build-cells nand2_part --name csl_nand2_t --kind nand2 --current 7.5u --gv 5.9
} -result {1 {build: csl::nand2 csl_nand2_t: I = 7.5u is out of range, I must be a whole number of unit sources of 5 uA; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 35 uA} {}}

test generator-unknown-kind {a gate kind that the generator does not draw is refused} -body {
    build-cells xor_kind --name csl_xor2_t --kind xor2 --current 10u --gv 5.9
} -result {1 {build: --kind xor2 is unknown, the gate kinds are: inv, nand2, nand3, nor2} {}}

test generator-unknown-kind-cap {without a current and Gv, the kinds name the hold capacitor with its options} -body {
    build-cells xor_cap --name csl_xor2_t --kind xor2 --sites 8
} -result {1 {build: --kind xor2 is unknown, the kinds are: inv, nand2, nand3, nor2 (with --current and --gv) and cap (with --sites and --fingers)} {}}

# make cell with I = 5u and no VOH: the message names the library's VOH and the least
# current that it allows, for every gate kind
test generator-default-voh {one unit source at the library's VOH names VOH and the least current} -body {
    set messages {}
    foreach kind {inv nand2 nand3 nor2} {
        lassign [build-cells default_voh_$kind --name csl_${kind}_t --kind $kind --current 5u --gv 5.9] status message written
        lappend messages [list $status [regexp -inline {VOH = 0.60 V, the library's VOH,} $message] \
            [regexp -inline {I must be [^;]*$} $message] $written]
    }
    join $messages \n
} -result {1 {{VOH = 0.60 V, the library's VOH,}} {{I must be 10 uA to 105 uA}} {}
1 {{VOH = 0.60 V, the library's VOH,}} {{I must be 10 uA to 35 uA}} {}
1 {{VOH = 0.60 V, the library's VOH,}} {{I must be 10 uA to 15 uA}} {}
1 {{VOH = 0.60 V, the library's VOH,}} {{I must be 10 uA to 65 uA}} {}}

test generator-negative-current {a negative current is echoed as given, with the range} -body {
    build-cells negative --name csl_inv_t --current -10u --gv 5.9
} -result {1 {build: csl::inv csl_inv_t: I = -10u is out of range, I must be a positive current; at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

test generator-garbled-current-range {a current that is not a number names the range} -body {
    build-cells garbled_range --name csl_inv_t --current abc --gv 5.9
} -result {1 {build: csl::inv csl_inv_t: I = abc is not a current (for example 15u); at Gv = 5.9 and VOH = 0.60 V, I must be 10 uA to 105 uA} {}}

test generator-stack-missing {a build without the stack factors stops and writes nothing} -setup {
    set stack_file [file join $test_root size fits stack.tcl]
    file rename $stack_file $stack_file.away
} -body {
    lassign [build-cells no_stack csl_inv_1] status message written
    list $status [string match "build: stack: *stack.tcl: file not found" $message] $written
} -cleanup {
    file rename $stack_file.away $stack_file
} -result {1 1 {}}

test generator-library {every library cell is drawn, with every view} -body {
    build-cells library
} -result {0 {} {csl_bias.cdl csl_bias.gds csl_bias.lef csl_bias.v csl_biascap.cdl csl_biascap.gds csl_biascap.lef csl_biascap.v csl_inv_1.cdl csl_inv_1.gds csl_inv_1.lef csl_inv_1.v csl_inv_2.cdl csl_inv_2.gds csl_inv_2.lef csl_inv_2.v csl_inv_4.cdl csl_inv_4.gds csl_inv_4.lef csl_inv_4.v csl_nand2_1.cdl csl_nand2_1.gds csl_nand2_1.lef csl_nand2_1.v csl_nand3_1.cdl csl_nand3_1.gds csl_nand3_1.lef csl_nand3_1.v csl_nor2_1.cdl csl_nor2_1.gds csl_nor2_1.lef csl_nor2_1.v}}

foreach folder {unknown gv_low gv_one part_unit past_width at_width gv_wide voh_low voh_high voh_top voh_garbled garbled cap_wide cap_short cap_most cap_garbled unit_current nand3_wide nand3_top nor2_wide nor2_top nand2_gv nand2_part xor_kind xor_cap default_voh_inv default_voh_nand2 default_voh_nand3 default_voh_nor2 negative garbled_range no_stack library} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
