package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root tools corner_coverage.tcl]
source [file join $test_root tests cases coverage_runs.tcl]

# paths of a configuration are relative to the project's root
cd $test_root
set case_runs [coverage-case-runs [file join [temporaryDirectory] coverage_case]]
set case_config tests/cases/coverage_config.toml
set case_pending tests/cases/coverage_pending

# failures of the tool on a run folder, one a line
proc coverage-failures {runs {counts {}} {config ""} {pending ""}} {
    global case_config case_pending
    if {$config eq ""} {
        set config $case_config
    }
    if {$pending eq ""} {
        set pending $case_pending
    }
    join [dict get [coverage::check $runs $config $pending $counts] failures] \n
}

# a copy of the case's runs, changed by a script that runs inside the copy
proc changed-runs {script} {
    global case_runs
    set copy [file join [tcltest::temporaryDirectory] coverage_changed]
    file delete -force $copy
    file copy $case_runs $copy
    set here [pwd]
    cd $copy
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
    return $copy
}

proc rewrite {path pattern replacement} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[regsub -all -line $pattern $text $replacement text] == 0} {
        error "rewrite: $pattern not found in $path"
    }
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# the last signoff run
test coverage-last-run {every row of the last signoff run has its values at every corner and temperature} -body {
    set runs build/signoff/sg13g2_csl/spec
    set config signoff/sg13g2_csl.toml
    if {[info exists env(COVERAGE_RUNS)]} {
        set runs $env(COVERAGE_RUNS)
    }
    if {[info exists env(COVERAGE_CONFIG)]} {
        set config $env(COVERAGE_CONFIG)
    }
    # the level and margin rows print one value for each cell input, voh_table1 one for each cell
    set inputs [llength [split [exec tclsh tools/cell_names.tcl --inputs] \n]]
    set cells [llength [split [exec tclsh tools/cell_names.tcl --logic] \n]]
    set counts [dict create voh_table1 $cells]
    foreach row {voh vol swing supply_step nmh nml nmh_mismatch nml_mismatch} {
        dict set counts $row $inputs
    }
    set result [coverage::check $runs $config signoff/pending $counts]
    foreach line [concat [dict get $result judged] [dict get $result notes]] {
        puts "coverage: $line"
    }
    join [dict get $result failures] \n
} -result {}

# the complete case
test coverage-complete {a complete run has no failure} -body {
    coverage-failures $case_runs
} -result {}

test coverage-complete-report {a complete run judges every row whose bench exists and names the others} -body {
    set result [coverage::check $case_runs $case_config $case_pending {}]
    concat [dict get $result judged] [dict get $result notes]
} -result {{level: 8 points, 2 values each} {spread: 8 points, 2 values each} {warm: 10 points, 1 value each} {late: not judged, bench cases prints no late_pct yet (pending)} {later: not judged, tests/cases/coverage_config.toml has no bench unbuilt (pending)}}

