namespace eval draw {
    namespace export *
    variable pins {}
    # kit rules used by the channel between the NMOS and PMOS rows, um
    variable rule [dict create \
        poly_to_activ 0.07 cont 0.16 cont_poly_enclosure 0.07 cont_activ_enclosure 0.07 \
        m1_space 0.18 activ_space 0.21 via1 0.19 via1_m1_end 0.05 via1_m1_side 0.01 \
        poly_bar 0.18 edge 0.20 m2_width 0.20 m1_area 0.09]
}

proc draw::r {key} {
    variable rule
    return [dict get $rule $key]
}

proc draw::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw::rect {layer x0 y0 x1 y1} {
    template::rect $layer $x0 $y0 $x1 $y1
}

proc draw::pin {name layer use direction x0 y0 x1 y1} {
    variable pins
    lappend pins [list $name $layer $use $direction $x0 $y0 $x1 $y1]
}

# label every pin as a port, in the order given; gives the ports and their CDL directions
proc draw::ports {order} {
    variable pins
    set index 0
    set directions {}
    foreach name $order {
        set found ""
        foreach pin $pins {
            lassign $pin pin_name layer use direction x0 y0 x1 y1
            if {$pin_name ne $name} continue
            template::box_um $x0 $y0 $x1 $y1
            label $name c $layer
            port make [incr index]
            port use $use
            port class $direction
            set found [dict get {input I output O inout B} $direction]
        }
        if {$found eq ""} {
            error "draw: no pin $name drawn"
        }
        lappend directions $found
    }
    return [dict create ports $order directions $directions]
}

# y positions of the channel between the rows, from the template
proc draw::channel {} {
    set nmos_y0 [lindex [spec::get nmos_activ_y] 0]
    set pmos_y0 [lindex [spec::get pmos_activ_y] 0]
    set pmos_top [lindex [spec::get pmos_activ_y] 1]

    # pmos gate bar, then the bias contact that hangs below it
    set pbar1 [expr {$pmos_y0 - [r poly_to_activ]}]
    set pbar0 [expr {$pbar1 - [r poly_bar]}]
    set bias_pad1 [expr {$pbar1 - 0.05}]
    set bias_pad0 [expr {$bias_pad1 - [r cont] - 2 * [r cont_poly_enclosure]}]
    set bias_cut0 [expr {$bias_pad0 + [r cont_poly_enclosure]}]
    set bias_mid [expr {$bias_cut0 + [r cont] / 2.0}]

    # output strap, tall enough for a via
    set strap0 [expr {$bias_mid - 0.11}]
    set strap1 [expr {$bias_mid + 0.11}]

    # nmos gate contacts, one m1 space below the strap
    set npad_m1_1 [expr {$strap0 - [r m1_space]}]
    set npad_m1_0 [expr {$npad_m1_1 - 0.24}]
    set ncut0 [expr {$npad_m1_0 + 0.04}]
    set npad0 [expr {$ncut0 - [r cont_poly_enclosure]}]
    set npad1 [expr {$ncut0 + [r cont] + [r cont_poly_enclosure]}]
    set nbar1 [expr {$npad0 + [r poly_bar]}]
    # source columns stay one m1 space below the pads
    set nmos_max [expr {$npad_m1_0 - [r m1_space] + 0.07 - $nmos_y0}]

    return [dict create nmos_y0 $nmos_y0 pmos_y0 $pmos_y0 \
        nmos_max [expr {floor($nmos_max / 0.01 + 1e-9) * 0.01}] \
        pmos_max [snap [expr {$pmos_top - $pmos_y0}]] \
        pbar [list $pbar0 $pbar1] \
        bias_pad [list $bias_pad0 $bias_pad1] bias_cut $bias_cut0 bias_mid $bias_mid \
        strap [list $strap0 $strap1] \
        npad [list $npad0 $npad1] ncut $ncut0 npad_m1 [list $npad_m1_0 $npad_m1_1] \
        nbar [list $npad0 $nbar1]]
}

# poly contact with its pad; the metal1 cover is 2 m1_half wide
proc draw::poly_contact {xc y0 m1_half} {
    set cut [r cont]
    set enclosure [r cont_poly_enclosure]
    set x0 [expr {$xc - $cut / 2.0}]
    rect poly [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] [expr {$x0 + $cut + $enclosure}] [expr {$y0 + $cut + $enclosure}]
    rect m1 [expr {$xc - $m1_half}] [expr {$y0 - 0.04}] [expr {$xc + $m1_half}] [expr {$y0 + $cut + 0.04}]
    rect pc $x0 $y0 [expr {$x0 + $cut}] [expr {$y0 + $cut}]
}

