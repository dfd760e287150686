package require json

namespace eval worst {
    variable options {--runs --limits --cells --rows --run --cell-rows}
    variable optional {--cell-rows}
}

# OPTION VALUE pairs over the defaults in given, as a dict; every option in required must be there
proc worst::options {who arguments options required {given {}}} {
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name ni $options} {
            error "$who: unknown option $name"
        }
        if {[llength $arguments] == 0 || [lindex $arguments 0] in $options} {
            error "$who: $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set given $name $value
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            error "$who: $name is required"
        }
    }
    return $given
}

proc worst::arguments {arguments} {
    variable options
    variable optional
    set required {}
    foreach name $options {
        if {$name ni $optional} {
            lappend required $name
        }
    }
    options worst $arguments $options $required
}

# --cells entries, CELL or CELL/INPUT, as {cell input} pairs in the order the values are printed
proc worst::entries {text} {
    set entries {}
    foreach entry [split $text ,] {
        if {![regexp {^(\w+)(?:/(\w+))?$} $entry -> cell input]} {
            error "worst: --cells entry \"$entry\" is not CELL or CELL/INPUT"
        }
        if {[list $cell $input] in $entries} {
            error "worst: --cells names $entry twice"
        }
        lappend entries [list $cell $input]
    }
    foreach pair $entries {
        lassign $pair cell input
        if {$input eq "" && [llength [lsearch -all -index 0 -exact $entries $cell]] > 1} {
            error "worst: --cells names $cell both alone and by input"
        }
    }
    return $entries
}

# a TOML file as a dict: python3's tomllib loads it as "data", and the expression picks from it
proc worst::read-toml {who path expression} {
    if {![file exists $path]} {
        error "$who: $path: file not found"
    }
    set reader "import json, pathlib, sys, tomllib
with open(sys.argv\[1\], 'rb') as handle:
    data = tomllib.load(handle)
print(json.dumps($expression))"
    if {[catch {exec python3 -c $reader $path 2>@1} text]} {
        error "$who: $path: cannot be read ($text)"
    }
    return [json::json2dict $text]
}

# the lines of a text file
proc worst::read-lines {who path} {
    if {![file readable $path]} {
        error "$who: $path: file not found"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    return $lines
}

# [[spec]] entries by name and [[corner]] names
proc worst::read-limits {path} {
    set limits [read-toml worst $path {{"spec": data.get("spec", []), "corner": data.get("corner", [])}}]
    set specs {}
    foreach entry [dict get $limits spec] {
        dict set specs [dict get $entry name] $entry
    }
    set corners {}
    foreach entry [dict get $limits corner] {
        lappend corners [dict get $entry name]
    }
    return [list $specs $corners]
}

# plain decimals only: string is double would also take nan, inf and 0x10
proc worst::is-number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# Values of each row by {row where}, in the order printed, from the run folders that signoff
# leaves under spec/BENCH/. signoff's values.csv keeps only the distinct values of a run, so
# two cells with equal levels would leave one value there and the cells could not be told apart.
proc worst::read-runs {folder specs rows} {
    if {![file isdirectory $folder]} {
        error "worst: $folder: folder not found"
    }
    set values {}
    foreach row $rows {
        if {![dict exists $specs $row]} {
            error "worst: $row has no \[\[spec\]\] entry"
        }
        set entry [dict get $specs $row]
        if {![dict exists $entry figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $entry figure] -> bench name]} {
            error "worst: $row has no figure of the form BENCH.NAME"
        }
        set sampled [dict exists $entry samples]
        set runs [lsort -dictionary [glob -nocomplain -type d -directory [file join $folder $bench] *_temp_*]]
        if {[llength $runs] == 0} {
            error "worst: [file join $folder $bench] holds no runs of bench $bench"
        }
        foreach run $runs {
            if {![regexp {^(\w+?)_temp_(-?[0-9.]+)(_sample_(\d+))?$} [file tail $run] -> corner temp - sample]} {
                error "worst: $run is not a run folder of the form CORNER_temp_T"
            }
            if {$sampled != ($sample ne "")} continue
            set where "$corner temp=$temp"
            if {$sample ne ""} {
                append where " sample $sample"
            }
            set log [file join $run run.log]
            if {![file readable $log]} {
                error "worst: $log: file not found"
            }
            foreach path [list $log [file join $run post.log]] {
                if {![file exists $path]} continue
                set fd [open $path]
                set lines [split [read $fd] \n]
                close $fd
                foreach line $lines {
                    if {![regexp "^$name = (.*)\$" [string trimright $line] -> value]} continue
                    if {![is-number $value]} {
                        error "worst: $path: $name = $value is not a number"
                    }
                    dict lappend values [list $row $where] $value
                }
            }
        }
    }
    return $values
}

# min and max of a [[spec]] entry, where it gives them
proc worst::sense {entry} {
    set sense {}
    foreach bound {min max} {
        if {[dict exists $entry $bound]} {
            dict set sense $bound [dict get $entry $bound]
        }
    }
    return $sense
}

