namespace eval views {
    # Verilog delays: the typical Liberty at this input slew and load
    variable liberty {lib sg13g2_csl_typ_1p20V_27C.lib}
    variable slew 0.3e-9
    variable load 10e-15
    variable timing {}
}

proc views::si {value} {
    return [format %gu $value]
}

# CDL from the devices the generator placed
proc views::cdl {cell ports directions devices path} {
    set fd [open $path w]
    puts $fd "* $cell, written by gen/build.tcl"
    puts $fd ".SUBCKT $cell [join $ports]"
    set info {}
    foreach port $ports direction $directions {
        lappend info "$port:$direction"
    }
    puts $fd "*.PININFO [join $info]"
    foreach device $devices {
        dict with device {
            set total [expr {$w * $nf}]
            puts $fd [format "M%s %s %s %s %s %s m=1 w=%s l=%s ng=%d" $name \
                [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b] \
                $model [si $total] [si $l] $nf]
        }
    }
    puts $fd ".ENDS"
    close $fd
}

proc views::write_lef {name path} {
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    # magic adds the extension itself
    lef write [file rootname $path] -toplayer
    set fd [open $path]
    set text [read $fd]
    close $fd
    set fd [open $path w]
    puts $fd "# $name, written by gen/build.tcl through magic's lef write"
    puts -nonewline $fd $text
    close $fd
}

# functional model; the bias pins carry no logic, and a gate's inputs are its drawn ports
# other than Y, the bias and the rails
proc views::verilog {name kind ports path} {
    set fd [open $path w]
    puts $fd "// $name, written by gen/build.tcl"
    puts $fd "`timescale 1ns / 1ps"
    switch $kind {
        inv - nand2 - nand3 - nor2 {
            set inputs [lmap port $ports {
                if {$port in {Y VBP VDD VSS}} continue
                set port
            }]
            set primitive [dict get {inv not nand2 nand nand3 nand nor2 nor} $kind]
            puts $fd "module $name (Y, [join $inputs {, }], VBP);"
            puts $fd "    output Y;"
            puts $fd "    input [join $inputs {, }];"
            puts $fd "    input VBP;"
            puts $fd ""
            puts $fd "    $primitive (Y, [join $inputs {, }]);"
            puts $fd [join [specify $name $inputs] \n]
        }
        bias {
            puts $fd "module $name (VBP, VBN);"
            puts $fd "    output VBP;"
            puts $fd "    input VBN;"
        }
        cap {
            puts $fd "module $name (VBP);"
            puts $fd "    inout VBP;"
        }
        default {
            error "views: no Verilog model for kind $kind"
        }
    }
    puts $fd "endmodule"
    close $fd
}

# a specify block with each input's rise and fall delay to Y from the typical Liberty, read once
proc views::specify {name inputs} {
    variable liberty
    variable slew
    variable load
    variable timing
    set path [file join $::root {*}$liberty]
    if {$timing eq ""} {
        set timing [liberty::load $path]
    }
    if {![dict exists $timing $name]} {
        return [list "" "    // no delays: $name is not in [file join {*}$liberty]"]
    }
    set lines [list "" "    // delays of [file join {*}$liberty] at an input slew of [expr {$slew * 1e9}] ns\
        and a load of [expr {$load * 1e12}] pF" "    specify"]
    foreach input $inputs {
        if {![dict exists $timing $name arcs $input cell_rise] || ![dict exists $timing $name arcs $input cell_fall]} {
            error "views: [file join {*}$liberty] has no delay of $name from $input"
        }
        set rise [liberty::at [dict get $timing $name arcs $input cell_rise] $slew $load]
        set fall [liberty::at [dict get $timing $name arcs $input cell_fall] $slew $load]
        lappend lines [format "        (%s => Y) = (%.3f, %.3f);" $input [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
    }
    lappend lines "    endspecify"
    return $lines
}
