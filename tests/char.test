package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root char char.tcl]
source [file join $test_root char liberty.tcl]

set char_tool [file join $test_root char char.tcl]
set char_config [file join $test_root signoff sg13g2_csl.toml]
set char_netlists [file join $test_root build extracted]
set typical [liberty::load [file join $test_root lib sg13g2_csl_typ_1p20V_27C.lib]]

# the characteriser as make runs it; gives its exit status and the last line of its output
proc char-run {args} {
    global char_tool
    set out [file join [temporaryDirectory] char_out]
    file delete -force $out
    set status [catch {exec tclsh $char_tool --out $out {*}$args 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $status [lindex [split [string trim $text] \n] end]]
}

# a copy of the sign-off configuration, with one edit, beside the specification it includes
proc config-copy {pattern replacement} {
    global char_config test_root
    set folder [file join [temporaryDirectory] config_copy signoff]
    file delete -force [file dirname $folder]
    file mkdir $folder
    file copy [file join $test_root signoff sg13g2_csl.limits.toml] $folder
    set fd [open $char_config]
    set text [read $fd]
    close $fd
    if {$pattern ne "" && [regsub -line $pattern $text $replacement text] != 1} {
        error "config-copy: $pattern not found"
    }
    set path [file join $folder sg13g2_csl.toml]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# levels

test char-volts-line {a level written as a line in vdd gives the slow corner's level} -body {
    within [char::volts "0.0264 + 0.0544 * (1.2 - vdd)" 1.08] 0.032928 1e-9
} -result within

test char-volts-garbled {a level that is no arithmetic on vdd fails} -body {
    char::volts "0.6 + vth" 1.2
} -returnCodes error -result {char: level 0.6 + vth is not a number or arithmetic on vdd}

test char-volts-command {a level with a command in it fails} -body {
    char::volts {[exit 1]} 1.2
} -returnCodes error -result {char: level [exit 1] is not a number or arithmetic on vdd}

test char-levels-missing-pin {an input with no configured levels fails} -body {
    char::input-levels {A {0.03 0.6}} {A B} 1.2
} -returnCodes error -result {char: [library] levels has no entry for input B}

test char-levels-order {a low level at or above the high one fails} -body {
    char::input-levels {A {0.6 0.6}} {A} 1.2
} -returnCodes error -result {char: [library] levels of A: 0.6 V is not below 0.6 V}

# the configured levels may lie 2 mV from the driving gate's, no more, each way
test char-levels-inside {levels 1.9 mV off the driving gate's, low above and high below, pass} -body {
    char::check-levels {A {0.0283 0.5984}} {0.0264 0.6003} tt
} -result {}

test char-levels-low-past {a low level 2.1 mV above the driving gate's fails} -body {
    char::check-levels {A {0.0285 0.6003}} {0.0264 0.6003} tt
} -returnCodes error -match glob -result {char: the configured low level of A at tt is 0.0285 V, and the driving csl_inv_1 gives 0.0264 V*}

test char-levels-high-past {a high level 2.1 mV below the driving gate's fails} -body {
    char::check-levels {B {0.0264 0.5982}} {0.0264 0.6003} ss
} -returnCodes error -match glob -result {char: the configured high level of B at ss is 0.5982 V, and the driving csl_inv_1 gives 0.6003 V*}

test char-levels-run {a configuration whose high level is 2.5 mV off the driving gate's stops the run} -body {
    char-run --corner tt --cell csl_inv_1 --netlists $char_netlists \
        --config [config-copy {"0\.5996 \+ 0\.5317 \* \(1\.2 - vdd\)"\], B} {"0.6021 + 0.5317 * (1.2 - vdd)"], B}]
} -result {1 {char: the configured high level of A at tt is 0.6021 V, and the driving csl_inv_1 gives 0.5996 V: mend [library] levels}}

# settings

test char-config-missing {a missing configuration fails} -body {
    char::settings [file join [temporaryDirectory] nothere.toml] tt
} -returnCodes error -match glob -result {char: *nothere.toml: file not found}

