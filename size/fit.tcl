namespace eval fit {
    variable corners {tt ss}
    variable temperatures {-40 27 125 150}
    variable sources {0 0.2 0.4}
    variable width 1e-6
    variable length 0.5e-6
    variable window {1.5e-6 15e-6}
    variable fewest 5
    variable rise {0.020 0.090}
    variable usage "usage: tclsh size/fit.tcl --out DIR \[--jobs N\]"
}

proc fit::deck {corner temperature} {
    variable sources
    variable width
    variable length
    return [join [list \
        "* diode sweep of sg13_lv_nmos" \
        ".options num_threads=1" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".temp $temperature" \
        "vg g 0 0.6" \
        "vs s 0 0" \
        "xm g g s 0 sg13_lv_nmos w=$width l=$length ng=1" \
        ".control" \
        "foreach vsv $sources" \
        "alter vs dc = \$vsv" \
        "dc vg 0 1.2 0.005" \
        "let id = -i(vg)" \
        "wrdata out_{\$vsv}.txt id" \
        "end" \
        ".endc" \
        ".end"] \n]\n
}

proc fit::folder {root corner temperature} {
    return [file join $root run ${corner}_$temperature]
}

# ngspice runs, at most jobs at once
proc fit::simulate {root runs jobs} {
    variable output
    variable status
    variable running
    variable finished
    global env
    if {[auto_execok ngspice] eq ""} {
        error "fit: ngspice not found"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "fit: PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "fit: $spiceinit: file not found"
    }

    set folders {}
    foreach run $runs {
        lassign $run corner temperature
        set folder [fit::folder $root $corner $temperature]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        set fd [open [file join $folder deck.sp] w]
        puts -nonewline $fd [fit::deck $corner $temperature]
        close $fd
        lappend folders $folder
    }

    array unset output
    array unset status
    set running 0
    set finished {}
    set total [llength $runs]
    set next 0
    while {$next < $total || $running > 0} {
        while {$next < $total && $running < $jobs} {
            fit::start $next [lindex $folders $next]
            incr next
        }
        set done [llength $finished]
        vwait ::fit::finished
        foreach index [lrange $finished $done end] {
            incr done
            puts "ran [lindex $runs $index 0] [lindex $runs $index 1] C, $done of $total"
        }
        flush stdout
    }

    # first failure in run order, so that the message does not depend on timing
    set index 0
    foreach run $runs folder $folders {
        set text $output($index)
        set code $status($index)
        incr index
        set fd [open [file join $folder ngspice.log] w]
        puts -nonewline $fd $text
        close $fd
        set name "[lindex $run 0] [lindex $run 1] C"
        set flagged [regexp -line -nocase {^\s*error.*$} $text line]
        if {!$flagged} {
            set line [lindex [split [string trim $text] \n] end]
        }
        if {$code != 0} {
            error "fit: ngspice exited with $code for $name in $folder: [string trim $line]"
        }
        if {$flagged} {
            error "fit: ngspice reported an error for $name in $folder: [string trim $line]"
        }
    }
    return $folders
}

# The kit's .spiceinit is read from the working folder, so each run starts in its own.
# ngspice starts a second OpenMP thread whatever num_threads says, and with the default wait
# policy two runs on two cores spin against each other for a minute: the threads sleep instead.
proc fit::start {index folder} {
    variable output
    variable running
    set here [pwd]
    cd $folder
    try {
        set channel [open [list | env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive \
            ngspice -b -D num_threads=1 deck.sp < /dev/null 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set output($index) ""
    incr running
    fileevent $channel readable [list fit::collect $channel $index]
}

proc fit::collect {channel index} {
    variable output
    variable status
    variable running
    variable finished
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($index) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status($index) [lindex $code 2]
        } elseif {[lindex $code 0] ne "NONE"} {
            set status($index) -1
            append output($index) $message\n
        }
    }
    incr running -1
    lappend finished $index
}

# one wrdata file: VG and current, one pair a line
proc fit::points {path} {
    if {![file exists $path]} {
        error "fit: $path: no ngspice output"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set points {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq ""} continue
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> gate current]} {
            error "fit: $path: line $count is not two numbers: [string trim $line]"
        }
        lappend points $gate $current
    }
    return $points
}

proc fit::curves {folder} {
    variable sources
    set curves [dict create]
    foreach source $sources {
        dict set curves $source [fit::points [file join $folder out_$source.txt]]
    }
    return $curves
}