# bias pin: poly contact, via and a metal2 strip on its track
proc draw::bias_pin {name direction x channel {on_poly 1} {y_mid ""}} {
    set half_via [expr {[r via1] / 2.0}]
    set m1_half [expr {$half_via + [r via1_m1_end]}]
    if {$on_poly} {
        set cut0 [dict get $channel bias_cut]
        set mid [dict get $channel bias_mid]
        lassign [dict get $channel bias_pad] pad0 pad1
        set x0 [expr {$x - [r cont] / 2.0}]
        rect poly [expr {$x0 - [r cont_poly_enclosure]}] $pad0 [expr {$x0 + [r cont] + [r cont_poly_enclosure]}] $pad1
        # taller than the via needs, for the metal1 area rule
        rect m1 [expr {$x - $m1_half}] [expr {$mid - $half_via - [r via1_m1_side] - 0.11}] \
            [expr {$x + $m1_half}] [expr {$mid + $half_via + [r via1_m1_side]}]
        rect pc $x0 $cut0 [expr {$x0 + [r cont]}] [expr {$cut0 + [r cont]}]
    } else {
        set mid $y_mid
    }
    set m2_half [expr {[r m2_width] / 2.0}]
    rect m2 [expr {$x - $m2_half}] [expr {$mid - 0.80}] [expr {$x + $m2_half}] [expr {$mid + 0.80}]
    via1 $x $mid
    pin $name m2 signal $direction [expr {$x - $m2_half}] [expr {$mid - 0.80}] [expr {$x + $m2_half}] [expr {$mid + 0.80}]
}

# metal1 over one contact column, from y0 to y1
proc draw::column {geometry k y0 y1} {
    set x [lindex [dict get $geometry columns] $k]
    rect m1 [expr {$x - 0.05}] $y0 [expr {$x + [r cont] + 0.05}] $y1
}

proc draw::column_edges {geometry k} {
    set x [lindex [dict get $geometry columns] $k]
    return [list [expr {$x - 0.05}] [expr {$x + [r cont] + 0.05}]]
}

# wire every contact column of a device to a rail, to a strap, or, for the nets that lines
# names, up or down to a via at the line's y; gives the x edges of the strap columns and the
# x centres of the vias, by net
proc draw::wire_columns {geometry channel {lines {}}} {
    lassign [dict get $geometry activ] ax0 ay0 ax1 ay1
    set mid [expr {($ay0 + $ay1) / 2.0}]
    set pmos [expr {$ay0 >= [dict get $channel pmos_y0] - 0.001}]
    lassign [dict get $channel strap] strap0 strap1
    set half_via [expr {[r via1] / 2.0}]
    set reach [expr {$half_via + [r via1_m1_end]}]
    set edges {}
    set count [llength [dict get $geometry columns]]
    for {set k 0} {$k < $count} {incr k} {
        set net [devices::column_net $geometry $k]
        if {$net in {VDD VSS}} {
            if {$pmos} {
                column $geometry $k $mid [lindex [spec::get vdd_rail_y] 0]
            } else {
                column $geometry $k [lindex [spec::get vss_rail_y] 1] $mid
            }
        } elseif {[dict exists $lines $net]} {
            set y [dict get $lines $net]
            set y0 [expr {min($mid, $y - $reach)}]
            set y1 [expr {max($mid, $y + $reach)}]
            # a narrow finger's contacts leave too little metal1 for the area rule
            set length [snap [expr {[r m1_area] / ([r cont] + 0.10) + 0.005}]]
            if {$y1 - $y0 < $length} {
                set y1 [expr {$y0 + $length}]
            }
            column $geometry $k $y0 $y1
            set xc [expr {[lindex [dict get $geometry columns] $k] + [r cont] / 2.0}]
            via1 $xc $y
            dict lappend edges $net $xc
        } else {
            if {$pmos} {
                column $geometry $k $strap0 $mid
            } else {
                column $geometry $k $mid $strap1
            }
            dict lappend edges $net {*}[column_edges $geometry $k]
        }
    }
    return $edges
}

# via1 centred on x y; magic draws the cut 5 nm inside the via1 area
proc draw::via1 {x y} {
    set area [expr {[r via1] / 2.0 + 0.005}]
    rect via1 [expr {$x - $area}] [expr {$y - $area}] [expr {$x + $area}] [expr {$y + $area}]
}

