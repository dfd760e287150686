package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set template_root [file dirname [file dirname [file normalize [info script]]]]
set template_spec [file join $template_root signoff sg13g2_csl.limits.toml]

# run the script, giving its exit status and its stdout and stderr together
proc template-run {args} {
    global env template_root
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set, so tools/read_template.py cannot run"
    }
    set script [file join $template_root tools read_template.py]
    if {[catch {exec $env(PYTHON_EXE) $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        # exec adds its own line when the child exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

proc template-kit {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
}

test template-kit-matches {the kit layout agrees with the committed spec} -setup {
    set template_cwd [pwd]
    cd $template_root
} -body {
    lassign [template-run] status output
    list $status [lindex [split $output \n] end] [regexp -line {^nmos_activ_y = \[0.48, 1.44\]$} $output]
} -cleanup {
    cd $template_cwd
} -result {0 {template matches} 1}

test template-past-tolerance {a value just past the tolerance is named} -setup {
    set spec [edited-copy $template_spec past.toml {^nmos_activ_y = .*$} {nmos_activ_y = [0.48, 1.4411]}]
} -body {
    lassign [template-run --spec $spec] status output
    list $status [regexp -line {^mismatch: nmos_activ_y is \[0.48, 1.44\] in the kit and \[0.48, 1.4411\]} $output]
} -cleanup {
    removeFile past.toml
} -result {1 1}

test template-inside-tolerance {a value just inside the tolerance passes} -setup {
    set spec [edited-copy $template_spec inside.toml {^nmos_activ_y = .*$} {nmos_activ_y = [0.48, 1.4409]}]
} -body {
    lassign [template-run --spec $spec] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    removeFile inside.toml
} -result {0 {template matches}}

test template-missing-key {a spec without one of the keys fails} -setup {
    set spec [edited-copy $template_spec lacking.toml {^rail_contact_pitch = .*\n} {}]
} -body {
    lassign [template-run --spec $spec] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    removeFile lacking.toml
} -match glob -result {2 {*lacking.toml: \[vars\] has no rail_contact_pitch}}

test template-missing-gds {a GDS that does not exist fails} -body {
    set gds [file join [temporaryDirectory] nothere.gds]
    lassign [template-run --gds $gds --spec $template_spec] status output
    list $status $output
} -match glob -result {2 {read_template: *nothere.gds: file not found}}

test template-garbled-gds {a GDS that KLayout cannot read fails} -setup {
    set gds [makeFile "\x07junk\x00\x19" garbled.gds]
} -body {
    lassign [template-run --gds $gds --spec $template_spec] status output
    list $status $output
} -cleanup {
    removeFile garbled.gds
} -match glob -result {2 {read_template: *garbled.gds: KLayout cannot read it (*)}}

test template-no-inverter {a GDS without sg13g2_inv_1 fails} -setup {
    set gds [file join [temporaryDirectory] no_inverter.gds]
    set strip {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layout.delete_cell(layout.cell("sg13g2_inv_1").cell_index())
layout.write(sys.argv[2])
}
    exec $env(PYTHON_EXE) -c $strip [template-kit] $gds
} -body {
    lassign [template-run --gds $gds --spec $template_spec] status output
    list $status $output
} -cleanup {
    file delete $gds
} -match glob -result {2 {read_template: *no_inverter.gds: cell sg13g2_inv_1 not found}}

cleanupTests
