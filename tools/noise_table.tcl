source [file join [file dirname [file normalize [info script]]] worst.tcl]

namespace eval noise {
    variable options {--runs --limits --run --out}
    variable cells {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1 sg13g2_inv_1 sg13g2_nand2_1}
    # figure, the cells it is printed for, the worst of it, heading, unit
    variable figures {
        spike_ua 8 largest "Supply current spike" uA
        spike_ratio 6 least "Spike ratio, the quieter kit cell's spike over the cell's" ""
        delay_ps 8 largest "Delay, the larger of rise and fall" ps
        max_rate_mhz 8 least "Highest toggle rate that keeps a swing of 0.45 V" MHz
    }
}

proc noise::arguments {arguments} {
    variable options
    worst::options noise_table $arguments $options {--run} [dict create --runs build/signoff/sg13g2_csl/spec/noise \
        --limits signoff/sg13g2_csl.limits.toml --out doc/noise.md]
}

# corner names and, for each figure, the temperatures of its row
proc noise::read-limits {path} {
    variable figures
    if {[catch {worst::read-limits $path} found]} {
        error "noise_table: [regsub {^worst: } $found {}]"
    }
    lassign $found specs corners
    if {[llength $corners] == 0} {
        error "noise_table: $path has no \[\[corner\]\]"
    }
    set temperatures {}
    foreach {figure count worst heading unit} $figures {
        foreach entry [dict values $specs] {
            if {[dict exists $entry figure] && [dict get $entry figure] eq "noise.$figure"} {
                if {![dict exists $entry at temp]} {
                    error "noise_table: the row of noise.$figure in $path gives no temperatures"
                }
                dict set temperatures $figure [dict get $entry at temp]
            }
        }
        if {![dict exists $temperatures $figure]} {
            error "noise_table: $path has no row of noise.$figure"
        }
    }
    return [list $corners $temperatures]
}

# run folders under the runs folder by {corner temperature}, the temperature as a number
proc noise::run-folders {folder} {
    if {![file isdirectory $folder]} {
        error "noise_table: $folder: folder not found"
    }
    set runs {}
    foreach run [glob -nocomplain -type d -directory $folder *_temp_*] {
        if {![regexp {^(\w+?)_temp_(-?[0-9.]+)$} [file tail $run] -> corner temperature]} {
            continue
        }
        dict set runs [list $corner [expr {double($temperature)}]] $run
    }
    return $runs
}

# the values of each figure in one run.log, in the order printed
proc noise::read-run {log} {
    variable figures
    set lines [worst::read-lines noise_table $log]
    set values {}
    foreach {figure count worst heading unit} $figures {
        dict set values $figure {}
    }
    foreach line $lines {
        if {![regexp {^(\w+) = (.*)$} [string trimright $line] -> name value]} continue
        if {![dict exists $values $name]} continue
        if {![worst::is-number $value]} {
            error "noise_table: $log: $name = $value is not a number"
        }
        dict lappend values $name $value
    }
    foreach {figure count worst heading unit} $figures {
        set found [llength [dict get $values $figure]]
        if {$found != $count} {
            error "noise_table: $log has $found values of $figure, not one for each of its $count cells"
        }
    }
    return $values
}

# index of the worst value: the largest or the least; the first of equal values wins
proc noise::pick {worst values} {
    if {[llength $values] == 0} {
        error "noise_table: no values to pick from"
    }
    set chosen 0
    set index 0
    foreach value $values {
        if {($worst eq "largest" && $value > [lindex $values $chosen])
                || ($worst eq "least" && $value < [lindex $values $chosen])} {
            set chosen $index
        }
        incr index
    }
    return $chosen
}

# four significant digits, and no exponent on rates of thousands of MHz
proc noise::number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    format %.4g $value
}

proc noise::place {corner temperature} {
    return "$corner, [format %g $temperature] C"
}

# the Markdown document for a command line
proc noise::run {arguments} {
    variable cells
    variable figures
    set given [arguments $arguments]
    lassign [read-limits [dict get $given --limits]] corners temperatures
    set folder [dict get $given --runs]
    set runs [run-folders $folder]

    # every run that the rows ask for, once each
    set logs {}
    foreach {figure count worst heading unit} $figures {
        foreach corner $corners {
            foreach temperature [dict get $temperatures $figure] {
                set key [list $corner [expr {double($temperature)}]]
                if {![dict exists $runs $key]} {
                    error "noise_table: $folder has no run at [place {*}$key]"
                }
                if {![dict exists $logs $key]} {
                    dict set logs $key [read-run [file join [dict get $runs $key] run.log]]
                }
            }
        }
    }
    set typical [list tt 27.0]
    if {![dict exists $logs $typical]} {
        error "noise_table: the rows ask for no run at tt, 27 C"
    }

    set lines [list "# Switching noise of each cell" "" \
        "Written by tools/noise_table.tcl for [dict get $given --run], from the runs of benches/noise.sp in $folder." "" \
        "Each cell is driven by its family's inverter and loads another and 2 fF, on a VDD of its own. Every figure is given at tt, 27 C and at its worst over the corners [join $corners { and }] and their temperatures, with the run where the worst falls."]
    foreach {figure count worst heading unit} $figures {
        set label [expr {$unit eq "" ? "" : " ($unit)"}]
        lappend lines "" "## $heading" "" \
            "| Cell | tt, 27 C$label | [string totitle $worst]$label | At |" "|---|---|---|---|"
        set keys {}
        foreach corner $corners {
            foreach temperature [dict get $temperatures $figure] {
                lappend keys [list $corner [expr {double($temperature)}]]
            }
        }
        for {set index 0} {$index < $count} {incr index} {
            set values {}
            foreach key $keys {
                lappend values [lindex [dict get $logs $key $figure] $index]
            }
            set chosen [pick $worst $values]
            set typical_value [lindex [dict get $logs $typical $figure] $index]
            lappend lines "| [lindex $cells $index] | [number $typical_value] | [number [lindex $values $chosen]] | [place {*}[lindex $keys $chosen]] |"
        }
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set text [noise::run $argv]
        set out [dict get [noise::arguments $argv] --out]
        set fd [open $out.new w]
        puts $fd $text
        close $fd
        file rename -force $out.new $out
    } message]} {
        if {![string match noise_table:* $message]} {
            set message "noise_table: $message"
        }
        puts stderr $message
        exit 1
    }
    puts "wrote $out"
}
