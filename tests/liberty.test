package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root char liberty.tcl]
source [file join $test_root char char.tcl]

set typical_path [file join $test_root lib sg13g2_csl_typ_1p20V_27C.lib]
set slow_path [file join $test_root lib sg13g2_csl_slow_1p08V_125C.lib]
set typical [liberty::load $typical_path]
set slow [liberty::load $slow_path]
set logic_cells {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1}

# names

test liberty-name-typical {the typical corner is named as the kit names its own} -body {
    list [liberty::name tt 1.2 27] [liberty::name ss 1.08 125] [liberty::name ff 1.32 -40]
} -result {sg13g2_csl_typ_1p20V_27C sg13g2_csl_slow_1p08V_125C sg13g2_csl_fast_1p32V_m40C}

test liberty-name-unknown {a process with no kind of library fails} -body {
    liberty::name nokit 1.2 27
} -returnCodes error -result {liberty: no library name for process nokit}

# reading

set unclosed "library (x) \{ cell (y) \{ area : 1; \}"
set stray "library (x) \{ \} \}"
set bare "library (x) \{ area : 1 \}"

test liberty-garbled-string {a string that is never closed fails} -body {
    liberty::tokens "library (x) \{ comment : \"open; \}"
} -returnCodes error -match glob -result {liberty: unreadable text: *}

test liberty-unclosed-group {a group that is never closed fails} -body {
    liberty::parse [liberty::tokens $unclosed]
} -returnCodes error -result {liberty: the file ends inside a group}

test liberty-stray-brace {a group that closes twice fails} -body {
    liberty::parse [liberty::tokens $stray]
} -returnCodes error -result {liberty: a group closes that was never opened}

test liberty-no-semicolon {an attribute without its semicolon fails} -body {
    liberty::parse [liberty::tokens $bare]
} -returnCodes error -result {liberty: attribute area lacks its semicolon}

test liberty-missing-file {a missing file fails} -body {
    liberty::load [file join [temporaryDirectory] nothere.lib]
} -returnCodes error -match glob -result {liberty: *nothere.lib: file not found}

test liberty-every-arc {each logic cell has its four tables from each input, 7 by 7, at both corners} -body {
    set found {}
    foreach library [list $typical $slow] {
        foreach cell $logic_cells {
            dict for {input tables} [dict get $library $cell arcs] {
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    lassign [dict get $tables $kind] slews loads rows
                    lappend found "[llength $slews]x[llength $loads]"
                }
            }
        }
    }
    list [llength $found] [lsort -unique $found]
} -result {80 7x7}

# interpolation: slews 1 and 2 ns, loads 10 and 20 fF, delays 1, 2 / 3, 5 ns. At 1.5 ns and
# 15 fF the rows give 1.5 and 4, so 2.75; at 3 ns and 30 fF the lines run on to 3 and 7, so 11.
set hand_table {{1e-9 2e-9} {10e-15 20e-15} {{1e-9 2e-9} {3e-9 5e-9}}}

test liberty-at-inside {a point between the index points, by hand} -body {
    within [liberty::at $hand_table 1.5e-9 15e-15] 2.75e-9 1e-15
} -result within

test liberty-at-past {a point past both last index points runs on along each axis} -body {
    within [liberty::at $hand_table 3e-9 30e-15] 11e-9 1e-15
} -result within

test liberty-at-before {a point before both first index points runs back along each axis} -body {
    within [liberty::at $hand_table 0.5e-9 5e-15] -0.25e-9 1e-15
} -result within

# writing: a result written and read back keeps its figures

proc small-result {cell args} {
    set table {{1e-10 2e-10} {3e-10 4e-10}}
    set tables [dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table \
        rise_power {{-1e-15 -2e-15} {-1e-15 -2e-15}} fall_power {{-1e-15 -2e-15} {-1e-15 -2e-15}} \
        rise_capacitance 9e-15 fall_capacitance 9.2e-15]
    return [dict merge [dict create cell $cell corner tt process tt vdd 1.2 temp 27 kind inv function !A inputs A \
        levels {A {0.0264 0.6003}} driver {0.0264 0.6003} slews {2e-11 5e-11} loads {1e-15 3e-15} \
        leakage {!A 1.2e-5 A 1.25e-5} pins {VBP 2.2e-14} arcs [dict create A $tables]] $args]
}

# numbers of a nested list to six digits
proc tidy {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    if {[llength $value] > 1} {
        return [lmap item $value {tidy $item}]
    }
    return $value
}

