# tclsh char/char.tcl --corner tt|ss --cell CELL [--out DIR] [--netlists DIR] [--config FILE]
# Characterises one cell at one corner in ngspice, on the netlist of signoff extract, and
# writes DIR/CORNER/CELL/result.tcl for char/liberty.tcl.
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]

namespace eval char {
    variable usage "usage: tclsh char/char.tcl --corner tt|ss --cell CELL \[--out DIR\] \[--netlists DIR\] \[--config FILE\]"

    # the Liberty's thresholds as shares of the swing, for inputs and outputs alike
    variable input_share [expr {[dict get $liberty::thresholds input] / 100.0}]
    variable output_share [expr {[dict get $liberty::thresholds output] / 100.0}]
    variable slew_lower [expr {[dict get $liberty::thresholds slew_lower] / 100.0}]
    variable slew_upper [expr {[dict get $liberty::thresholds slew_upper] / 100.0}]

    # index grid: input slews in s; loads in F for a cell of one unit of I0, scaled by its drive
    variable slews {20e-12 50e-12 120e-12 300e-12 750e-12 1.8e-9 4e-9}
    variable loads {1e-15 3e-15 6e-15 12e-15 24e-15 48e-15 96e-15}
    variable unit_current 10e-6

    # the configured levels must be the driving gate's within this
    variable level_tolerance 2e-3

    # the standing currents are the means over this last share of each window
    variable tail 0.05

    variable functions {
        inv {!A A}
        nand2 {!(A&B) {A B}}
        nand3 {!(A&B&C) {A B C}}
        nor2 {!(A|B) {A B}}
    }
}

proc char::fail {message} {
    error "char: $message"
}

proc char::read-file {path} {
    if {![file readable $path]} {
        fail "$path: file not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# the corner, the library's levels and fixture, and the input waveform, from the sign-off
# configuration and the specification that it includes
proc char::settings {config corner} {
    if {![file readable $config]} {
        fail "$config: file not found"
    }
    set reader {
import json, os, sys, tomllib
path, wanted = sys.argv[1], sys.argv[2]
with open(path, "rb") as handle:
    config = tomllib.load(handle)
corners = []
if "include" in config:
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), config["include"]), "rb") as handle:
        corners += tomllib.load(handle).get("corner", [])
corners += config.get("corner", [])
found = {}
for entry in corners:
    if entry.get("name") == wanted:
        found.update(entry)
library = config.get("library", {})
print(json.dumps({"corner": found, "levels": library.get("levels", {}), "fixture": library.get("fixture", ""),
                  "waveform": config.get("models", {}).get("waveform", [])}))
}
    if {[catch {exec python3 -c $reader $config $corner 2>@1} text]} {
        fail "$config: cannot be read ([lindex [split $text \n] end])"
    }
    set settings [json::json2dict $text]
    set found [dict get $settings corner]
    foreach key {process vdd temp} {
        if {![dict exists $found $key]} {
            fail "$config has no corner $corner with $key"
        }
    }
    if {[dict get $settings fixture] eq ""} {
        fail "$config has no \[library\] fixture"
    }
    dict set settings waveform [waveform [dict get $settings waveform] $config]
    return $settings
}

# [models] waveform as rising (time, share) points, from share 0 to share 1
proc char::waveform {points config} {
    if {[llength $points] < 2} {
        fail "$config has no \[models\] waveform of two points or more"
    }
    set last ""
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] ||
                ![string is double -strict [lindex $point 1]]} {
            fail "$config: \[models\] waveform point $point is not a pair of numbers"
        }
        if {$last ne "" && ([lindex $point 0] <= [lindex $last 0] || [lindex $point 1] < [lindex $last 1])} {
            fail "$config: \[models\] waveform does not rise at $point"
        }
        set last $point
    }
    if {[lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        fail "$config: \[models\] waveform must run from share 0 to share 1"
    }
    return $points
}

# a level of [library] levels: a number, or sums and products of numbers and vdd
proc char::volts {text vdd} {
    if {![regexp {^[-+*/(). 0-9eEvd]+$} $text] || [regexp {[vd]} [string map {vdd {}} $text]]} {
        fail "level $text is not a number or arithmetic on vdd"
    }
    if {[catch {expr [string map [list vdd "($vdd)"] $text]} value] || ![string is double -strict $value]} {
        fail "level $text is not a number or arithmetic on vdd"
    }
    return $value
}

