# tclsh size/stack.tcl --out DIR [--fits DIR]
# Widening of series logic stacks, from one ngspice run at the design corner.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root size table1.tcl]

namespace eval stack {
    variable depths {2 3}
    variable usage "usage: tclsh size/stack.tcl --out DIR \[--fits DIR\]"
}

# the reference inverter of the library: csl_inv_1's I, Gv and VOH with the design fit
proc stack::reference {root fits} {
    source [file join $root cells cells.tcl]
    set design [dict get $sizing design]
    set fit [table1::fit $fits [dict get $design corner] [dict get $design temp]]
    set parameters [lindex [dict get $cells csl_inv_1] 1]
    dict with parameters {}
    set betas [table1::size $current $voh $gv $fit]
    set beta_d [dict get $betas beta_d]
    set logic_l [expr {[dict get $sizing logic l] * 1e-6}]
    set width [expr {[dict get $betas beta_l] / [dict get $fit kp] * $logic_l}]
    set vol [dict get [table1::levels $current $gv $beta_d $fit] vol]
    return [dict create corner [dict get $design corner] temp [dict get $design temp] \
        voh $voh vol $vol width $width l $logic_l fit $fit]
}

# one ML and each stack of depth k, every device k times as wide, all gates at VOH and
# every drain at VOL; fingers as many as those of the drawn ML, k times over
proc stack::deck {reference fingers depths} {
    dict with reference {}
    set lines [list "* series stacks of sg13_lv_nmos against one logic device" \
        ".options num_threads=1" ".lib cornerMOSlv.lib mos_$corner" ".temp $temp" \
        "vg g 0 $voh" \
        "vd1 d1 0 $vol" \
        "xm1_1 d1 g 0 0 sg13_lv_nmos w=[format %.4e $width] l=$l ng=$fingers"]
    set probes {"print -i(vd1)"}
    foreach depth $depths {
        lappend lines "vd$depth d$depth 0 $vol"
        set total [format %.4e [expr {$depth * $width}]]
        set ng [expr {$depth * $fingers}]
        for {set k 1} {$k <= $depth} {incr k} {
            set drain [expr {$k == 1 ? "d$depth" : "n${depth}_[expr {$k - 1}]"}]
            set source [expr {$k == $depth ? "0" : "n${depth}_$k"}]
            lappend lines "xm${depth}_$k $drain g $source 0 sg13_lv_nmos w=$total l=$l ng=$ng"
            if {$k < $depth} {
                lappend probes "print v($source)"
            }
            lappend probes "print @n.xm${depth}_$k.nsg13_lv_nmos\[vth\]"
        }
        lappend probes "print -i(vd$depth)"
    }
    lappend lines ".control" "op" {*}$probes ".endc" ".end"
    return [join $lines \n]\n
}

# finger count of ML in cells/csl_inv_1.cdl
proc stack::fingers {root} {
    set path [file join $root cells csl_inv_1.cdl]
    if {![file readable $path]} {
        error "stack: $path: file not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp -line {^ML .*\sng=(\d+)} $text -> count]} {
        error "stack: $path has no device ML with ng"
    }
    return $count
}

proc stack::simulate {folder deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "stack: ngspice not found"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "stack: PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "stack: $spiceinit: file not found"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit $folder
    set fd [open [file join $folder deck.sp] w]
    puts -nonewline $fd $deck
    close $fd
    set here [pwd]
    cd $folder
    set code [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
        ngspice -b -D num_threads=1 deck.sp < /dev/null 2>@1} text]
    cd $here
    set fd [open [file join $folder ngspice.log] w]
    puts -nonewline $fd $text
    close $fd
    if {$code != 0 || [regexp -line -nocase {^\s*error.*$} $text line]} {
        if {![info exists line]} {
            set line [lindex [split [string trim $text] \n] end]
        }
        error "stack: ngspice failed in $folder: [string trim $line]"
    }
    return $text
}