test liberty-round-trip {a written file reads back with its delays, capacitances and leakage} -body {
    set path [file join [temporaryDirectory] small.lib]
    liberty::write [list [small-result csl_inv_1]] $path [file join $test_root lef]
    set cell [dict get [liberty::load $path] csl_inv_1]
    tidy [list [dict get $cell arcs A cell_rise] [dict get $cell pins] [dict get $cell leakage]]
} -cleanup {
    file delete [file join [temporaryDirectory] small.lib]
} -result {{{2e-11 5e-11} {1e-15 3e-15} {{1e-10 2e-10} {3e-10 4e-10}}} {A 9.1e-15 VBP 2.2e-14} {{} 1.225e-05 !A 1.2e-05 A 1.25e-05}}

test liberty-corners-differ {results of two corners in one file fail} -body {
    liberty::write [list [small-result csl_inv_1] [small-result csl_inv_2 corner ss]] \
        [file join [temporaryDirectory] mixed.lib] [file join $test_root lef]
} -returnCodes error -result {liberty: csl_inv_2 has corner ss, and csl_inv_1 tt}

test liberty-levels-differ {results whose driving levels differ fail} -body {
    liberty::write [list [small-result csl_inv_1] [small-result csl_inv_2 driver {0.0264 0.61}]] \
        [file join [temporaryDirectory] mixed.lib] [file join $test_root lef]
} -returnCodes error -result {liberty: csl_inv_2 has driver 0.0264 0.61, and csl_inv_1 0.0264 0.6003}

test liberty-missing-result {a result file that was never written fails} -body {
    liberty::read-result [file join [temporaryDirectory] nothere result.tcl]
} -returnCodes error -match glob -result {liberty: *result.tcl: file not found (run char/char.tcl for this cell and corner)}

test liberty-result-lacking {a result without its tables fails} -setup {
    set path [makeFile "set result {[dict remove [small-result csl_inv_1] arcs]}" lacking.tcl]
} -body {
    liberty::read-result $path
} -cleanup {
    removeFile lacking.tcl
} -returnCodes error -match glob -result {liberty: *lacking.tcl has no arcs}

# design review R1: every threshold lies at least 15% of the swing inside the levels that
# ngspice gives a driving csl_inv_1 at the file's corner, here tt, 27 C and ss, 125 C

proc simulated-levels {corner} {
    global test_root
    set deck [file join $test_root tests cases driver_levels.sp]
    if {$corner eq "ss"} {
        set deck [edited-copy $deck driver_ss.sp {^\.lib cornerMOSlv\.lib mos_tt$} {.lib cornerMOSlv.lib mos_ss}]
        set deck [edited-copy $deck driver_ss.sp {^\.temp 27$} {.temp 125}]
        set deck [edited-copy $deck driver_ss.sp {^\.param supply=1\.2$} {.param supply=1.08}]
    }
    set values [kit-values $deck [lmap cell {csl_inv_1 csl_bias} {file join $test_root build extracted $cell.spice}]]
    return [list [dict get $values vol_v] [dict get $values voh_v]]
}

proc configured-levels {vdd} {
    global test_root
    set settings [char::settings [file join $test_root signoff sg13g2_csl.toml] tt]
    return [dict get [char::input-levels [dict get $settings levels] A $vdd] A]
}

test liberty-thresholds-typical {the typical file's thresholds lie inside the swing at tt, 27 C} -body {
    liberty::threshold-faults $typical_path [configured-levels 1.2] [simulated-levels tt]
} -result {}

test liberty-thresholds-slow {the slow file's thresholds lie inside the swing at ss, 125 C} -body {
    liberty::threshold-faults $slow_path [configured-levels 1.08] [simulated-levels ss]
} -result {}

proc threshold-copy {share} {
    global typical_path
    return [edited-copy $typical_path threshold.lib {^  slew_lower_threshold_pct_rise : 20;$} \
        "  slew_lower_threshold_pct_rise : $share;"]
}

test liberty-threshold-past {a threshold at 14% of the swing fails} -body {
    liberty::threshold-faults [threshold-copy 14] {0.03 0.6} {0.03 0.6}
} -result {{slew_lower_threshold_pct_rise is 0.1098 V, 14.0% of the swing inside its levels}}

test liberty-threshold-inside {a threshold at 16% of the swing passes} -body {
    liberty::threshold-faults [threshold-copy 16] {0.03 0.6} {0.03 0.6}
} -result {}

test liberty-threshold-levels-moved {levels 10% of the swing off the simulated ones move a threshold out} -body {
    llength [liberty::threshold-faults $typical_path {0.03 0.6} {0.087 0.657}]
} -result 2

test liberty-threshold-missing {a file with a threshold missing fails} -setup {
    set path [edited-copy $typical_path lacking.lib {^  output_threshold_pct_fall : 50;$} {}]
} -body {
    liberty::threshold-faults $path {0.03 0.6} {0.03 0.6}
} -returnCodes error -match glob -result {liberty: *lacking.lib has no output_threshold_pct_fall}