# low and high input levels of every input of the cell at this vdd
proc char::input-levels {levels inputs vdd} {
    set found {}
    foreach pin $inputs {
        if {![dict exists $levels $pin]} {
            fail "\[library\] levels has no entry for input $pin"
        }
        set pair [dict get $levels $pin]
        if {[llength $pair] != 2} {
            fail "\[library\] levels of $pin is not a pair"
        }
        lassign $pair low high
        set low [volts $low $vdd]
        set high [volts $high $vdd]
        if {$low >= $high} {
            fail "\[library\] levels of $pin: $low V is not below $high V"
        }
        dict set found $pin [list $low $high]
    }
    return $found
}

# the configured input levels against those of the driving gate
proc char::check-levels {levels driver corner} {
    variable level_tolerance
    dict for {pin pair} $levels {
        foreach level $pair simulated $driver name {low high} {
            if {abs($level - $simulated) > $level_tolerance} {
                fail "the configured $name level of $pin at $corner is [format %.4f $level] V, and the\
                    driving csl_inv_1 gives [format %.4f $simulated] V: mend \[library\] levels"
            }
        }
    }
}

# kind, function, inputs and drive of a cell of cells/cells.tcl
proc char::cell-info {root cell} {
    variable functions
    variable unit_current
    source [file join $root cells cells.tcl]
    if {![dict exists $cells $cell]} {
        fail "$cell is not in cells/cells.tcl"
    }
    lassign [dict get $cells $cell] kind parameters
    if {$kind in {bias cap}} {
        return [dict create kind $kind inputs {} iref [dict get $sizing iref]]
    }
    if {![dict exists $functions $kind]} {
        fail "$cell is a cell of kind $kind, which has no logic to characterise"
    }
    lassign [dict get $functions $kind] function inputs
    set current [dict get $parameters current]
    return [dict create kind $kind function $function inputs $inputs \
        drive [expr {round($current / $unit_current)}]]
}

# side levels that let an input switch the output: high for a NAND, low for a NOR
proc char::side-level {kind} {
    return [expr {$kind eq "nor2" ? 0 : 1}]
}

# ports of the extracted subcircuit, in order
proc char::ports {path cell} {
    set text [read-file $path]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        fail "$path has no .subckt $cell"
    }
    return [string tolower $ports]
}

proc char::header {settings} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {
        fail "$models: file not found"
    }
    set corner [dict get $settings corner]
    return [list ".lib $models mos_[dict get $corner process]" \
        ".option seed=1 num_threads=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
}

# a waveform's times and shares, and the time between its 20% and 80% shares
proc char::profile {waveform} {
    variable slew_lower
    variable slew_upper
    set times {}
    set shares {}
    foreach point $waveform {
        lappend times [lindex $point 0]
        lappend shares [lindex $point 1]
    }
    set span [expr {[share-time $times $shares $slew_upper] - [share-time $times $shares $slew_lower]}]
    return [list $times $shares $span]
}

proc char::share-time {times shares share} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] s0 [lrange $shares 0 end-1] s1 [lrange $shares 1 end] {
        if {$share >= $s0 && $share <= $s1 && $s1 > $s0} {
            return [expr {$t0 + ($t1 - $t0) * ($share - $s0) / ($s1 - $s0)}]
        }
    }
    fail "the waveform never reaches share $share"
}

# input edge: PWL points, as deck expressions of the parameters slew, from and to, that
# start at 1 ns and go from one level to the other with the 20% to 80% time slew
proc char::edge-points {waveform} {
    lassign [profile $waveform] times shares span
    set points {}
    foreach time $times share $shares {
        set offset [format %.9g [expr {($time - [lindex $times 0]) / $span}]]
        lappend points "{1n+$offset*slew}" "{from+(to-from)*$share}"
    }
    return $points
}

proc char::ramp {waveform slew} {
    lassign [profile $waveform] times shares span
    return [expr {([lindex $times end] - [lindex $times 0]) / $span * $slew}]
}