# least squares: slope and intercept
proc fit::line {xs ys} {
    set count [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0} {
        error "fit: no line through [llength $xs] points at one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$ymean - $slope * $xmean}]]
}

# vt, n and kp of one corner and temperature
proc fit::device {name curves} {
    variable width
    variable length
    variable window
    variable fewest
    lassign $window low high
    set squares [expr {$width / $length}]
    set slopes {}
    set onsets {}
    dict for {source points} $curves {
        set gates {}
        set roots {}
        foreach {gate current} $points {
            set density [expr {$current / $squares}]
            if {$density >= $low && $density <= $high} {
                lappend gates $gate
                lappend roots [expr {sqrt($current)}]
            }
        }
        if {[llength $gates] < $fewest} {
            error "fit: $name, source at $source V: [llength $gates] points between 1.5 uA and 15 uA per square, $fewest needed"
        }
        lassign [fit::line $gates $roots] slope intercept
        if {$slope <= 0} {
            error "fit: $name, source at $source V: sqrt(I) does not rise with VG"
        }
        lappend slopes $slope
        lappend onsets [expr {-$intercept / $slope}]
    }
    lassign [fit::line [dict keys $curves] $onsets] n vt
    set k [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    set kp [expr {2.0 * $n * $k ** 2 / $squares}]
    return [dict create vt $vt n $n kp $kp l $length w $width]
}

# every current within 1e-9 relative
proc fit::same {first second} {
    if {[dict keys $first] ne [dict keys $second]} {
        return 0
    }
    dict for {source points} $first {
        set others [dict get $second $source]
        if {[llength $points] != [llength $others]} {
            return 0
        }
        foreach {gate current} $points {other_gate other} $others {
            if {$gate != $other_gate} {
                return 0
            }
            if {abs($current - $other) > 1e-9 * max(abs($current), abs($other))} {
                return 0
            }
        }
    }
    return 1
}

proc fit::distinct {corner curves} {
    set temperatures [dict keys $curves]
    foreach first $temperatures {
        foreach second [lrange $temperatures [expr {[lsearch -exact $temperatures $first] + 1}] end] {
            if {[fit::same [dict get $curves $first] [dict get $curves $second]]} {
                lassign [lsort -real [list $first $second]] cold warm
                error "fit: $corner at $cold C and $warm C give one curve, so the temperature was not applied"
            }
        }
    }
}

proc fit::rise {corner cold room} {
    variable rise
    lassign $rise low high
    set step [expr {$cold - $room}]
    if {$step < $low || $step > $high} {
        error [format "fit: %s: Vt at -40 C (%.4f V) is %.1f mV above Vt at 27 C (%.4f V), not %g mV to %g mV" \
            $corner $cold [expr {1e3 * $step}] $room [expr {1e3 * $low}] [expr {1e3 * $high}]]
    }
}

# curves of one corner by temperature to fits by temperature
proc fit::corner {corner curves} {
    foreach temperature {-40 27} {
        if {![dict exists $curves $temperature]} {
            error "fit: $corner has no run at $temperature C"
        }
    }
    fit::distinct $corner $curves
    set fits [dict create]
    dict for {temperature points} $curves {
        dict set fits $temperature [fit::device "$corner $temperature C" $points]
    }
    fit::rise $corner [dict get $fits -40 vt] [dict get $fits 27 vt]
    return $fits
}

proc fit::write {path corner fits} {
    set lines {
        "# generated by size/fit.tcl (make fits) from ngspice runs of sg13_lv_nmos; not edited by hand"
        "# diode-connected, W = 1 um, L = 0.5 um, source at 0, 0.2 and 0.4 V, 1.5 uA to 15 uA per square"
    }
    dict for {temperature fit} $fits {
        dict with fit {
            lappend lines [format "dict set fits %s %s {vt %#.4g n %#.4g kp %#.4g l %.4g w %.4g}" \
                $corner $temperature $vt $n $kp $l $w]
        }
    }
    set fd [open $path w]
    fconfigure $fd -translation lf
    puts $fd [join $lines \n]
    close $fd
}

proc fit::main {arguments} {
    variable corners
    variable temperatures
    variable usage
    set options [dict create --jobs [exec nproc]]
    foreach {key value} $arguments {
        if {$key ni {--out --jobs}} {
            error "fit: unknown option $key; $usage"
        }
        if {$value eq ""} {
            error "fit: $key needs a value; $usage"
        }
        dict set options $key $value
    }
    if {![dict exists $options --out]} {
        error "fit: --out is missing; $usage"
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "fit: --jobs $jobs is not a positive whole number; $usage"
    }
    set out [dict get $options --out]

    set runs {}
    foreach corner $corners {
        foreach temperature $temperatures {
            lappend runs [list $corner $temperature]
        }
    }
    fit::simulate $out $runs $jobs

    foreach corner $corners {
        set curves [dict create]
        foreach temperature $temperatures {
            dict set curves $temperature [fit::curves [fit::folder $out $corner $temperature]]
        }
        set fits [fit::corner $corner $curves]
        fit::write [file join $out $corner.tcl] $corner $fits
        puts "wrote [file join $out $corner.tcl]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {fit::main $argv} message]} {
        if {![string match fit:* $message]} {
            set message "fit: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
