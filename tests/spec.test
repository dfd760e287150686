package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $test_root gen spec.tcl]

set spec_file [file join $test_root signoff sg13g2_csl.limits.toml]

test spec-read {the specification's [vars] are read as numbers and pairs} -body {
    spec::load $spec_file
    list [spec::get cell_height] [spec::get nmos_activ_y] [spec::get max_sites]
} -result {3.78 {0.48 1.44} 64}

test spec-missing-key {a key that [vars] lacks is named} -body {
    spec::load $spec_file
    spec::get no_such_key
} -returnCodes error -result {spec: [vars] has no no_such_key}

test spec-missing-file {a missing spec file is named} -body {
    spec::load [file join [temporaryDirectory] nothere.toml]
} -returnCodes error -match glob -result {spec: *nothere.toml: file not found}

test spec-garbled {a spec file that is not TOML fails} -setup {
    set garbled [makeFile "\[vars\nheight = = 3" garbled.toml]
} -body {
    spec::load $garbled
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {spec: *garbled.toml: cannot be read (*)}

cleanupTests
