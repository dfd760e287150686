package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set post_script [file join $test_root benches levels_post.tcl]
set post_folder [file join [temporaryDirectory] levels_post]

# a run folder with the given run.log, a fit of round numbers, two inverters' schematics, a
# NAND2's with its series stack and one without MD; gives the exit status and the output of
# the post script
proc post-run {log args} {
    global env post_script post_folder
    file delete -force $post_folder
    file mkdir [file join $post_folder fits] [file join $post_folder cells]
    set fd [open [file join $post_folder run.log] w]
    puts $fd $log
    close $fd
    set fd [open [file join $post_folder fits tt.tcl] w]
    puts $fd {dict set fits tt 27 {vt 0.3 n 1.2 kp 3e-4 l 5e-07 w 1e-06}}
    close $fd
    foreach {cell md ml} {csl_one 500n 2u csl_two 1u 4u} {
        set fd [open [file join $post_folder cells $cell.cdl] w]
        puts $fd "MD Y Y VSS VSS sg13_lv_nmos m=1 w=$md l=500n ng=1"
        puts $fd "ML Y A VSS VSS sg13_lv_nmos m=1 w=$ml l=500n ng=1"
        close $fd
    }
    set fd [open [file join $post_folder cells csl_gate.cdl] w]
    puts $fd "MP Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1u ng=2"
    puts $fd "MD Y Y VSS VSS sg13_lv_nmos m=1 w=750n l=500n ng=1"
    puts $fd "MLA Y A N1 VSS sg13_lv_nmos m=1 w=4u l=500n ng=2"
    puts $fd "MLB N1 B VSS VSS sg13_lv_nmos m=1 w=4u l=500n ng=2"
    close $fd
    set fd [open [file join $post_folder cells csl_nodiode.cdl] w]
    puts $fd "MP Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1u ng=2"
    puts $fd "MLA Y A VSS VSS sg13_lv_nmos m=1 w=2u l=500n ng=1"
    close $fd
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $post_folder SIGNOFF_CORNER tt SIGNOFF_TEMP 27]
    array set env $args
    set status [catch {exec tclsh $post_script --fits [file join $post_folder fits] \
        --cells [file join $post_folder cells] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# csl_one: beta_D = 3e-4 x 1, and 12.5 uA gives VOH - Vt = sqrt(2 x 1.2 x 12.5e-6 / 3e-4)
# = 0.316228 V, so Table I's VOH is 0.616228 V against 0.600 V simulated: +2.7046%.
# csl_two: beta_D = 6e-4, and 20 uA gives sqrt(0.08) = 0.282843 V, VOH 0.582843 V against
# 0.600 V: -2.8595%.
test post-hand {Table I's VOH against the simulated one, in the cells' order} -body {
    post-run "voh_csl_one_v = 0.6\nioh_csl_one_a = 12.5e-6\nvoh_csl_two_v = 0.6\nioh_csl_two_a = 20e-6"
} -result {0 {voh_table1_error_pct = 2.705
voh_table1_error_pct = -2.86}}

test post-order {the other order of the cells gives the other order of the figures} -body {
    post-run "voh_csl_two_v = 0.6\nioh_csl_two_a = 20e-6\nvoh_csl_one_v = 0.6\nioh_csl_one_a = 12.5e-6"
} -result {0 {voh_table1_error_pct = -2.86
voh_table1_error_pct = 2.705}}

# csl_gate has no ML: beta_D = 3e-4 x 1.5 = 4.5e-4, and 15 uA gives sqrt(0.08) = 0.282843 V,
# VOH 0.582843 V against 0.570 V: +2.2532%.
test post-gate {a gate's VOH from MD alone, between two inverters} -body {
    post-run "voh_csl_one_v = 0.6\nioh_csl_one_a = 12.5e-6\nvoh_csl_gate_v = 0.57\nioh_csl_gate_a = 15e-6\nvoh_csl_two_v = 0.6\nioh_csl_two_a = 20e-6"
} -result {0 {voh_table1_error_pct = 2.705
voh_table1_error_pct = 2.253
voh_table1_error_pct = -2.86}}

test post-no-diode {a schematic without MD fails} -body {
    post-run "voh_csl_nodiode_v = 0.6\nioh_csl_nodiode_a = 12.5e-6"
} -match glob -result {1 {levels_post: table1: *csl_nodiode.cdl has no device MD}}

test post-no-current {a cell without its current fails} -body {
    post-run "voh_csl_one_v = 0.6"
} -match glob -result {1 {levels_post: *run.log has no ioh line for csl_one}}

test post-garbled {a reading that is not a number fails} -body {
    post-run "voh_csl_one_v = nan0.6\nioh_csl_one_a = 12.5e-6"
} -match glob -result {1 {levels_post: *run.log: voh of csl_one is not a number: nan0.6}}

test post-empty {a run without readings fails} -body {
    post-run "Error: no such vector"
} -match glob -result {1 {levels_post: *run.log has no voh_CELL_v line}}

test post-no-fit {a temperature without a fit fails} -body {
    post-run "voh_csl_one_v = 0.6\nioh_csl_one_a = 12.5e-6" SIGNOFF_TEMP 85
} -match glob -result {1 {levels_post: table1: *tt.tcl has no fit for tt at 85 C}}

test post-no-schematic {a cell without a schematic fails} -body {
    post-run "voh_csl_three_v = 0.6\nioh_csl_three_a = 12.5e-6"
} -match glob -result {1 {levels_post: table1: *csl_three.cdl: file not found}}

test post-no-corner {a run without its corner fails} -body {
    post-run "voh_csl_one_v = 0.6\nioh_csl_one_a = 12.5e-6" SIGNOFF_CORNER ""
} -result {1 {levels_post: SIGNOFF_CORNER is not set}}

file delete -force $post_folder
cleanupTests
