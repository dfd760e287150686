namespace eval devices {
    variable placed {}
    # the kit's generator draws S/D contact columns 0.16 wide, 0.11 from each gate
    variable column_space 0.38
    variable end_space 0.34
    variable cut_inset 0.07
}

proc devices::reset {} {
    variable placed
    set placed {}
}

# geometry of nf fingers of length l whose Activ starts at x
proc devices::columns {x nf l} {
    variable column_space
    variable end_space
    variable cut_inset
    set pitch [expr {$l + $column_space}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $cut_inset + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set g0 [expr {$x + $end_space + $k * $pitch}]
        lappend gates [list $g0 [expr {$g0 + $l}]]
    }
    set width [expr {$nf * $pitch - $column_space + 2 * $end_space}]
    return [dict create columns $columns gates $gates width $width]
}

proc devices::width {nf l} {
    return [dict get [columns 0 $nf $l] width]
}

# one device of nf fingers of width w each, Activ lower left at x y;
# nets is a dict of d g s b, and even contact columns are the source
proc devices::place {name model x y w l nf nets} {
    variable placed
    # the generator's instance box starts at its own NWell, 0.31 um around pmos Activ,
    # and at the poly end caps, 0.18 um past nmos Activ
    switch $model {
        sg13_lv_pmos {set origin [list [expr {$x - 0.31}] [expr {$y - 0.31}]]}
        sg13_lv_nmos {set origin [list $x [expr {$y - 0.18}]]}
        default {error "devices: unknown model $model"}
    }
    lassign $origin ox oy
    template::box_um $ox $oy $ox $oy
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 \
        full_metal 1 conn_gates 0

    set geometry [columns $x $nf $l]
    dict set geometry activ [list $x $y [expr {$x + [dict get $geometry width]}] [expr {$y + $w}]]
    dict set geometry name $name
    dict set geometry nets $nets
    lappend placed [dict create name $name model $model w $w l $l nf $nf nets $nets]
    return $geometry
}

# the net on contact column k
proc devices::column_net {geometry k} {
    set nets [dict get $geometry nets]
    if {$k % 2 == 0} {
        return [dict get $nets s]
    }
    return [dict get $nets d]
}
