# run folders of a stand-in signoff run of benches/noise.sp, as signoff leaves them under
# spec/noise/: every run prints the values of tt, 27 C except where a change says otherwise
set noise_case_typical {
    spike_ua {1.08 1.95 4.03 0.965 0.975 1.2 183 181}
    spike_ratio {167 92.8 44.8 187 185 150}
    delay_ps {432 490 680 483 626 451 29.6 46.2}
    max_rate_mhz {501 575 540 470 428 455 14110 13700}
}

# changes by run: figure, then cell index and value pairs
set noise_case_changes {
    tt_temp_-40 {
        spike_ua {0 1.3 1 2.29}
        spike_ratio {0 80 1 40.5}
        delay_ps {3 499 4 700}
        max_rate_mhz {5 331 6 8000}
    }
    ss_temp_27 {
        spike_ua {7 190}
        spike_ratio {2 30}
        delay_ps {7 60}
        max_rate_mhz {2 400}
    }
    ss_temp_150 {
        spike_ua {0 1.29 1 2.3}
        spike_ratio {0 80.5 1 40}
        delay_ps {3 500 4 699}
        max_rate_mhz {5 330 6 8001}
    }
}

# write them below folder, the figures of each cell in turn as the bench prints them, with
# figures of no row and lines of ngspice's own among them
proc noise-case-runs {folder} {
    global noise_case_typical noise_case_changes
    file delete -force $folder
    foreach corner {tt ss} {
        foreach temperature {-40 27 125 150} {
            set run ${corner}_temp_$temperature
            set values $noise_case_typical
            if {[dict exists $noise_case_changes $run]} {
                dict for {figure changes} [dict get $noise_case_changes $run] {
                    set list [dict get $values $figure]
                    foreach {index value} $changes {
                        lset list $index $value
                    }
                    dict set values $figure $list
                }
            }
            file mkdir [file join $folder $run]
            set fd [open [file join $folder $run run.log] w]
            puts $fd "Circuit: * switching noise"
            for {set index 0} {$index < 8} {incr index} {
                puts $fd "spike_ua = [lindex [dict get $values spike_ua] $index]"
                if {$index < 6} {
                    puts $fd "spike_ratio = [lindex [dict get $values spike_ratio] $index]"
                }
                puts $fd "delay_ps = [lindex [dict get $values delay_ps] $index]"
                puts $fd "delay_rise_ps = 1"
                puts $fd "rise_delay          =  3.3e-10 targ=  5.6e-09 trig=  5.3e-09"
            }
            foreach value [dict get $values max_rate_mhz] {
                puts $fd "max_rate_mhz = $value"
            }
            close $fd
        }
    }
    return $folder
}