# horizontal metal2 line through the vias at the given x centres
proc draw::inner_line {centres y} {
    set half [expr {[r m2_width] / 2.0}]
    set reach [expr {[r via1] / 2.0 + 0.005 + 0.05}]
    set x0 [expr {[tcl::mathfunc::min {*}$centres] - $reach}]
    set x1 [expr {[tcl::mathfunc::max {*}$centres] + $reach}]
    rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# horizontal metal1 strap over the channel joining the given x edges
proc draw::strap {edges channel} {
    lassign [dict get $channel strap] y0 y1
    set x0 [tcl::mathfunc::min {*}$edges]
    set x1 [tcl::mathfunc::max {*}$edges]
    rect m1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# poly bar joining the gates of a device, above (nmos) or below (pmos) its Activ
proc draw::gate_bar {geometry y0 y1 {x_from ""}} {
    set gates [dict get $geometry gates]
    lassign [dict get $geometry activ] ax0 ay0 ax1 ay1
    set x0 [lindex $gates 0 0]
    set x1 [lindex $gates end 1]
    if {$x_from ne ""} {
        set x0 [tcl::mathfunc::min $x0 $x_from]
    }
    rect poly $x0 $y0 $x1 $y1
    # extend every gate to the bar
    foreach gate $gates {
        lassign $gate g0 g1
        if {$y0 > $ay1} {
            rect poly $g0 $ay1 $g1 $y1
        } else {
            rect poly $g0 $y0 $g1 $ay0
        }
    }
}

# nmos gate contact over contact column k
proc draw::nmos_gate_contact {geometry k channel m1_half} {
    set x [lindex [dict get $geometry columns] $k]
    set xc [expr {$x + [r cont] / 2.0}]
    poly_contact $xc [dict get $channel ncut] $m1_half
    bridge $geometry $k {*}[dict get $channel nbar]
    lassign [dict get $channel npad_m1] y0 y1
    return [list [expr {$xc - $m1_half}] $y0 [expr {$xc + $m1_half}] $y1]
}

# poly across contact column k, from gate to gate, so that a pad there joins the bar
proc draw::bridge {geometry k y0 y1} {
    set gates [dict get $geometry gates]
    set x [lindex [dict get $geometry columns] $k]
    set enclosure [r cont_poly_enclosure]
    set x0 [expr {$x - $enclosure}]
    set x1 [expr {$x + [r cont] + $enclosure}]
    if {$k > 0} {
        set x0 [lindex $gates [expr {$k - 1}] 1]
    }
    if {$k < [llength $gates]} {
        set x1 [lindex $gates $k 0]
    }
    rect poly $x0 $y0 $x1 $y1
}

# diode-connected pmos: a poly contact on the gate bar over drain column k, inside the strap
proc draw::pmos_diode_contact {geometry k channel} {
    set x [lindex [dict get $geometry columns] $k]
    set cut0 [dict get $channel bias_cut]
    lassign [dict get $channel bias_pad] pad0 pad1
    set enclosure [r cont_poly_enclosure]
    rect poly [expr {$x - $enclosure}] $pad0 [expr {$x + [r cont] + $enclosure}] $pad1
    bridge $geometry $k {*}[dict get $channel pbar]
    rect pc $x $cut0 [expr {$x + [r cont]}] [expr {$cut0 + [r cont]}]
}

proc draw::rail_pins {sites} {
    set width [expr {$sites * [spec::get site_width]}]
    lassign [spec::get vdd_rail_y] y0 y1
    pin VDD m1 power inout 0 $y0 $width $y1
    lassign [spec::get vss_rail_y] y0 y1
    pin VSS m1 ground inout 0 $y0 $width $y1
}

# the kit's generator centres each finger on the 5 nm grid, so widths are whole 10 nm
proc draw::fingers {width limit} {
    set count [expr {int(ceil($width / $limit - 1e-9))}]
    if {$count < 1} {set count 1}
    set each [expr {round($width / $count / 0.01) * 0.01}]
    return [list $count $each]
}

proc draw::sites {width} {
    set site [spec::get site_width]
    return [expr {int(ceil($width / $site - 1e-9))}]
}

proc draw::check_sites {sites what} {
    set limit [spec::get max_sites]
    if {$sites > $limit} {
        error "$what needs $sites sites of cell width, past the limit of $limit sites"
    }
}

# a new cell: no pins, no devices; gives the channel plan
proc draw::begin {} {
    variable pins
    set pins {}
    devices::reset
    return [channel]
}
