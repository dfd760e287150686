# A complete stand-in signoff run, as signoff leaves it under spec/BENCH/: bench cases prints
# two level_v values (one for each of two cells) at both corners and four temperatures, and
# spread_v at tt in two samples; bench warm prints step_pct at five temperatures, 85 C too.
proc coverage-case-runs {folder} {
    file delete -force $folder
    foreach corner {tt ss} {
        foreach temp {-40 27 125 150} {
            coverage-case-log [file join $folder cases ${corner}_temp_$temp] $temp {level_v 0.61 level_v 0.58}
            if {$corner eq "tt"} {
                foreach sample {1 2} {
                    coverage-case-log [file join $folder cases ${corner}_temp_${temp}_sample_$sample] $temp \
                        {spread_v 0.08 spread_v 0.07}
                }
            }
        }
        foreach temp {-40 27 85 125 150} {
            coverage-case-log [file join $folder warm ${corner}_temp_$temp] $temp {step_pct 1.5}
        }
    }
    return $folder
}

# run.log of one point: the lines of ngspice's own that the test reads, a measure line that
# is not a figure, and the figures
proc coverage-case-log {folder temp figures} {
    file mkdir $folder
    set fd [open [file join $folder run.log] w]
    puts $fd "Circuit: * stand-in run"
    puts $fd "Doing analysis at TEMP = [format %f $temp] and TNOM = 27.000000"
    puts $fd "settled_charge = 1.000000e-12 from= 1.000000e-08 to= 2.000000e-08"
    foreach {name value} $figures {
        puts $fd "$name = $value"
    }
    close $fd
}