# each way it must fail
test coverage-pinned-temperature {a deck that runs at 27 C in the 125 C folder fails} -body {
    coverage-failures [changed-runs {
        rewrite cases/ss_temp_125/run.log {TEMP = 125.000000} {TEMP = 27.000000}
    }]
} -result {cases: ss_temp_125: ngspice ran at 27 C, not at the folder's 125 C}

test coverage-second-analysis {a second analysis at another temperature fails, though the first is right} -body {
    coverage-failures [changed-runs {
        rewrite cases/tt_temp_150/run.log {^(Doing analysis.*)$} "\\1\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    }]
} -result {cases: tt_temp_150: ngspice ran at 27 C, not at the folder's 150 C}

test coverage-temperature-just-off {an analysis 0.02 C off its folder's temperature fails} -body {
    coverage-failures [changed-runs {
        rewrite warm/ss_temp_85/run.log {TEMP = 85.000000} {TEMP = 85.020000}
    }]
} -result {warm: ss_temp_85: ngspice ran at 85.02 C, not at the folder's 85 C}

test coverage-no-analysis {a log without an analysis fails} -body {
    coverage-failures [changed-runs {
        rewrite warm/tt_temp_27/run.log {^Doing analysis.*\n} {}
    }]
} -result {warm: tt_temp_27: ngspice ran no analysis}

test coverage-temperature-dropped {a row without its 125 C run at one corner fails} -body {
    coverage-failures [changed-runs {
        file delete -force cases/ss_temp_125
    }]
} -result {level: no run of bench cases at ss 125 C}

test coverage-row-temperature {a temperature that the row adds to the four, here 85 C, is required too} -body {
    coverage-failures [changed-runs {
        file delete -force warm/tt_temp_85
    }]
} -result {warm: no run of bench warm at tt 85 C}

test coverage-sample-dropped {a mismatch row without one sample at one temperature fails} -body {
    coverage-failures [changed-runs {
        file delete -force cases/tt_temp_-40_sample_2
    }]
} -result {spread: no run of bench cases at tt -40 C, sample 2}

test coverage-value-dropped {a run folder that prints no value of the row fails} -body {
    coverage-failures [changed-runs {
        rewrite cases/tt_temp_27/run.log {^level_v = .*\n} {}
    }]
} -result {level: no value of level_v at tt 27 C}

# a cell missing at one point, before and after the points that have both
test coverage-cell-dropped-first {one of two cells missing at the first point fails} -body {
    coverage-failures [changed-runs {
        rewrite cases/ss_temp_-40/run.log {^level_v = 0.58\n} {}
    }]
} -result {level: 1 value of level_v at ss -40 C, not one for each of the 2 cells and inputs}

test coverage-cell-dropped-last {one of two cells missing at the last point fails} -body {
    coverage-failures [changed-runs {
        rewrite cases/tt_temp_150/run.log {^level_v = 0.61\n} {}
    }]
} -result {level: 1 value of level_v at tt 150 C, not one for each of the 2 cells and inputs}

test coverage-counts-at {two values against a count of 2 pass} -body {
    coverage-failures $case_runs {level 2}
} -result {}

test coverage-counts-past {two values against a count of 3 fail at every point} -body {
    llength [split [coverage-failures $case_runs {level 3}] \n]
} -result 8

test coverage-pending-not-printed {a row that is not pending and prints nothing fails} -body {
    set pending [file join [temporaryDirectory] coverage_pending]
    set fd [open $pending w]
    puts $fd "cases:spec:later  the stand-in bench unbuilt is not written"
    close $fd
    lrange [split [coverage-failures $case_runs {} "" $pending] \n] 0 1
} -result {{late: no value of late_pct at tt -40 C} {late: no value of late_pct at tt 27 C}}

test coverage-bench-folder-missing {a bench of the configuration with no run folders fails} -body {
    coverage-failures [changed-runs {
        file delete -force warm
    }]
} -match glob -result {warm: */coverage_changed/warm: no run folders
warm: no run of bench warm at tt -40 C*}

# missing and garbled inputs
test coverage-runs-missing {a missing run folder fails} -body {
    coverage-failures [file join [temporaryDirectory] coverage_none]
} -returnCodes error -match glob -result {coverage: */coverage_none: folder not found}

test coverage-log-missing {a run folder without run.log fails} -body {
    coverage-failures [changed-runs {
        file delete cases/tt_temp_27/run.log
    }]
} -returnCodes error -match glob -result {coverage: */cases/tt_temp_27/run.log: file not found}

test coverage-folder-garbled {a folder that is not CORNER_temp_T fails} -body {
    coverage-failures [changed-runs {
        file rename cases/tt_temp_27 cases/tt_temp_warm
    }]
} -returnCodes error -match glob -result {coverage: */cases/tt_temp_warm is not a run folder of the form CORNER_temp_T or CORNER_temp_T_sample_N}

test coverage-value-garbled {a value that is not a number fails} -body {
    coverage-failures [changed-runs {
        rewrite cases/ss_temp_27/run.log {^level_v = 0.58$} {level_v = nan}
    }]
} -returnCodes error -match glob -result {coverage: */cases/ss_temp_27/run.log: level_v = nan is not a number}

test coverage-temperature-garbled {an analysis line whose temperature cannot be read fails} -body {
    coverage-failures [changed-runs {
        rewrite warm/ss_temp_150/run.log {TEMP = 150.000000} {TEMP = hot}
    }]
} -returnCodes error -match glob -result {coverage: */warm/ss_temp_150/run.log: cannot read the temperature of "Doing analysis at TEMP = hot and TNOM = 27.000000"}

test coverage-config-missing {a missing configuration fails} -body {
    coverage-failures $case_runs {} tests/cases/coverage_none.toml
} -returnCodes error -result {coverage: tests/cases/coverage_none.toml: file not found}

test coverage-pending-missing {a missing pending list fails} -body {
    coverage-failures $case_runs {} "" tests/cases/coverage_none
} -returnCodes error -result {coverage: tests/cases/coverage_none: file not found}

test coverage-counts-garbled {a --counts entry that is not ROW=N fails} -body {
    coverage::run [list --runs $case_runs --config $case_config --pending $case_pending --counts level=two]
} -returnCodes error -result {coverage: --counts entry "level=two" is not ROW=N with N at least 1}

test coverage-counts-unknown {a --counts row that the specification lacks fails} -body {
    coverage-failures $case_runs {levels 2}
} -returnCodes error -result {coverage: --counts names levels, which has no [[spec]] entry}

foreach folder {coverage_case coverage_changed coverage_pending} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
