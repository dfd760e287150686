# tclsh char/liberty.tcl --corner tt|ss [--results DIR] [--out DIR] [--lef DIR] [--cells LIST]
# Writes the Liberty file of one corner from the results of char/char.tcl, and reads such
# files back for the Verilog writer and the tests.
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval liberty {
    variable usage "usage: tclsh char/liberty.tcl --corner tt|ss \[--results DIR\] \[--out DIR\] \[--lef DIR\] \[--cells LIST\]"
    variable kinds {tt typ ss slow ff fast}

    # every threshold is this share of the corner's CSL swing, in percent
    variable thresholds {input 50 output 50 slew_lower 20 slew_upper 80}
}

proc liberty::fail {message} {
    error "liberty: $message"
}

# the library's name, as the kit names its own: sg13g2_csl_typ_1p20V_27C
proc liberty::name {process vdd temp} {
    variable kinds
    if {![dict exists $kinds $process]} {
        fail "no library name for process $process"
    }
    set volts [string map {. p} [format %.2f $vdd]]
    set degrees [expr {$temp < 0 ? "m[expr {-round($temp)}]" : round($temp)}]
    return "sg13g2_csl_[dict get $kinds $process]_${volts}V_${degrees}C"
}

proc liberty::read-result {path} {
    if {![file readable $path]} {
        fail "$path: file not found (run char/char.tcl for this cell and corner)"
    }
    if {[catch {source $path} message]} {
        fail "$path cannot be read: $message"
    }
    if {![info exists result]} {
        fail "$path sets no result"
    }
    set keys {cell corner process vdd temp kind leakage pins}
    if {[dict exists $result kind] && [dict get $result kind] ni {bias cap}} {
        lappend keys function inputs levels driver slews loads arcs
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            fail "$path has no $key"
        }
    }
    return $result
}

