# diode curves in wrdata's format from a known vt, n and kp, one file a source voltage;
# -points keeps only the first few points of each curve inside the fit window
proc synthetic-curves {folder vt n kp args} {
    set options [dict merge {-points all} $args]
    set squares [expr {$fit::width / $fit::length}]
    lassign $fit::window low high
    set beta [expr {$kp * $squares}]
    file delete -force $folder
    file mkdir $folder
    foreach source $fit::sources {
        set onset [expr {$vt + $n * $source}]
        set inside 0
        set lines {}
        for {set step 0} {$step <= 240} {incr step} {
            set gate [expr {$step * 0.005}]
            if {$gate > $onset} {
                set current [expr {$beta / (2.0 * $n) * ($gate - $onset) ** 2}]
            } else {
                set current [expr {1e-9 * exp(($gate - $onset) / ($n * 0.0259))}]
            }
            set density [expr {$current / $squares}]
            if {$density >= $low && $density <= $high} {
                incr inside
                if {[dict get $options -points] ne "all" && $inside > [dict get $options -points]} {
                    continue
                }
            }
            lappend lines [format "% .8e % .8e " $gate $current]
        }
        set fd [open [file join $folder out_$source.txt] w]
        puts $fd [join $lines \n]
        close $fd
    }
    return $folder
}
