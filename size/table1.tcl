namespace eval table1 {}

proc table1::number {value what} {
    if {![string is double -strict $value]} {
        error "table1: $what = $value is not a number"
    }
    return $value
}

# the fit of one corner and temperature, read from FOLDER/CORNER.tcl as size/fit.tcl wrote it
proc table1::fit {folder corner temp} {
    set path [file join $folder $corner.tcl]
    if {![file readable $path]} {
        error "table1: $path: file not found, no fit for corner $corner"
    }
    set fits {}
    if {[catch {source $path} message]} {
        error "table1: $path cannot be read ($message)"
    }
    # signoff may give the temperature as 27.0, so the keys are compared as numbers
    set key ""
    if {[dict exists $fits $corner] && [string is double -strict $temp]} {
        foreach written [dict keys [dict get $fits $corner]] {
            if {[string is double -strict $written] && $written == $temp} {
                set key $written
            }
        }
    }
    if {$key eq ""} {
        error "table1: $path has no fit for $corner at $temp C"
    }
    set fit [dict get $fits $corner $key]
    foreach key {vt n kp l w} {
        if {![dict exists $fit $key]} {
            error "table1: the fit for $corner at $temp C has no $key"
        }
        number [dict get $fit $key] "$key of the fit for $corner at $temp C"
    }
    if {[dict get $fit n] < 1 || [dict get $fit kp] <= 0} {
        error "table1: the fit for $corner at $temp C has n = [dict get $fit n] and kp = [dict get $fit kp], outside the strong-inversion form"
    }
    return $fit
}

proc table1::check {current gv} {
    number $current I
    number $gv Gv
    if {$current <= 0} {
        error "table1: I = $current is out of range, I must be positive"
    }
    if {$gv < 1} {
        error "table1: Gv = $gv is out of range, Gv must be at least 1"
    }
}

# DC levels of a CSL inverter of current I and diode beta_D. Each level is given in the form
# that the square law with both devices named gives, and, as *_printed, in the form of the
# copy of Table I where the two differ.
proc table1::levels {current gv beta_d fit} {
    check $current $gv
    set vt [dict get $fit vt]
    set n [dict get $fit n]
    set overdrive [expr {[voh $current $beta_d $fit] - $vt}]
    set inverse [expr {1.0 / $gv}]
    set low_share [expr {1 - sqrt(1 - $inverse)}]

    set levels [dict create voh [expr {$vt + $overdrive}]]
    # ML in triode carries I at VOL; the drain term of the square law is n VDS
    dict set levels vol [expr {$overdrive * $low_share / $n}]
    dict set levels vol_printed [expr {$overdrive * $low_share}]
    # both devices saturated at VM
    dict set levels vm [expr {$vt + $overdrive / sqrt(1 + $gv)}]
    dict set levels vm_printed [expr {$vt + $overdrive / sqrt(1 + $inverse)}]
    # unity gain with both saturated (VIL) and with ML in triode and MD off (VIH)
    dict set levels vil [expr {$vt + $overdrive / sqrt($gv * ($gv + 1))}]
    dict set levels vil_printed [expr {$vt + $overdrive * sqrt(1.0 / ($inverse * $n * $n + 1)) * sqrt($inverse)}]
    dict set levels vih [expr {$vt + $overdrive * sqrt($inverse) * (1 + $n) / sqrt($n * $n + 2 * $n)}]
    dict set levels vih_printed [expr {$vt + $overdrive * sqrt($inverse) * (1 + $n) / sqrt(2 * $n + 1)}]
    return $levels
}

# VOH of any CSL gate: the logic network is off, so the diode carries the whole source current
proc table1::voh {current beta_d fit} {
    number $current I
    number $beta_d beta_D
    if {$current <= 0} {
        error "table1: I = $current is out of range, I must be positive"
    }
    if {$beta_d <= 0} {
        error "table1: beta_D = $beta_d is out of range, beta_D must be positive"
    }
    return [expr {[dict get $fit vt] + sqrt(2 * [dict get $fit n] * $current / $beta_d)}]
}

# beta of the diode and of the logic device for a target VOH
proc table1::size {current voh gv fit} {
    check $current $gv
    number $voh VOH
    set vt [dict get $fit vt]
    if {$voh <= $vt} {
        error "table1: VOH = $voh V is out of range, VOH must lie above Vt ([format %.3f $vt] V)"
    }
    set beta_d [expr {2 * [dict get $fit n] * $current / ($voh - $vt) ** 2}]
    return [dict create beta_d $beta_d beta_l [expr {$gv * $beta_d}]]
}

proc table1::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([0-9.eE+-]+)([fpnum]?)$} $text -> number unit] && [string is double -strict $number]} {
        if {$unit ne ""} {
            set number [expr {$number * [dict get $scale $unit]}]
        }
        return $number
    }
    error "table1: $text is not a size"
}

# total W and L in m of each device of a cell's CDL, by name; the devices named in required
# must be there
proc table1::drawn {path {required {D L}}} {
    if {![file readable $path]} {
        error "table1: $path: file not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^M(\S+)\s} $line -> name]} continue
        if {![regexp {\sw=(\S+)} $line -> w] || ![regexp {\sl=(\S+)} $line -> l]} {
            error "table1: $path: device M$name has no w or l"
        }
        dict set devices $name [dict create w [si $w] l [si $l]]
    }
    foreach name $required {
        if {![dict exists $devices $name]} {
            error "table1: $path has no device M$name"
        }
    }
    return $devices
}

# Gv and beta_D of a drawn inverter, from its CDL and the fit's kp
proc table1::drawn_betas {path fit} {
    set devices [drawn $path]
    set ratio_d [expr {[dict get $devices D w] / [dict get $devices D l]}]
    set ratio_l [expr {[dict get $devices L w] / [dict get $devices L l]}]
    return [dict create beta_d [expr {[dict get $fit kp] * $ratio_d}] gv [expr {$ratio_l / $ratio_d}]]
}

# beta_D of a drawn cell of any kind, from MD alone
proc table1::drawn_diode {path fit} {
    set devices [drawn $path D]
    return [expr {[dict get $fit kp] * [dict get $devices D w] / [dict get $devices D l]}]
}