proc liberty::read-text {path} {
    if {![file readable $path]} {
        fail "$path: file not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# cell area from the width and height of its LEF
proc liberty::area {path} {
    set text [read-text $path]
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "$path has no SIZE"
    }
    return [expr {$width * $height}]
}

proc liberty::numbers {values scale} {
    return [join [lmap value $values {format %.6g [expr {$value / $scale}]}] ", "]
}

proc liberty::table {indent kind template slews loads rows scale} {
    set lines [list "$indent$kind ($template) \{" \
        "$indent  index_1 (\"[numbers $slews 1e-9]\");" \
        "$indent  index_2 (\"[numbers $loads 1e-12]\");" \
        "$indent  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set count 0
    foreach row $rows {
        set end [expr {$count == $last ? " \\" : ", \\"}]
        lappend lines "$indent    \"[numbers $row $scale]\"$end"
        incr count
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

proc liberty::cell {result area} {
    set lines {}
    set name [dict get $result cell]
    set leakage [dict get $result leakage]
    set total 0
    dict for {when watts} $leakage {
        set total [expr {$total + $watts}]
    }
    lappend lines "  cell ($name) \{" "    area : [format %.4f $area];" "    dont_use : true;" \
        "    cell_leakage_power : [format %.6g [expr {$total / [dict size $leakage] / 1e-9}]];"
    switch [dict get $result kind] {
        bias {
            return [list {*}$lines "    pin (VBN) \{" "      direction : input;" \
                "      capacitance : [format %.6g [expr {[dict get $result pins VBN] / 1e-12}]];" "    \}" \
                "    pin (VBP) \{" "      direction : output;" "    \}" "  \}"]
        }
        cap {
            return [list {*}$lines "    pin (VBP) \{" "      direction : inout;" \
                "      capacitance : [format %.6g [expr {[dict get $result pins VBP] / 1e-12}]];" "    \}" "  \}"]
        }
    }
    dict for {when watts} $leakage {
        lappend lines "    leakage_power () \{" "      value : [format %.6g [expr {$watts / 1e-9}]];" \
            "      when : \"$when\";" "    \}"
    }
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    foreach pin [dict get $result inputs] {
        set tables [dict get $result arcs $pin]
        set rise [dict get $tables rise_capacitance]
        set fall [dict get $tables fall_capacitance]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      capacitance : [format %.6g [expr {($rise + $fall) / 2 / 1e-12}]];" \
            "      rise_capacitance : [format %.6g [expr {$rise / 1e-12}]];" \
            "      fall_capacitance : [format %.6g [expr {$fall / 1e-12}]];" \
            "      max_transition : [format %.6g [expr {[lindex $slews end] / 1e-9}]];" "    \}"
    }
    lappend lines "    pin (VBP) \{" "      direction : input;" \
        "      capacitance : [format %.6g [expr {[dict get $result pins VBP] / 1e-12}]];" "    \}"
    lappend lines "    pin (Y) \{" "      direction : output;" "      function : \"[dict get $result function]\";" \
        "      max_capacitance : [format %.6g [expr {[lindex $loads end] / 1e-12}]];"
    foreach pin [dict get $result inputs] {
        set tables [dict get $result arcs $pin]
        lappend lines "      timing () \{" "        related_pin : \"$pin\";" "        timing_sense : negative_unate;" \
            "        timing_type : combinational;"
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[table "        " $kind delay_template $slews $loads [dict get $tables $kind] 1e-9]
        }
        lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$pin\";"
        foreach kind {rise_power fall_power} {
            lappend lines {*}[table "        " $kind energy_template $slews $loads [dict get $tables $kind] 1e-12]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    return $lines
}

proc liberty::write {results path lefs} {
    variable thresholds
    set logic {}
    foreach result $results {
        if {[dict get $result kind] ni {bias cap}} {
            lappend logic $result
        }
    }
    if {[llength $logic] == 0} {
        fail "no logic cell among the results"
    }
    set first [lindex $logic 0]
    dict with first {}
    set library [name $process $vdd $temp]
    lassign $driver low high
    foreach key {input slew_lower slew_upper} {
        set $key [format %.4f [expr {$low + [dict get $thresholds $key] / 100.0 * ($high - $low)}]]
    }
    set lines [list "/* $library: CSL cells at $process, $vdd V, $temp C, written by char/liberty.tcl from the" \
        "   ngspice runs of char/char.tcl (make liberty) on the netlists of signoff extract." \
        "   Inputs swing between the levels of a driving csl_inv_1 at this corner, [format %.4f $low] V and" \
        "   [format %.4f $high] V. Every threshold is a share of that swing, not of VDD: delays are taken" \
        "   at $input V and slews between $slew_lower V and $slew_upper V, on inputs and outputs." \
        "   A CSL gate draws its bias current in every state, so its leakage is that current times VDD." \
        "   Internal energy is the supply's energy less the standing current and less the load's" \
        "   C VDD^2 / 2, so it is negative: the load's charge comes from the constant source." \
        "   A slow input can give a negative delay, since the output switches above mid-swing." \
        "   Every cell is dont_use, so that synthesis never maps CMOS logic onto CSL levels. */" \
        "library ($library) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";"]
    dict for {key value} $thresholds {
        lappend lines "  ${key}_threshold_pct_fall : $value;" "  ${key}_threshold_pct_rise : $value;"
    }
    set slews [dict get $first slews]
    lappend lines "  slew_derate_from_library : 1;" "  nom_process : 1;" "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" "  operating_conditions ($library) \{" "    process : 1;" \
        "    temperature : $temp;" "    voltage : $vdd;" "  \}" "  default_operating_conditions : $library;"
    foreach {kind name variables} {lu_table_template delay_template {input_net_transition total_output_net_capacitance}
            power_lut_template energy_template {input_transition_time total_output_net_capacitance}} {
        lappend lines "  $kind ($name) \{" "    variable_1 : [lindex $variables 0];" "    variable_2 : [lindex $variables 1];" \
            "    index_1 (\"[numbers $slews 1e-9]\");" "    index_2 (\"[numbers [dict get $first loads] 1e-12]\");" "  \}"
    }
    foreach result $results {
        set cell [dict get $result cell]
        set keys {corner vdd temp}
        if {[dict get $result kind] ni {bias cap}} {
            lappend keys driver slews
        }
        foreach key $keys {
            if {[dict get $result $key] ne [dict get $first $key]} {
                fail "$cell has $key [dict get $result $key], and [dict get $first cell] [dict get $first $key]"
            }
        }
        lappend lines {*}[cell $result [area [file join $lefs $cell.lef]]]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
}

# tokens of a Liberty file: words, strings and punctuation, with comments and line joins gone
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set pattern {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+}
    if {[regsub -all "$pattern|\\s+" $text {} rest] && $rest ne ""} {
        fail "unreadable text: [string range [string trim $rest] 0 40]"
    }
    set tokens {}
    foreach token [regexp -all -inline $pattern $text] {
        switch -glob -- $token {
            {"*} {lappend tokens [list string [string range $token 1 end-1]]}
            {[(){}:;,]} {lappend tokens [list mark $token]}
            default {lappend tokens [list word $token]}
        }
    }
    return $tokens
}

# a group as {kind names attributes groups}; attributes is a list of name and value pairs
proc liberty::parse {tokens} {
    set at 0
    set groups [parse-body $tokens at 0]
    if {[llength $groups] != 1 || [lrange [lindex $groups 0] 0 1] ne {group library}} {
        fail "the file holds no single library group"
    }
    return [lindex $groups 0]
}

proc liberty::parse-body {tokens atName depth} {
    upvar 1 $atName at
    set items {}
    set count [llength $tokens]
    while {$at < $count} {
        lassign [lindex $tokens $at] type text
        if {$type eq "mark" && $text eq "\}"} {
            if {$depth == 0} {
                fail "a group closes that was never opened"
            }
            incr at
            return $items
        }
        if {$type ne "word"} {
            fail "expected a name, found $text"
        }
        set name $text
        incr at
        lassign [lindex $tokens $at] type text
        if {$type eq "mark" && $text eq ":"} {
            incr at
            lassign [lindex $tokens $at] type value
            incr at
            lassign [lindex $tokens $at] type text
            if {$type ne "mark" || $text ne ";"} {
                fail "attribute $name lacks its semicolon"
            }
            incr at
            lappend items [list attribute $name $value]
            continue
        }
        if {$type ne "mark" || $text ne "("} {
            fail "expected ( or : after $name"
        }
        incr at
        set arguments {}
        while {1} {
            lassign [lindex $tokens $at] type text
            if {$at >= $count} {
                fail "$name ( is never closed"
            }
            incr at
            if {$type eq "mark" && $text eq ")"} break
            if {$type eq "mark" && $text eq ","} continue
            lappend arguments $text
        }
        lassign [lindex $tokens $at] type text
        if {$type eq "mark" && $text eq "\{"} {
            incr at
            lappend items [list group $name $arguments [parse-body $tokens at [expr {$depth + 1}]]]
        } elseif {$type eq "mark" && $text eq ";"} {
            incr at
            lappend items [list attribute $name $arguments]
        } else {
            fail "$name (...) is followed by neither a group nor a semicolon"
        }
    }
    if {$depth > 0} {
        fail "the file ends inside a group"
    }
    return $items
}

proc liberty::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    fail "no attribute $name"
}

proc liberty::groups {items kind} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items group] $kind]
}

proc liberty::list-of {text} {
    return [lmap value [split $text ,] {string trim $value}]
}

# {cell {pins {PIN capacitance} arcs {RELATED {cell_rise TABLE ...}} leakage {WHEN watts}}}, where
# a table is {slews loads rows} in s, F and s, and the cell's own leakage is under the state {}
proc liberty::load {path} {
    set text [read-text $path]
    lassign [parse [tokens $text]] kind library names items
    set cells {}
    foreach group [groups $items cell] {
        lassign $group - - names body
        set cell [lindex $names 0]
        set pins {}
        set arcs {}
        set leakage {}
        if {![catch {attribute $body cell_leakage_power} value]} {
            dict set leakage {} [expr {$value * 1e-9}]
        }
        foreach state [groups $body leakage_power] {
            set statebody [lindex $state 3]
            dict set leakage [attribute $statebody when] [expr {[attribute $statebody value] * 1e-9}]
        }
        foreach pin [groups $body pin] {
            lassign $pin - - names pinbody
            set pinname [lindex $names 0]
            if {![catch {attribute $pinbody capacitance} capacitance]} {
                dict set pins $pinname [expr {$capacitance * 1e-12}]
            }
            foreach timing [groups $pinbody timing] {
                set timingbody [lindex $timing 3]
                set related [attribute $timingbody related_pin]
                foreach table [lsearch -all -inline -index 0 $timingbody group] {
                    lassign $table - tablekind - tablebody
                    set slews [lmap value [list-of [lindex [attribute $tablebody index_1] 0]] {expr {$value * 1e-9}}]
                    set loads [lmap value [list-of [lindex [attribute $tablebody index_2] 0]] {expr {$value * 1e-12}}]
                    set rows [lmap row [attribute $tablebody values] {lmap value [list-of $row] {expr {$value * 1e-9}}}]
                    if {[llength $rows] != [llength $slews] || [llength [lindex $rows 0]] != [llength $loads]} {
                        fail "$path: $cell $tablekind from $related is not [llength $slews] by [llength $loads]"
                    }
                    dict set arcs $related $tablekind [list $slews $loads $rows]
                }
            }
        }
        dict set cells $cell [dict create pins $pins arcs $arcs leakage $leakage]
    }
    return $cells
}

# The thresholds of a file are shares of the swing between its corner's input levels. Each
# must lie at least margin of the simulated swing inside the simulated low and high levels
# (design review R1); gives the faults.
proc liberty::threshold-faults {path levels simulated {margin 0.15}} {
    set text [read-text $path]
    set items [lindex [parse [tokens $text]] 3]
    lassign $levels low high
    lassign $simulated vol voh
    set swing [expr {$voh - $vol}]
    set faults {}
    foreach name {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            if {[catch {attribute $items ${name}_$edge} share]} {
                fail "$path has no ${name}_$edge"
            }
            set volts [expr {$low + $share / 100.0 * ($high - $low)}]
            set inside [expr {min($volts - $vol, $voh - $volts) / $swing}]
            if {$inside < $margin} {
                lappend faults [format "%s_%s is %.4f V, %.1f%% of the swing inside its levels" $name $edge $volts \
                    [expr {100 * $inside}]]
            }
        }
    }
    return $faults
}

# a table at one slew and load, linear along each axis and past its ends
proc liberty::at {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew] low high
    set values {}
    foreach row [list [lindex $rows $low] [lindex $rows $high]] {
        lassign [bracket $loads $load] left right
        lappend values [between [lindex $loads $left] [lindex $loads $right] [lindex $row $left] [lindex $row $right] $load]
    }
    return [between [lindex $slews $low] [lindex $slews $high] {*}$values $slew]
}