# distance inside the nearer bound, negative past it
proc worst::margin {sense value} {
    set margins {}
    if {[dict exists $sense min]} {
        lappend margins [expr {$value - [dict get $sense min]}]
    }
    if {[dict exists $sense max]} {
        lappend margins [expr {[dict get $sense max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# index of the worst value: least margin, or without bounds the largest magnitude;
# the first of equal values wins
proc worst::pick {sense values} {
    if {[llength $values] == 0} {
        error "worst: no values to pick from"
    }
    set chosen 0
    set least Inf
    set index 0
    foreach value $values {
        if {[dict size $sense] == 0} {
            set score [expr {-abs($value)}]
        } else {
            set score [margin $sense $value]
        }
        if {$score < $least} {
            set chosen $index
            set least $score
        }
        incr index
    }
    return $chosen
}

proc worst::limit-text {entry} {
    if {[dict exists $entry stretch] && [dict get $entry stretch]} {
        return reported
    }
    set sense [sense $entry]
    if {[dict exists $sense min] && [dict exists $sense max]} {
        return "[number [dict get $sense min]] to [number [dict get $sense max]]"
    }
    if {[dict exists $sense min]} {
        return "at least [number [dict get $sense min]]"
    }
    if {[dict exists $sense max]} {
        return "at most [number [dict get $sense max]]"
    }
    return "no limit"
}

proc worst::number {value} {
    format %.4g $value
}

# "tt temp=-40 sample 27" reads "-40 C, sample 27"
proc worst::place {where} {
    if {[regexp {^\S+ temp=(\S+)( sample (\d+))?$} $where -> temp - sample]} {
        if {$sample eq ""} {
            return "$temp C"
        }
        return "$temp C, sample $sample"
    }
    return [join [lrange [split $where " "] 1 end] " "]
}

# One table line for each row and cell, the worst over the cell's inputs. Rows in cell_rows
# print one value for each cell, the others one for each entry.
proc worst::table {values specs corners entries rows cell_rows} {
    set cells {}
    foreach pair $entries {
        if {[lindex $pair 0] ni $cells} {
            lappend cells [lindex $pair 0]
        }
    }

    set lines {}
    lappend lines "| Row | Cell | Limit | Unit | Worst at [join $corners { | Worst at }] | Status |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 5}]]"

    foreach row $rows {
        if {![dict exists $specs $row]} {
            error "worst: $row has no \[\[spec\]\] entry"
        }
        set entry [dict get $specs $row]
        set sense [sense $entry]
        set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch]}]
        set wanted $corners
        if {[dict exists $entry corners]} {
            set wanted [dict get $entry corners]
        }
        set unit ""
        if {[dict exists $entry unit]} {
            set unit [dict get $entry unit]
        }

        set labels $entries
        set kind entries
        if {$row in $cell_rows} {
            set labels {}
            foreach cell $cells {
                lappend labels [list $cell ""]
            }
            set kind cells
        }

        # values of each cell, by corner
        set found {}
        dict for {key numbers} $values {
            lassign $key name where
            if {$name ne $row} continue
            set count [llength $numbers]
            if {$count != [llength $labels]} {
                set noun [expr {$count == 1 ? "value" : "values"}]
                error "worst: $row at $where has $count $noun, not one for each of the [llength $labels] $kind"
            }
            set corner [lindex [split $where " "] 0]
            if {$corner ni $corners} {
                error "worst: $row at $where: corner $corner is not in the limits file"
            }
            foreach pair $labels value $numbers {
                lassign $pair cell input
                dict lappend found [list $cell $corner] [list $value $where $input]
            }
        }

        foreach cell $cells {
            set by_input [expr {[llength [lsearch -all -index 0 -exact $labels $cell]] > 1}]
            set columns {}
            set status met
            set measured 1
            foreach corner $corners {
                if {![dict exists $found [list $cell $corner]]} {
                    if {$corner in $wanted} {
                        lappend columns "not run"
                        set measured 0
                    } else {
                        lappend columns "not required"
                    }
                    continue
                }
                set pairs [dict get $found [list $cell $corner]]
                set numbers {}
                foreach pair $pairs {
                    lappend numbers [lindex $pair 0]
                }
                lassign [lindex $pairs [pick $sense $numbers]] value where input
                set column "[number $value] at [place $where]"
                if {$by_input} {
                    append column ", input $input"
                }
                lappend columns $column
                if {[dict size $sense] > 0 && [margin $sense $value] < 0} {
                    set status missed
                }
            }
            if {$stretch || [dict size $sense] == 0} {
                set status reported
            } elseif {!$measured} {
                set status "not measured"
            }
            lappend lines "| $row | $cell | [limit-text $entry] | $unit | [join $columns { | }] | $status |"
        }
    }
    return $lines
}

# the Markdown document for a command line
proc worst::run {arguments} {
    set given [arguments $arguments]
    lassign [read-limits [dict get $given --limits]] specs corners
    set rows [split [dict get $given --rows] ,]
    if {"" in [split [dict get $given --cells] ,] || "" in $rows} {
        error "worst: --cells and --rows take names with commas between them"
    }
    set entries [entries [dict get $given --cells]]
    set cell_rows {}
    if {[dict exists $given --cell-rows]} {
        set cell_rows [split [dict get $given --cell-rows] ,]
    }
    foreach row $cell_rows {
        if {$row ni $rows} {
            error "worst: --cell-rows names $row, which is not in --rows"
        }
    }
    set values [read-runs [dict get $given --runs] $specs $rows]
    if {[llength $corners] == 0} {
        error "worst: [dict get $given --limits] has no \[\[corner\]\]"
    }

    set lines [list "# Worst case of each cell" "" \
        "Written by tools/worst.tcl (`make levels`) for [dict get $given --run], from the runs in [dict get $given --runs]." ""]
    lappend lines {*}[table $values $specs $corners $entries $rows $cell_rows]
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {worst::run $argv} text]} {
        if {![string match worst:* $text]} {
            set text "worst: $text"
        }
        puts stderr $text
        exit 1
    }
    puts $text
}