test char-config-garbled {a configuration that is not TOML fails} -setup {
    set garbled [makeFile "\[library\nlevels = = 3" garbled.toml]
} -body {
    char::settings $garbled tt
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {char: *garbled.toml: cannot be read (*)}

test char-config-corner {a corner that the specification lacks fails} -body {
    char::settings $char_config ff
} -returnCodes error -match glob -result {char: *sg13g2_csl.toml has no corner ff with process}

test char-config-fixture {a configuration with no fixture fails} -body {
    char::settings [config-copy {^fixture = .*$} {}] tt
} -returnCodes error -match glob -result {char: *has no \[library\] fixture}

test char-waveform-falling {a waveform whose share falls fails} -body {
    char::waveform {{0 0} {1 0.8} {2 0.7} {3 1}} sg13g2_csl.toml
} -returnCodes error -result {char: sg13g2_csl.toml: [models] waveform does not rise at 2 0.7}

test char-waveform-short {a waveform that ends short of share 1 fails} -body {
    char::waveform {{0 0} {1 0.9}} sg13g2_csl.toml
} -returnCodes error -result {char: sg13g2_csl.toml: [models] waveform must run from share 0 to share 1}

test char-waveform-missing {a configuration with no waveform fails} -body {
    char::settings [config-copy {^waveform = .*$} {}] tt
} -returnCodes error -match glob -result {char: *has no \[models\] waveform of two points or more}

# input edges: a straight ramp spans its 20% to 80% time over 0.6; the waveform
# (0, 0), (1, 0.7), (3, 1) reaches 20% at 2/7 and 80% at 5/3, 29/21 apart
test char-edge-ramp {a straight ramp lasts 1/0.6 of the slew} -body {
    char::edge-points {{0 0} {1 1}}
} -result {{{1n+0*slew}} {{from+(to-from)*0}} {{1n+1.66666667*slew}} {{from+(to-from)*1}}}

test char-edge-shaped {a shaped edge keeps its times in proportion} -body {
    char::edge-points {{0 0} {1 0.7} {3 1}}
} -result {{{1n+0*slew}} {{from+(to-from)*0}} {{1n+0.724137931*slew}} {{from+(to-from)*0.7}} {{1n+2.17241379*slew}} {{from+(to-from)*1}}}

# arc decks: the output's thresholds are the fixed voltages of the input's levels, 0.1 V to
# 0.7 V here, so 0.4 V, 0.22 V and 0.58 V on both edges, not shares of the output's own swing
test char-arc-thresholds {an arc measures its output at the stated thresholds} -body {
    set settings [char::settings $char_config tt]
    dict set settings corner name tt
    set deck [char::arc-deck $settings {kind nand2 drive 1 inputs {A B}} csl_nand2_1 {a b y vbp vdd vss} \
        [temporaryDirectory] A {A {0.1 0.7} B {0.1 0.7}} 20e-12 1e-15]
    list [lsort -unique [regexp -all -inline {when v\(y\)=\S+} $deck]] [regexp {ystart \+} $deck]
} -result {{{when v(y)=0.22} {when v(y)=0.4} {when v(y)=0.58}} 0}

# readings of ngspice's output

test char-readings-missing {a grid point with no line fails} -body {
    char::arc-readings "point 1e-11 1e-15 rise 1 2 3 4 0.6 0.03" 1e-11 1e-15
} -returnCodes error -result {char: ngspice gave no result for slew 1e-11, load 1e-15, input fall}

test char-readings-garbled {a line with a value that is no number fails} -body {
    char::arc-readings "point 1e-11 1e-15 rise 1 2 nan? 4 0.6 0.03" 1e-11 1e-15
} -returnCodes error -result {char: ngspice gave an unreadable line: point 1e-11 1e-15 rise 1 2 nan? 4 0.6 0.03}

test char-readings-short {a line with a value missing fails} -body {
    char::arc-readings "point 1e-11 1e-15 rise 1 2 3 0.6 0.03" 1e-11 1e-15
} -returnCodes error -result {char: ngspice gave an unreadable line: point 1e-11 1e-15 rise 1 2 3 0.6 0.03}

test char-static-missing {a static run without the driver's levels fails} -body {
    char::static-readings "state 0 1.2e-5\nstate 1 1.25e-5\nbias 0 2e-14\nbias 1 2e-14" 2
} -returnCodes error -result {char: ngspice gave no driver lines for every case}

# tables: at 1.2 V, 0.5 fC drawn beyond the standing current into a load of 2 fF gives
# 0.6 fJ - 2 fF x 1.44 V2 / 2 = -0.84 fJ, and 5.74 fC over a swing of 0.574 V is 10 fF
set char_point {point 1e-11 2e-15 rise 1e-10 5e-11 5e-16 5.74e-15 0.6 0.03
point 1e-11 2e-15 fall 3e-10 2e-10 -2e-16 -5.8e-15 0.03 0.6}

test char-tables-energy {the energy of an edge is the supply's less the load's C vdd^2 / 2} -body {
    set tables [char::tables [char::arc-readings $char_point 1e-11 2e-15] 1e-11 2e-15 1.2 0.574]
    list [within [lindex [dict get $tables fall_power] 0 0] -0.84e-15 1e-21] \
        [within [lindex [dict get $tables rise_power] 0 0] -1.68e-15 1e-21]
} -result {within within}

test char-tables-sense {the input's rise gives the output's fall, and its fall the rise} -body {
    set tables [char::tables [char::arc-readings $char_point 1e-11 2e-15] 1e-11 2e-15 1.2 0.574]
    list [dict get $tables cell_fall] [dict get $tables cell_rise] [dict get $tables fall_transition]
} -result {1e-10 3e-10 5e-11}

test char-tables-capacitance {charge over swing at the first grid point, each edge} -body {
    set tables [char::tables [char::arc-readings $char_point 1e-11 2e-15] 1e-11 2e-15 1.2 0.574]
    list [within [dict get $tables rise_capacitance] 10e-15 1e-18] [within [dict get $tables fall_capacitance] 10.105e-15 1e-18]
} -result {within within}

test char-tables-wrong-way {an output that rises after a rising input fails} -body {
    char::tables [char::arc-readings [string map {"0.6 0.03\n" "0.03 0.6\n"} $char_point] 1e-11 2e-15] 1e-11 2e-15 1.2 0.574
} -returnCodes error -result {char: at slew 1e-11 and load 2e-15 the output does not fall: from 0.03 V to 0.6 V}

test char-tables-no-slew {an output slew of zero fails} -body {
    char::tables [char::arc-readings [string map {"1e-10 5e-11" "1e-10 0"} $char_point] 1e-11 2e-15] 1e-11 2e-15 1.2 0.574
} -returnCodes error -result {char: at slew 1e-11 and load 2e-15 the output falls with a slew of 0}

# the run

test char-missing-netlist {a run without extracted netlists fails and names them} -body {
    char-run --corner tt --cell csl_inv_1 --netlists [file join [temporaryDirectory] nothere]
} -result {1 {char: /* file not found (run make extract)}} -match glob

test char-unknown-cell {a cell that cells/cells.tcl lacks fails} -body {
    char-run --corner tt --cell csl_inv_9 --netlists $char_netlists
} -result {1 {char: csl_inv_9 is not in cells/cells.tcl}}

test char-unknown-option {an unknown option fails with the usage} -body {
    char-run --corner tt --cell csl_inv_1 --slews 5
} -result {1 {char: unknown option --slews; usage: tclsh char/char.tcl --corner tt|ss --cell CELL [--out DIR] [--netlists DIR] [--config FILE]}}

# figures that signoff does not simulate again

# second simulation: the charge through a 10 mV step of the pin, against the AC figure of the
# committed Liberty (the mean of both input states for csl_inv_1)
set char_charges [kit-values [file join $test_root tests cases pin_charge.sp] \
    [lmap cell {csl_inv_1 csl_bias csl_biascap} {file join $char_netlists $cell.spice}]]

test char-vbp-capacitance {VBP of csl_inv_1 in the typical Liberty against a charge over a step} -body {
    set stepped [expr {([dict get $char_charges capacitance_low_f] + [dict get $char_charges capacitance_high_f]) / 2}]
    within [dict get $typical csl_inv_1 pins VBP] $stepped [expr {0.1 * $stepped}]
} -result within

test char-biascap-capacitance {VBP of csl_biascap in the typical Liberty against a charge over a step} -body {
    set stepped [dict get $char_charges capacitance_cap_f]
    within [dict get $typical csl_biascap pins VBP] $stepped [expr {0.1 * $stepped}]
} -result within

# leakage of the bias, by hand: the mirror copies 10 uA into the PMOS diode at the width
# ratio 2.01 / 1.98, so the cell draws 10.15 uA from 1.2 V, 12.18 uW
test char-bias-leakage {csl_bias draws the mirrored reference from VDD} -body {
    within [dict get $typical csl_bias leakage {}] 12.18e-6 [expr {0.03 * 12.18e-6}]
} -result within

# design review R3: a CSL gate's leakage is I0 x VDD, 12 uW at tt, within 5%, with the
# fixture's bias on a supply of its own
test char-inverter-leakage {csl_inv_1 draws I0 x VDD in the cell's figure and in each state at tt} -body {
    set leakage [dict get $typical csl_inv_1 leakage]
    list [dict keys $leakage] [lsort -unique [lmap watts [dict values $leakage] {within $watts 12e-6 0.6e-6}]]
} -result {{{} !A A} within}

cleanupTests
