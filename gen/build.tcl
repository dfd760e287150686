# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/build.tcl [--out DIR] [CELL ...]
# ... gen/build.tcl [--out DIR] --name NAME --kind inv|nand2|nand3|nor2 --current I --gv GV [--voh VOH]
# ... gen/build.tcl [--out DIR] --name NAME --kind cap --sites N --fingers N
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "build: $message"
    exit 1
}

# listed cells, or one new cell from the command line
proc jobs {args cells sizing} {
    set jobs {}
    if {[lindex $args 0] eq "--name"} {
        set options [dict create --kind inv --voh [dict get $sizing voh]]
        foreach {key value} $args {
            if {$key ni {--name --kind --current --gv --voh --sites --fingers}} {
                fail "unknown option $key, the options are --out --name --kind --current --gv --voh --sites --fingers"
            }
            dict set options $key $value
        }
        set kind [dict get $options --kind]
        switch $kind {
            inv - nand2 - nand3 - nor2 {set needed {--name --current --gv --voh}}
            cap {set needed {--name --sites --fingers}}
            default {
                # make cell gives --current and --gv and cannot build a hold capacitor
                if {[dict exists $options --current] || [dict exists $options --gv]} {
                    fail "--kind $kind is unknown, the gate kinds are: inv, nand2, nand3, nor2"
                }
                fail "--kind $kind is unknown, the kinds are: inv, nand2, nand3, nor2 (with --current and --gv) and cap (with --sites and --fingers)"
            }
        }
        foreach key $needed {
            if {![dict exists $options $key] || [dict get $options $key] eq ""} {
                fail "$key is missing"
            }
        }
        set name [dict get $options --name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "--name $name is not a cell name (lower case letters, digits and _)"
        }
        if {$kind eq "cap"} {
            return [list $name cap [dict create sites [dict get $options --sites] fingers [dict get $options --fingers]]]
        }
        return [list $name $kind [dict create current [dict get $options --current] \
            gv [dict get $options --gv] voh [dict get $options --voh]]]
    }
    if {[llength $args] == 0} {
        set args [dict keys $cells]
    }
    foreach name $args {
        if {![dict exists $cells $name]} {
            fail "unknown cell $name, the cells are: [join [dict keys $cells] {, }]"
        }
        lassign [dict get $cells $name] kind parameters
        lappend jobs $name $kind $parameters
    }
    return $jobs
}

# draw one cell into a flat cell of its own name
proc draw_cell {name kind parameters sizing} {
    set draft ${name}_draft
    cellname create $draft
    load $draft
    switch $kind {
        inv - nand2 - nand3 - nor2 {
            set result [csl::logic $name $kind [dict get $parameters current] [dict get $parameters gv] \
                [dict get $parameters voh] $sizing]
        }
        bias {
            set result [csl::bias $name $sizing]
        }
        cap {
            set result [csl::cap $name [dict get $parameters sites] [dict get $parameters fingers] $sizing]
        }
        default {
            error "unknown generator $kind"
        }
    }
    dict set result devices $devices::placed

    # one flat cell, so that no generated device name is shared between libraries;
    # flatten -doproperty leaves an empty cell in this magic, so the properties are set again
    load $draft
    select top cell
    expand
    flatten $name
    load $name
    template::restore
    cellname delete $draft
    return $result
}

proc write_views {name kind result out} {
    foreach folder {gds cdl lef verilog} {
        file mkdir [file join $out $folder]
    }
    gds write [file join $out gds $name.gds]
    views::cdl $name [dict get $result ports] [dict get $result directions] [dict get $result devices] \
        [file join $out cdl $name.cdl]
    views::write_lef $name [file join $out lef $name.lef]
    views::verilog $name $kind [dict get $result ports] [file join $out verilog $name.v]
}

# a Tcl error would leave magic at its prompt and exiting 0, so every error ends here
if {[catch {
    foreach file {spec template devices draw csl views} {
        source [file join $root gen $file.tcl]
    }
    source [file join $root size table1.tcl]
    source [file join $root size stack.tcl]
    source [file join $root char liberty.tcl]
    source [file join $root cells cells.tcl]

    set args [lrange $argv [expr {[lsearch -glob $argv *build.tcl] + 1}] end]
    set out [file join $root build]
    if {[lindex $args 0] eq "--out"} {
        set out [file normalize [lindex $args 1]]
        set args [lrange $args 2 end]
    }
    set jobs [jobs $args $cells $sizing]
    spec::load [file join $root signoff sg13g2_csl.limits.toml]
    dict set sizing fit [table1::fit [file join $root size fits] \
        [dict get $sizing design corner] [dict get $sizing design temp]]
    foreach depth {2 3} {
        dict set sizing stack $depth [stack::factor [file join $root size fits] $depth]
    }
    random seed 12345

    # every cell is drawn before any file is written
    set drawn {}
    foreach {name kind parameters} $jobs {
        lappend drawn $name $kind [draw_cell $name $kind $parameters $sizing]
    }
    foreach {name kind result} $drawn {
        load $name
        write_views $name $kind $result $out
        puts "built $name: [dict get $result sites] sites"
    }
} message]} {
    if {[info exists env(BUILD_DEBUG)]} {
        puts stderr $errorInfo
    }
    fail $message
}
quit -noprompt
