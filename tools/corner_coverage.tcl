source [file join [file dirname [file normalize [info script]]] worst.tcl]

namespace eval coverage {
    # every bench runs at these at every corner of its row
    variable temperatures {-40 27 125 150}
    variable options {--runs --config --pending --counts}
}

proc coverage::arguments {arguments} {
    variable options
    worst::options coverage $arguments $options {--runs --config --pending}
}

# name, included limits file and benches of a signoff configuration
proc coverage::read-config {path} {
    set config [worst::read-toml coverage $path {{"name": data.get("name", pathlib.Path(sys.argv[1]).stem),
        "include": data.get("include", ""),
        "bench": [entry.get("name", "") for entry in data.get("bench", [])]}}]
    if {[dict get $config include] eq ""} {
        error "coverage: $path includes no limits file"
    }
    return $config
}

# keys of signoff/pending, one a line before its reason
proc coverage::read-pending {path} {
    set keys {}
    foreach line [worst::read-lines coverage $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

proc coverage::is-pending {keys name row} {
    foreach key $keys {
        if {[string match $key $name:spec:$row]} {
            return 1
        }
    }
    return 0
}

# ROW=N,... as a dict
proc coverage::counts {text} {
    set counts {}
    foreach entry [split $text ,] {
        if {![regexp {^(\w+)=(\d+)$} $entry -> row count] || $count == 0} {
            error "coverage: --counts entry \"$entry\" is not ROW=N with N at least 1"
        }
        dict set counts $row $count
    }
    return $counts
}

# One run folder: its corner, temperature and sample, the temperatures that ngspice reported
# in run.log, and the lines of run.log and post.log by file.
proc coverage::read-folder {folder} {
    set tail [file tail $folder]
    if {![regexp {^(\w+?)_temp_(-?[0-9.]+)(?:_sample_(\d+))?$} $tail -> corner temp sample] || ![worst::is-number $temp]} {
        error "coverage: $folder is not a run folder of the form CORNER_temp_T or CORNER_temp_T_sample_N"
    }
    set log [file join $folder run.log]
    set used {}
    set files {}
    foreach path [list $log [file join $folder post.log]] {
        if {$path ne $log && ![file exists $path]} continue
        set lines [worst::read-lines coverage $path]
        dict set files $path $lines
        if {$path ne $log} continue
        foreach line $lines {
            if {![string match "Doing analysis at TEMP*" $line]} continue
            if {![regexp {^Doing analysis at TEMP = (\S+) and TNOM} $line -> analysis] || ![worst::is-number $analysis]} {
                error "coverage: $path: cannot read the temperature of \"[string trimright $line]\""
            }
            lappend used $analysis
        }
    }
    return [dict create corner $corner temp $temp sample $sample used $used files $files]
}

# the values of one figure in a folder's logs
proc coverage::values {point figure} {
    set values {}
    dict for {path lines} [dict get $point files] {
        foreach line $lines {
            if {![regexp "^$figure = (.*)\$" [string trimright $line] -> value]} continue
            if {![worst::is-number $value]} {
                error "coverage: $path: $figure = $value is not a number"
            }
            lappend values $value
        }
    }
    return $values
}

proc coverage::plural {count noun} {
    if {$count == 1} {
        return "1 $noun"
    }
    return "$count ${noun}s"
}

proc coverage::same-temp {a b} {
    expr {abs($a - $b) < 0.01}
}

# Failures and notes of a signoff run's spec folder against the specification.
proc coverage::check {runs config_path pending_path counts} {
    variable temperatures
    if {![file isdirectory $runs]} {
        error "coverage: $runs: folder not found"
    }
    set config [read-config $config_path]
    set name [dict get $config name]
    set benches [dict get $config bench]
    # paths in a configuration are relative to the project's root, where signoff runs
    set limits [dict get $config include]
    lassign [worst::read-limits $limits] specs corners
    if {[llength $corners] == 0} {
        error "coverage: $limits has no \[\[corner\]\]"
    }
    set keys [read-pending $pending_path]
    dict for {row count} $counts {
        if {![dict exists $specs $row]} {
            error "coverage: --counts names $row, which has no \[\[spec\]\] entry"
        }
    }

    set failures {}
    set notes {}
    set judged {}
    set folders {}
    dict for {row entry} $specs {
        if {![dict exists $entry figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $entry figure] -> bench figure]} {
            error "coverage: $row has no figure of the form BENCH.NAME"
        }
        set pending [is-pending $keys $name $row]
        if {$bench ni $benches} {
            set note "$row: not judged, $config_path has no bench $bench"
            if {$pending} {
                append note " (pending)"
            }
            lappend notes $note
            continue
        }

        # each folder of the bench is read once; its temperatures are judged once
        if {![dict exists $folders $bench]} {
            set read {}
            set directory [file join $runs $bench]
            if {![file isdirectory $directory]} {
                lappend failures "$bench: $directory: no run folders"
            }
            foreach folder [lsort -dictionary [glob -nocomplain -type d -directory $directory *]] {
                set point [read-folder $folder]
                set used [dict get $point used]
                if {[llength $used] == 0} {
                    lappend failures "$bench: [file tail $folder]: ngspice ran no analysis"
                }
                foreach temp [lsort -unique -real $used] {
                    if {![same-temp $temp [dict get $point temp]]} {
                        lappend failures "$bench: [file tail $folder]: ngspice ran at [format %g $temp] C, not at the folder's [dict get $point temp] C"
                    }
                }
                lappend read $point
            }
            dict set folders $bench $read
        }

        set wanted $corners
        if {[dict exists $entry corners]} {
            set wanted [dict get $entry corners]
        }
        set temps $temperatures
        if {[dict exists $entry at temp]} {
            foreach temp [dict get $entry at temp] {
                if {[lsearch -real $temps $temp] < 0} {
                    lappend temps $temp
                }
            }
        }
        set samples {""}
        if {[dict exists $entry samples]} {
            set samples {}
            for {set sample 1} {$sample <= [dict get $entry samples]} {incr sample} {
                lappend samples $sample
            }
        }

        # values at each point the row needs
        set found {}
        foreach corner $wanted {
            foreach temp $temps {
                foreach sample $samples {
                    set where "$corner [format %g $temp] C"
                    if {$sample ne ""} {
                        append where ", sample $sample"
                    }
                    set point ""
                    foreach candidate [dict get $folders $bench] {
                        if {[dict get $candidate corner] eq $corner && [same-temp [dict get $candidate temp] $temp]
                                && [dict get $candidate sample] eq $sample} {
                            set point $candidate
                        }
                    }
                    if {$point eq ""} {
                        dict set found $where missing
                        continue
                    }
                    dict set found $where [llength [values $point $figure]]
                }
            }
        }

        set printed 0
        set expected 0
        dict for {where count} $found {
            if {$count ne "missing"} {
                incr printed $count
                set expected [tcl::mathfunc::max $expected $count]
            }
        }
        if {$printed == 0 && $pending} {
            lappend notes "$row: not judged, bench $bench prints no $figure yet (pending)"
            continue
        }
        if {[dict exists $counts $row]} {
            set expected [dict get $counts $row]
        }
        dict for {where count} $found {
            if {$count eq "missing"} {
                lappend failures "$row: no run of bench $bench at $where"
            } elseif {$count == 0} {
                lappend failures "$row: no value of $figure at $where"
            } elseif {$count != $expected} {
                lappend failures "$row: [plural $count value] of $figure at $where, not one for each of the $expected cells and inputs"
            }
        }
        lappend judged "$row: [dict size $found] points, [plural $expected value] each"
    }
    return [dict create failures $failures notes $notes judged $judged]
}

proc coverage::run {arguments} {
    set given [arguments $arguments]
    set counts {}
    if {[dict exists $given --counts]} {
        set counts [counts [dict get $given --counts]]
    }
    set result [check [dict get $given --runs] [dict get $given --config] [dict get $given --pending] $counts]
    set lines {}
    foreach line [dict get $result judged] {
        lappend lines "coverage: $line"
    }
    foreach line [dict get $result notes] {
        lappend lines "coverage: $line"
    }
    foreach line [dict get $result failures] {
        lappend lines "coverage: FAILED $line"
    }
    set failed [llength [dict get $result failures]]
    lappend lines "coverage: [llength [dict get $result judged]] rows judged, [llength [dict get $result notes]] not judged, $failed failures"
    return [list $failed [join $lines \n]]
}

if {[info script] eq $::argv0} {
    if {[catch {coverage::run $argv} result]} {
        if {![string match coverage:* $result]} {
            set result "coverage: $result"
        }
        puts stderr $result
        exit 1
    }
    lassign $result failed text
    puts $text
    exit [expr {$failed > 0}]
}