# "name = number" lines of the run, by name
proc stack::readings {text} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![regexp "^$number\$" $value]} {
            error "stack: $name = $value is not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc stack::value {values name} {
    if {![dict exists $values $name]} {
        error "stack: the run printed no $name"
    }
    return [dict get $values $name]
}

# the width factor that gives each stack the current of one ML, with its inner nodes
# and the thresholds of its devices, lowest device last
proc stack::measure {values depths} {
    set single [value $values -i(vd1)]
    if {$single <= 0} {
        error "stack: the logic device carries no current ($single A)"
    }
    set results {}
    foreach depth $depths {
        set current [value $values -i(vd$depth)]
        if {$current <= 0} {
            error "stack: the stack of $depth carries no current ($current A)"
        }
        set sources {}
        set thresholds {}
        for {set k 1} {$k <= $depth} {incr k} {
            if {$k < $depth} {
                lappend sources [value $values v(n${depth}_$k)]
            }
            lappend thresholds [value $values @n.xm${depth}_$k.nsg13_lv_nmos\[vth\]]
        }
        set rise [expr {([lindex $thresholds 0] - [lindex $thresholds end]) * 1e3}]
        dict set results $depth [dict create factor [expr {$single / $current}] \
            sources $sources thresholds $thresholds rise_mv $rise]
    }
    return $results
}

proc stack::write {path reference results} {
    dict with reference {}
    set lines [list \
        "# generated by size/stack.tcl (make fits) from one ngspice run of sg13_lv_nmos; not edited by hand" \
        [format "# %s, %s C: gates at VOH = %.3f V, drains at the Table I VOL of csl_inv_1, %.4f V" $corner $temp $voh $vol] \
        "# factor: width of each series device over depth times ML; sources: inner nodes from the top, V;" \
        "# thresholds: vth of each device from the top, V; rise_mv: top device over the lowest"]
    dict for {depth result} $results {
        dict with result {
            lappend lines [format "dict set stacks %d {factor %.5f sources {%s} thresholds {%s} rise_mv %.3f}" \
                $depth $factor [join [lmap value $sources {format %.5f $value}]] \
                [join [lmap value $thresholds {format %.5f $value}]] $rise_mv]
        }
    }
    set fd [open $path w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
}

# the factor of a stack of depth, read from FOLDER/stack.tcl as this script wrote it
proc stack::factor {folder depth} {
    set path [file join $folder stack.tcl]
    if {![file readable $path]} {
        error "stack: $path: file not found"
    }
    set stacks {}
    if {[catch {source $path} message]} {
        error "stack: $path cannot be read ($message)"
    }
    if {![dict exists $stacks $depth factor]} {
        error "stack: $path has no factor for a stack of $depth"
    }
    set factor [dict get $stacks $depth factor]
    if {![string is double -strict $factor] || $factor < 0.8 || $factor > 1.5} {
        error "stack: $path gives a stack of $depth the factor $factor, outside 0.8 to 1.5"
    }
    return $factor
}

proc stack::main {root arguments} {
    variable usage
    variable depths
    set options [dict create --fits [file join $root size fits]]
    foreach {key value} $arguments {
        if {$key ni {--out --fits}} {
            error "stack: unknown option $key; $usage"
        }
        if {$value eq ""} {
            error "stack: $key needs a value; $usage"
        }
        dict set options $key $value
    }
    if {![dict exists $options --out]} {
        error "stack: --out is missing; $usage"
    }
    set out [dict get $options --out]
    set reference [reference $root [dict get $options --fits]]

    set text [simulate [file join $out run stack] [deck $reference [fingers $root] $depths]]
    set results [measure [readings $text] $depths]
    file mkdir $out
    write [file join $out stack.tcl] $reference $results
    puts "wrote [file join $out stack.tcl]"
}

if {[info script] eq $::argv0} {
    if {[catch {stack::main $root $argv} message]} {
        if {![string match stack:* $message]} {
            set message "stack: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