# time that an output is given to settle after an input edge, in s: about five time
# constants of a unit gate's current into the load, and 3 ns for VBP
proc char::window {waveform slew load drive} {
    return [expr {[ramp $waveform $slew] + 3e-9 + 0.2e-9 * $load / 1e-15 / $drive}]
}

proc char::includes {netlists cells} {
    return [lmap cell $cells {string cat ".include \"" [file join $netlists $cell.spice] "\""}]
}

# the DUT, its supplies and the fixture, with node names as its ports in lower case
proc char::circuit {settings cell ports} {
    return [list "xdut $ports $cell" "vvdd vdd 0 {vdd}" "vvss vss 0 0" {*}[split [dict get $settings fixture] \n]]
}

# one arc: the input swept over the grid, each edge from the settled state before it
proc char::arc-deck {settings info cell ports netlists pin levels slews loads} {
    variable input_share
    variable output_share
    variable slew_lower
    variable slew_upper
    variable tail
    set waveform [dict get $settings waveform]
    set drive [dict get $info drive]
    lassign [dict get $levels $pin] low high
    set middle [expr {$low + $input_share * ($high - $low)}]

    # the output's thresholds are the same fixed voltages as the input's, whatever levels the
    # cell's own output settles at
    set output_middle [format %.6g [expr {$low + $output_share * ($high - $low)}]]
    set lower [format %.6g [expr {$low + $slew_lower * ($high - $low)}]]
    set upper [format %.6g [expr {$low + $slew_upper * ($high - $low)}]]
    set lines [list "* $cell, arc from $pin at [dict get $settings corner name]" {*}[header $settings] \
        ".param slew=50p load=1f from=$low to=$high" {*}[includes $netlists [list $cell csl_bias]] \
        {*}[circuit $settings $cell $ports]]
    set side [side-level [dict get $info kind]]
    foreach other [dict get $info inputs] {
        if {$other eq $pin} continue
        lappend lines "v[string tolower $other] [string tolower $other] 0 [lindex [dict get $levels $other] $side]"
    }
    set node [string tolower $pin]
    lappend lines "v$node $node 0 pwl(0 {from} [join [edge-points $waveform]])" "cload y 0 {load}" \
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10" ".control"
    set start 1e-9
    foreach slew $slews {
        foreach load $loads {
            set window [window $waveform $slew $load $drive]
            set stop [expr {$start + $window}]
            set settled [expr {$stop - $tail * $window}]
            foreach edge {rise fall} from [list $low $high] to [list $high $low] {
                lappend lines "alterparam slew=$slew" "alterparam load=$load" "alterparam from=$from" \
                    "alterparam to=$to" "reset" \
                    "tran [format %.4g [expr {$stop / 2000}]] [format %.9g [expr {$stop + 10e-12}]] 0\
                        [format %.4g [expr {$window / 40}]]" \
                    "meas tran tin when v($node)=$middle $edge=1" \
                    "meas tran ystart find v(y) at=$start" \
                    "meas tran yend find v(y) at=$stop" \
                    "meas tran tout when v(y)=$output_middle cross=1 from=$start" \
                    "meas tran tlow when v(y)=$lower cross=1 from=$start" \
                    "meas tran thigh when v(y)=$upper cross=1 from=$start" \
                    "meas tran qsupply integ i(vvdd) from=$start to=$stop" \
                    "meas tran qtail integ i(vvdd) from=$settled to=$stop" \
                    "meas tran qinput integ i(v$node) from=$start to=$stop" \
                    "meas tran qinputtail integ i(v$node) from=$settled to=$stop" \
                    "let delay = tout - tin" \
                    "let transition = abs(thigh - tlow)" \
                    "let drawn = -(qsupply - qtail / $tail)" \
                    "let given = -(qinput - qinputtail / $tail)" \
                    "echo \"point $slew $load $edge \$&delay \$&transition \$&drawn \$&given \$&ystart \$&yend\""
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# every input state at DC, the VBP pin capacitance with the output high and low, and the
# levels of the driving gate
proc char::static-deck {settings info cell ports netlists levels} {
    set inputs [dict get $info inputs]
    set count [llength $inputs]
    set vdd [dict get $settings corner vdd]
    set lines [list "* $cell, static states at [dict get $settings corner name]" {*}[header $settings] \
        {*}[includes $netlists [lsort -unique [list $cell csl_bias csl_inv_1]]]]
    set states {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        lappend lines ".subckt state$state" {*}[circuit $settings $cell $ports]
        set power "-$vdd * i(v.xstate$state.vvdd)"
        foreach pin $inputs index [lsort -integer -decreasing [range $count]] {
            set node [string tolower $pin]
            set volts [lindex [dict get $levels $pin] [expr {($state >> $index) & 1}]]
            lappend lines "v$node $node 0 $volts"
            append power " - $volts * i(v.xstate$state.v$node)"
        }
        lappend lines ".ends" "xstate$state state$state"
        lappend states "let leakage = $power" "echo \"state $state \$&leakage\""
    }

    # VBP of the cell alone, through a source in series with the fixture's VBP
    if {[lrange $ports end-2 end] ne {vbp vdd vss}} {
        fail "the ports of $cell do not end in VBP VDD VSS: $ports"
    }
    set probed [lreplace $ports end-2 end-2 vbpdut]
    set pins {}
    foreach state [list 0 [expr {(1 << $count) - 1}]] {
        lappend lines ".subckt pin$state" {*}[circuit $settings $cell $probed] "vsense vbp vbpdut dc 0 ac 1"
        foreach pin $inputs index [lsort -integer -decreasing [range $count]] {
            set node [string tolower $pin]
            lappend lines "v$node $node 0 [lindex [dict get $levels $pin] [expr {($state >> $index) & 1}]]"
        }
        lappend lines ".ends" "xpin$state pin$state"
        lappend pins "let capacitance = abs(imag(i(v.xpin$state.vsense))) / (2 * pi * 1e6)" \
            "echo \"bias $state \$&capacitance\""
    }

    # the driving gate: a chain of two csl_inv_1, the first with its input at 0 V
    lappend lines ".subckt chain" {*}[lrange [circuit $settings $cell $ports] 1 end] \
        "xfirst vss high vbp vdd vss csl_inv_1" "xsecond high low vbp vdd vss csl_inv_1" ".ends" "xchain chain"
    lappend lines ".option klu" ".control" "op" {*}$states \
        "let driverlow = v(xchain.low)" "let driverhigh = v(xchain.high)" \
        "echo \"driver \$&driverlow \$&driverhigh\"" \
        "ac lin 1 1e6 1e6" {*}$pins "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# csl_bias and csl_biascap: supply power and the capacitance of the input pin at DC, the
# reference entering csl_bias from a supply of its own as in every fixture
proc char::passive-deck {settings info cell ports netlists} {
    set lines [list "* $cell, static at [dict get $settings corner name]" {*}[header $settings] \
        {*}[includes $netlists [list csl_bias $cell]] "vvdd vdd 0 {vdd}" "vvss vss 0 0"]
    if {[dict get $info kind] eq "bias"} {
        if {$ports ne {vbn vbp vdd vss}} {
            fail "the ports of $cell are not VBN VBP VDD VSS: $ports"
        }
        set pin VBN
        lappend lines "xdut vbn vbp vdd vss $cell" "vddb vddb 0 {vdd}" "iref vddb vbn dc [dict get $info iref] ac 1"
        set admittance "1 / v(vbn)"
    } else {
        if {$ports ne {vbp vdd vss}} {
            fail "the ports of $cell are not VBP VDD VSS: $ports"
        }
        set pin VBP
        lappend lines "xdut vbpdut vdd vss $cell" "vsense vbp vbpdut dc 0 ac 1" {*}[split [dict get $settings fixture] \n]
        set admittance "i(vsense)"
    }
    set vdd [dict get $settings corner vdd]
    lappend lines ".option klu" ".control" "op" "let leakage = -$vdd * i(vvdd)" "echo \"state 0 \$&leakage\"" \
        "ac lin 1 1e6 1e6" "let capacitance = abs(imag($admittance)) / (2 * pi * 1e6)" \
        "echo \"pin $pin \$&capacitance\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc char::passive-readings {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(state|pin) (\S+) (\S+)$} $line -> kind key value]} {
            if {![string is double -strict $value]} {
                fail "ngspice gave an unreadable line: $line"
            }
            dict set found $kind $key $value
        }
    }
    foreach kind {state pin} {
        if {![dict exists $found $kind]} {
            fail "ngspice gave no $kind line"
        }
    }
    return $found
}

proc char::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# one ngspice run in a folder of its own; the kit's .spiceinit loads the device models
proc char::simulate {folder name deck} {
    global env
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "$spiceinit: file not found"
    }
    file mkdir $folder
    file copy -force $spiceinit $folder
    set fd [open [file join $folder $name.sp] w]
    puts -nonewline $fd $deck
    close $fd
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
        ngspice -b $name.sp < /dev/null 2>@1} text]
    cd $here
    set fd [open [file join $folder $name.log] w]
    puts -nonewline $fd $text
    close $fd
    set log [file join $folder $name.log]
    if {[regexp -line -nocase {^\s*(error|.*failed!|.*timestep too small).*$} $text line]} {
        fail "ngspice failed in $log: [string trim $line]"
    }
    if {$status} {
        fail "ngspice exited with an error in $log: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}

# point lines of an arc run: {slew load edge} -> {delay transition drawn given start end}
proc char::arc-readings {text slews loads} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} continue
        set values [lrange $line 1 end]
        if {[llength $values] != 9} {
            fail "ngspice gave an unreadable line: $line"
        }
        foreach value [concat [lrange $values 0 1] [lrange $values 3 end]] {
            if {![string is double -strict $value]} {
                fail "ngspice gave an unreadable line: $line"
            }
        }
        dict set found [lrange $values 0 2] [lrange $values 3 end]
    }
    foreach slew $slews {
        foreach load $loads {
            foreach edge {rise fall} {
                if {![dict exists $found [list $slew $load $edge]]} {
                    fail "ngspice gave no result for slew $slew, load $load, input $edge"
                }
            }
        }
    }
    return $found
}