proc liberty::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    set low 0
    while {$low < $last - 1 && [lindex $index [expr {$low + 1}]] < $value} {
        incr low
    }
    return [list $low [expr {$low + 1}]]
}

proc liberty::between {x0 x1 y0 y1 x} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc liberty::main {root arguments} {
    variable usage
    set options [dict create --results [file join $root build char] --out [file join $root build lib] \
        --lef [file join $root lef]]
    foreach {key value} $arguments {
        if {$key ni {--corner --results --out --lef --cells}} {
            fail "unknown option $key; $usage"
        }
        if {$value eq ""} {
            fail "$key needs a value; $usage"
        }
        dict set options $key $value
    }
    if {![dict exists $options --corner]} {
        fail "--corner is missing; $usage"
    }
    set corner [dict get $options --corner]
    if {[dict exists $options --cells]} {
        set cells [split [dict get $options --cells] ,]
    } else {
        set cells [exec tclsh [file join $root tools cell_names.tcl]]
    }
    set results [lmap cell $cells {read-result [file join [dict get $options --results] $corner $cell result.tcl]}]
    foreach result $results {
        if {[dict get $result corner] ne $corner} {
            fail "the result of [dict get $result cell] is for corner [dict get $result corner], not $corner"
        }
    }
    set first [lindex $results 0]
    set path [file join [dict get $options --out] [name [dict get $first process] [dict get $first vdd] [dict get $first temp]].lib]
    write $results $path [dict get $options --lef]
    puts "liberty: wrote $path, [llength $results] cells"
}

if {[info script] eq $::argv0} {
    if {[catch {liberty::main $root $argv} message]} {
        if {![string match liberty:* $message]} {
            set message "liberty: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