# the Verilog models: each delay is the typical table's at 0.3 ns and 10 fF, rise and fall
# in that order, so that a swapped pair or another point is caught

test liberty-specify {every Verilog delay is the typical Liberty's at the stated slew and load} -body {
    set wrong {}
    foreach cell $logic_cells {
        set fd [open [file join $test_root verilog $cell.v]]
        set text [read $fd]
        close $fd
        set paths [regexp -all -inline {\((\w+) => Y\) = \(([-0-9.]+), ([-0-9.]+)\);} $text]
        if {[llength $paths] == 0} {
            lappend wrong "$cell has no delay"
        }
        foreach {- input rise fall} $paths {
            foreach edge {rise fall} stated [list $rise $fall] {
                set table [liberty::at [dict get $typical $cell arcs $input cell_$edge] 0.3e-9 10e-15]
                if {abs($stated - $table * 1e9) > 0.0006} {
                    lappend wrong "$cell $input $edge: $stated ns, the table [expr {$table * 1e9}] ns"
                }
            }
        }
    }
    set wrong
} -result {}

# second simulation of NAND3 output slews at the thresholds that each file states, shares of
# the driving gate's swing from the configured levels, each within 5% or 2 ps as signoff's arcs
# check asks; beside 20 ps and 1 fF at ss, the points are the three that signoff's arcs check
# reads on the cell's own output levels (signoff/pending)
proc stated-slews {corner items library deck points} {
    global test_root
    set settings [char::settings [file join $test_root signoff sg13g2_csl.toml] $corner]
    set vdd [dict get $settings corner vdd]
    lassign [lmap level [dict get $settings levels A] {char::volts $level $vdd}] low high
    set run [kit-values [file join $test_root tests cases $deck] \
        [lmap cell {csl_nand3_1 csl_bias} {file join $test_root build extracted $cell.spice}]]
    set wrong {}
    foreach name {slew_lower slew_upper} printed {lower_v upper_v} {
        foreach edge {rise fall} {
            set share [liberty::attribute $items ${name}_threshold_pct_$edge]
            set stated [expr {$low + $share / 100.0 * ($high - $low)}]
            if {abs([dict get $run $printed] - $stated) > 0.2e-3} {
                lappend wrong "the deck's $printed is [dict get $run $printed] V, the file states $stated V"
            }
        }
    }
    foreach {input table slew load printed} $points {
        set given [liberty::at [dict get $library csl_nand3_1 arcs $input $table] $slew $load]
        set simulated [dict get $run $printed]
        if {abs($given - $simulated) > max(0.05 * $simulated, 2e-12)} {
            lappend wrong [format "%s %s: %.1f ps in the file, %.1f ps simulated" $input $table \
                [expr {$given * 1e12}] [expr {$simulated * 1e12}]]
        }
    }
    return $wrong
}

proc file-items {path} {
    lindex [liberty::parse [liberty::tokens [liberty::read-text $path]]] 3
}

test liberty-nand3-slew-stated {csl_nand3_1's slow output slews agree with a run at the stated thresholds} -body {
    stated-slews ss [file-items $slow_path] $slow nand3_slew_ss.sp {
        A fall_transition 20e-12 1e-15 a_fall_transition_s
        C rise_transition 20e-12 1e-15 c_rise_transition_s
        B fall_transition 300e-12 24e-15 b_fall_transition_s
    }
} -result {}

test liberty-nand3-slew-stated-typical {csl_nand3_1's typical output slews agree with a run at the stated thresholds} -body {
    stated-slews tt [file-items $typical_path] $typical nand3_slew_tt.sp {
        A fall_transition 20e-12 48e-15 a_fall_transition_s
        C rise_transition 120e-12 3e-15 c_rise_transition_s
    }
} -result {}

test liberty-limits {max_capacitance and max_transition are the last index points of the tables} -body {
    set wrong {}
    foreach path [list $typical_path $slow_path] library [list $typical $slow] {
        set fd [open $path]
        set text [read $fd]
        close $fd
        foreach cell $logic_cells {
            regexp "cell \\($cell\\) (.*?)\n  cell \\(" $text -> body
            lassign [dict get $library $cell arcs A cell_rise] slews loads
            regexp {max_capacitance : (\S+);} $body -> load
            regexp {max_transition : (\S+);} $body -> slew
            if {abs($load * 1e-12 - [lindex $loads end]) > 1e-18 || abs($slew * 1e-9 - [lindex $slews end]) > 1e-15} {
                lappend wrong "$cell: $load pF, $slew ns"
            }
        }
    }
    set wrong
} -result {}

cleanupTests
