# run every tcltest file under tests/; failures named in tests/misses are listed, not fatal
package require tcltest 2.5

rename ::tcltest::test ::tcltest::RunOne
proc ::tcltest::test {name args} {
    variable numTests
    lappend ::ran_names $name
    set before $numTests(Failed)
    uplevel 1 [list ::tcltest::RunOne $name {*}$args]
    if {$numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1
file mkdir [temporaryDirectory]
foreach {option value} $argv {
    configure $option $value
}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::counts [list $numTests(Total) $numTests(Passed) $numTests(Skipped) $numTests(Failed)]
}

# listed misses: one test name a line, then its reason
set misses [dict create]
set fd [open [file join $here misses]]
foreach line [split [read $fd] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $fd

set failed_names {}
set ran_names {}
runAllTests

lassign $counts total passed skipped failed
set unlisted {}
foreach name $failed_names {
    if {![dict exists $misses $name]} {
        lappend unlisted $name
    }
}
set mended {}
# a miss in a file that was not run this time is left alone
dict for {name reason} $misses {
    if {$name in $ran_names && $name ni $failed_names} {
        lappend mended $name
    }
}

puts ""
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    }
}
foreach name $mended {
    puts "listed miss that did not fail, remove it from tests/misses: $name"
}
foreach name $unlisted {
    puts "FAILED: $name"
}
if {$skipped > 0} {
    puts "$skipped tests were skipped, which the suite does not allow"
}
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {[llength $unlisted] > 0 || [llength $mended] > 0 || $skipped > 0}]
