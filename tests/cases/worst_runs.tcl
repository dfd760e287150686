# run folders of a stand-in signoff run, as signoff leaves them under spec/BENCH/
set worst_case_files {
    cases/ss_temp_125/run.log {
        high_v = 0.6
        high_v = 0.66
    }
    cases/ss_temp_27/post.log {
        error_pct = 1.5
        error_pct = -0.5
    }
    cases/ss_temp_27/run.log {
        high_v = 0.61
        high_v = 0.7
        step_pct = 3
        step_pct = -4.8
    }
    cases/tt_temp_125/run.log {
        high_v = 0.53
        high_v = 0.4999
        low_v = 0.1
        low_v = 0.2001
    }
    cases/tt_temp_27/post.log {
        error_pct = -2.5
        error_pct = 1
    }
    cases/tt_temp_27/run.log {
        Circuit: * stand-in run
        high_v = 0.5001
        high_v = 0.62
        low_v = 0.1999
        low_v = 0.05
        step_pct = 4.5
        step_pct = -1
    }
    cases/tt_temp_27_sample_1/run.log {
        high_v = 0.09
        high_v = 0.08
    }
    cases/tt_temp_27_sample_2/run.log {
        high_v = 0.07
        high_v = 0.11
    }
    gates/ss_temp_125/run.log {
        high_v = 0.65
        high_v = 0.63
        high_v = 0.62
    }
    gates/ss_temp_27/post.log {
        error_pct = -0.5
        error_pct = 0.7
    }
    gates/ss_temp_27/run.log {
        high_v = 0.66
        high_v = 0.4999
        high_v = 0.64
        step_pct = 2
        step_pct = -1
        step_pct = -4.95
    }
    gates/tt_temp_125/run.log {
        high_v = 0.62
        high_v = 0.59
        high_v = 0.57
    }
    gates/tt_temp_27/post.log {
        error_pct = 1.2
        error_pct = -2.5
    }
    gates/tt_temp_27/run.log {
        high_v = 0.61
        high_v = 0.58
        high_v = 0.5001
        step_pct = 1
        step_pct = 4.9
        step_pct = -2
    }
    gates/tt_temp_27_sample_1/run.log {
        high_v = 0.09
        high_v = 0.07
        high_v = 0.08
    }
    gates/tt_temp_27_sample_2/run.log {
        high_v = 0.1
        high_v = 0.085
        high_v = 0.06
    }
}

# write them below folder
proc worst-case-runs {folder} {
    global worst_case_files
    file delete -force $folder
    dict for {path text} $worst_case_files {
        set target [file join $folder $path]
        file mkdir [file dirname $target]
        set fd [open $target w]
        foreach line [split [string trim $text] \n] {
            puts $fd [string trim $line]
        }
        close $fd
    }
    return $folder
}
