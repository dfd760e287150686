package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root size fit.tcl]
source [file join $test_root tests cases fit_synthetic.tcl]

set synthetic [file join [temporaryDirectory] fit]

# values off by more than the given fraction
proc off {fits expected fraction} {
    set off {}
    dict for {key value} $expected {
        set got [dict get $fits $key]
        if {abs($got / $value - 1) > $fraction} {
            lappend off "$key $got"
        }
    }
    return $off
}

# outcome of a corner fit whose Vt rises by rise mV from 27 C to -40 C
proc rise-outcome {rise} {
    global synthetic
    set curves [dict create]
    dict set curves -40 [fit::curves [synthetic-curves $synthetic/cold [expr {0.27 + $rise / 1e3}] 1.12 3e-4]]
    dict set curves 27 [fit::curves [synthetic-curves $synthetic/room 0.27 1.12 3e-4]]
    if {[catch {fit::corner tt $curves} message]} {
        return $message
    }
    return accepted
}

proc window-outcome {points} {
    global synthetic
    set curves [fit::curves [synthetic-curves $synthetic/window 0.27 1.12 3e-4 -points $points]]
    if {[catch {fit::device synthetic $curves} message]} {
        return $message
    }
    return accepted
}

proc twin-temperatures {order} {
    global synthetic
    set cold [fit::curves [synthetic-curves $synthetic/cold 0.32 1.11 4e-4]]
    set warm [fit::curves [synthetic-curves $synthetic/warm 0.27 1.12 3e-4]]
    set curves [dict create -40 $cold]
    foreach temperature $order {
        dict set curves $temperature $warm
    }
    fit::corner tt $curves
}

test fit-synthetic {vt, n and kp of a synthetic curve come back within 1%} -body {
    set fits [fit::device synthetic [fit::curves [synthetic-curves $synthetic/known 0.27 1.12 3e-4]]]
    off $fits {vt 0.27 n 1.12 kp 3e-4} 0.01
} -result {}

test fit-rise-limits {the Vt rise from 27 C to -40 C is held to 20 mV to 90 mV} -body {
    lmap rise {19.9 20.1 89.9 90.1} {
        set outcome [rise-outcome $rise]
        expr {[string match {fit: tt: Vt at -40 C *} $outcome] ? "refused" : $outcome}
    }
} -result {refused accepted accepted refused}

test fit-rise-message {a refused rise gives both Vt} -body {
    rise-outcome 19.9
} -result {fit: tt: Vt at -40 C (0.2899 V) is 19.9 mV above Vt at 27 C (0.2700 V), not 20 mV to 90 mV}

test fit-window {5 points in the fit window are enough and 4 are not} -body {
    list [window-outcome 5] [window-outcome 4]
} -result {accepted {fit: synthetic, source at 0 V: 4 points between 1.5 uA and 15 uA per square, 5 needed}}

test fit-same-curve {two temperatures with one curve are refused} -body {
    twin-temperatures {27 125}
} -returnCodes error -result {fit: tt at 27 C and 125 C give one curve, so the temperature was not applied}

test fit-same-curve-reversed {the same, with the temperatures in the other order} -body {
    twin-temperatures {125 27}
} -returnCodes error -result {fit: tt at 27 C and 125 C give one curve, so the temperature was not applied}

test fit-missing-output {a missing ngspice output file is named} -setup {
    synthetic-curves $synthetic/missing 0.27 1.12 3e-4
    file delete $synthetic/missing/out_0.2.txt
} -body {
    fit::curves $synthetic/missing
} -returnCodes error -match glob -result {fit: */out_0.2.txt: no ngspice output}

test fit-garbled-output {a line that is not two numbers is named} -setup {
    set edited [edited-copy [synthetic-curves $synthetic/garbled 0.27 1.12 3e-4]/out_0.txt out_0.txt {^ 1.00000000e-02 .*$} { 1.00000000e-02 x}]
    file rename -force $edited $synthetic/garbled/out_0.txt
} -body {
    fit::curves $synthetic/garbled
} -returnCodes error -match glob -result {fit: */out_0.txt: line 3 is not two numbers: 1.00000000e-02 x}

test fit-real-tt {the fit of sg13_lv_nmos at tt 27 C lies in the hand-checked range} -body {
    set folder [lindex [fit::simulate [file join [temporaryDirectory] fit_real] {{tt 27}} 1] 0]
    set fits [fit::device "tt 27 C" [fit::curves $folder]]
    set off [off $fits {kp 2.94e-4} 0.10]
    dict with fits {
        if {$vt < 0.2 || $vt > 0.35} {
            lappend off "vt $vt"
        }
        if {$n < 1.0 || $n > 1.3} {
            lappend off "n $n"
        }
    }
    set off
} -result {}

file delete -force $synthetic [file join [temporaryDirectory] fit_real]
cleanupTests