proc char::static-readings {text states} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(state|bias) (\d+) (\S+)$} $line -> kind index value] ||
                [regexp {^(driver) ()(\S+ \S+)$} $line -> kind index value]} {
            foreach number $value {
                if {![string is double -strict $number]} {
                    fail "ngspice gave an unreadable line: $line"
                }
            }
            dict set found $kind $index $value
        }
    }
    foreach kind {state bias driver} count [list $states 2 1] {
        if {![dict exists $found $kind] || [dict size [dict get $found $kind]] != $count} {
            fail "ngspice gave no $kind lines for every case"
        }
    }
    return $found
}

# Liberty tables from the point readings of one arc of a negative-unate cell: the output
# falls as the input rises. Energy is taken from the supplies less the standing current and
# less the load's C vdd^2 / 2, as signoff's arcs check takes it.
proc char::tables {readings slews loads vdd input_swing} {
    set tables {}
    foreach {input output} {rise fall fall rise} {
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $slews {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            foreach load $loads {
                lassign [dict get $readings [list $slew $load $input]] delay transition drawn given start end
                if {$transition <= 0} {
                    fail "at slew $slew and load $load the output ${output}s with a slew of $transition"
                }
                if {($output eq "rise") != ($end > $start)} {
                    fail "at slew $slew and load $load the output does not $output: from $start V to $end V"
                }
                lappend delay_row $delay
                lappend transition_row $transition
                lappend energy_row [expr {$vdd * $drawn - $load * $vdd * $vdd / 2}]
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend energies $energy_row
        }
        dict set tables cell_$output $delays
        dict set tables ${output}_transition $transitions
        dict set tables ${output}_power $energies
    }

    # charge over swing at the first slew and the lightest load
    set first [list [lindex $slews 0] [lindex $loads 0]]
    foreach edge {rise fall} {
        set given [lindex [dict get $readings [concat $first $edge]] 3]
        dict set tables ${edge}_capacitance [expr {abs($given) / $input_swing}]
    }
    return $tables
}

proc char::when {inputs state} {
    set terms {}
    set count [llength $inputs]
    foreach pin $inputs index [lsort -integer -decreasing [range $count]] {
        lappend terms [expr {($state >> $index) & 1 ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::main {root arguments} {
    variable usage
    variable slews
    variable loads
    set options [dict create --out [file join $root build char] --netlists [file join $root build extracted] \
        --config [file join $root signoff sg13g2_csl.toml]]
    foreach {key value} $arguments {
        if {$key ni {--corner --cell --out --netlists --config}} {
            fail "unknown option $key; $usage"
        }
        if {$value eq ""} {
            fail "$key needs a value; $usage"
        }
        dict set options $key $value
    }
    foreach key {--corner --cell} {
        if {![dict exists $options $key]} {
            fail "$key is missing; $usage"
        }
    }
    set cell [dict get $options --cell]
    set corner [dict get $options --corner]
    set netlists [file normalize [dict get $options --netlists]]
    set started [clock seconds]

    set settings [settings [dict get $options --config] $corner]
    dict set settings corner name $corner
    set vdd [dict get $settings corner vdd]
    set info [cell-info $root $cell]
    set inputs [dict get $info inputs]
    foreach needed [list $cell csl_bias csl_inv_1] {
        if {![file readable [file join $netlists $needed.spice]]} {
            fail "[file join $netlists $needed.spice]: file not found (run make extract)"
        }
    }
    set ports [ports [file join $netlists $cell.spice] $cell]
    set folder [file join [dict get $options --out] $corner $cell]
    file delete -force $folder
    file mkdir $folder
    set result [dict create cell $cell corner $corner process [dict get $settings corner process] vdd $vdd \
        temp [dict get $settings corner temp] kind [dict get $info kind]]

    # a cell with no logic: its supply and its pin
    if {[dict get $info kind] in {bias cap}} {
        set readings [passive-readings [simulate $folder static [passive-deck $settings $info $cell $ports $netlists]]]
        dict set result leakage [list {} [dict get $readings state 0]]
        dict set result pins [dict get $readings pin]
        return [write-result $folder $result]
    }

    set levels [input-levels [dict get $settings levels] $inputs $vdd]
    set drive [dict get $info drive]
    set cell_loads [lmap load $loads {expr {$load * $drive}}]

    # static states, VBP and the driving gate's levels
    set states [expr {1 << [llength $inputs]}]
    set static [static-readings [simulate $folder static \
        [static-deck $settings $info $cell $ports $netlists $levels]] $states]
    lassign [dict get $static driver {}] driver_low driver_high
    check-levels $levels [list $driver_low $driver_high] $corner
    set leakage {}
    for {set state 0} {$state < $states} {incr state} {
        lappend leakage [when $inputs $state] [dict get $static state $state]
    }
    set bias [expr {([dict get $static bias 0] + [dict get $static bias [expr {$states - 1}]]) / 2}]

    # one run for each arc
    set arcs {}
    set count 0
    foreach pin $inputs {
        incr count
        set text [simulate $folder arc_$pin [arc-deck $settings $info $cell $ports $netlists $pin $levels $slews $cell_loads]]
        lassign [dict get $levels $pin] low high
        dict set arcs $pin [tables [arc-readings $text $slews $cell_loads] $slews $cell_loads $vdd [expr {$high - $low}]]
        puts "char: $cell at $corner, arc $pin ($count of [llength $inputs]), [expr {[llength $slews] * [llength $cell_loads]}]\
            points, [expr {[clock seconds] - $started}] s"
    }

    dict set result function [dict get $info function]
    dict set result inputs $inputs
    dict set result levels $levels
    dict set result driver [list $driver_low $driver_high]
    dict set result slews $slews
    dict set result loads $cell_loads
    dict set result leakage $leakage
    dict set result pins [dict create VBP $bias]
    dict set result arcs $arcs
    write-result $folder $result
}

proc char::write-result {folder result} {
    set path [file join $folder result.tcl]
    set fd [open $path w]
    puts $fd "# [dict get $result cell] at [dict get $result corner], written by char/char.tcl"
    puts $fd [list set result $result]
    close $fd
    puts "char: wrote $path"
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $root $argv} message]} {
        if {![string match char:* $message]} {
            set message "char: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
