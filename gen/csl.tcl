namespace eval csl {
    variable pins {}
    # kit rules used by the channel between the NMOS and PMOS rows, um
    variable rule [dict create \
        poly_to_activ 0.07 cont 0.16 cont_poly_enclosure 0.07 \
        m1_space 0.18 activ_space 0.21 via1 0.19 via1_m1_end 0.05 via1_m1_side 0.01 \
        poly_bar 0.18 edge 0.20 m2_width 0.20]
}

proc csl::r {key} {
    variable rule
    return [dict get $rule $key]
}

proc csl::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc csl::rect {layer x0 y0 x1 y1} {
    template::rect $layer $x0 $y0 $x1 $y1
}

proc csl::pin {name layer use direction x0 y0 x1 y1} {
    variable pins
    lappend pins [list $name $layer $use $direction $x0 $y0 $x1 $y1]
}

# label every pin as a port, in the order given; gives the ports and their CDL directions
proc csl::ports {order} {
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
            error "csl: no pin $name drawn"
        }
        lappend directions $found
    }
    return [dict create ports $order directions $directions]
}

# y positions of the channel between the rows, from the template
proc csl::channel {} {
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
proc csl::poly_contact {xc y0 m1_half} {
    set cut [r cont]
    set enclosure [r cont_poly_enclosure]
    set x0 [expr {$xc - $cut / 2.0}]
    rect poly [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] [expr {$x0 + $cut + $enclosure}] [expr {$y0 + $cut + $enclosure}]
    rect m1 [expr {$xc - $m1_half}] [expr {$y0 - 0.04}] [expr {$xc + $m1_half}] [expr {$y0 + $cut + 0.04}]
    rect pc $x0 $y0 [expr {$x0 + $cut}] [expr {$y0 + $cut}]
}

# bias pin: poly contact, via and a metal2 strip on its track
proc csl::bias_pin {name direction x channel {on_poly 1} {y_mid ""}} {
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
    # magic draws the cut 5 nm inside the via1 area
    set area [expr {$half_via + 0.005}]
    rect via1 [expr {$x - $area}] [expr {$mid - $area}] [expr {$x + $area}] [expr {$mid + $area}]
    pin $name m2 signal $direction [expr {$x - $m2_half}] [expr {$mid - 0.80}] [expr {$x + $m2_half}] [expr {$mid + 0.80}]
}

# metal1 over one contact column, from y0 to y1
proc csl::column {geometry k y0 y1} {
    set x [lindex [dict get $geometry columns] $k]
    rect m1 [expr {$x - 0.05}] $y0 [expr {$x + [r cont] + 0.05}] $y1
}

proc csl::column_edges {geometry k} {
    set x [lindex [dict get $geometry columns] $k]
    return [list [expr {$x - 0.05}] [expr {$x + [r cont] + 0.05}]]
}

# wire every contact column of a device to a rail or to a strap
proc csl::wire_columns {geometry channel} {
    lassign [dict get $geometry activ] ax0 ay0 ax1 ay1
    set mid [expr {($ay0 + $ay1) / 2.0}]
    set pmos [expr {$ay0 >= [dict get $channel pmos_y0] - 0.001}]
    lassign [dict get $channel strap] strap0 strap1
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

# horizontal metal1 strap over the channel joining the given x edges
proc csl::strap {edges channel} {
    lassign [dict get $channel strap] y0 y1
    set x0 [tcl::mathfunc::min {*}$edges]
    set x1 [tcl::mathfunc::max {*}$edges]
    rect m1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# poly bar joining the gates of a device, above (nmos) or below (pmos) its Activ
proc csl::gate_bar {geometry y0 y1 {x_from ""}} {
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
proc csl::nmos_gate_contact {geometry k channel m1_half} {
    set x [lindex [dict get $geometry columns] $k]
    set xc [expr {$x + [r cont] / 2.0}]
    poly_contact $xc [dict get $channel ncut] $m1_half
    bridge $geometry $k {*}[dict get $channel nbar]
    lassign [dict get $channel npad_m1] y0 y1
    return [list [expr {$xc - $m1_half}] $y0 [expr {$xc + $m1_half}] $y1]
}

# poly across contact column k, from gate to gate, so that a pad there joins the bar
proc csl::bridge {geometry k y0 y1} {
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
proc csl::pmos_diode_contact {geometry k channel} {
    set x [lindex [dict get $geometry columns] $k]
    set cut0 [dict get $channel bias_cut]
    lassign [dict get $channel bias_pad] pad0 pad1
    set enclosure [r cont_poly_enclosure]
    rect poly [expr {$x - $enclosure}] $pad0 [expr {$x + [r cont] + $enclosure}] $pad1
    bridge $geometry $k {*}[dict get $channel pbar]
    rect pc $x $cut0 [expr {$x + [r cont]}] [expr {$cut0 + [r cont]}]
}

proc csl::rail_pins {sites} {
    set width [expr {$sites * [spec::get site_width]}]
    lassign [spec::get vdd_rail_y] y0 y1
    pin VDD m1 power inout 0 $y0 $width $y1
    lassign [spec::get vss_rail_y] y0 y1
    pin VSS m1 ground inout 0 $y0 $width $y1
}

# the kit's generator centres each finger on the 5 nm grid, so widths are whole 10 nm
proc csl::fingers {width limit} {
    set count [expr {int(ceil($width / $limit - 1e-9))}]
    if {$count < 1} {set count 1}
    set each [expr {round($width / $count / 0.01) * 0.01}]
    return [list $count $each]
}

proc csl::sites {width} {
    set site [spec::get site_width]
    return [expr {int(ceil($width / $site - 1e-9))}]
}

proc csl::check_sites {sites what} {
    set limit [spec::get max_sites]
    if {$sites > $limit} {
        error "$what needs $sites sites of cell width, past the limit of $limit sites"
    }
}

# a new cell: no pins, no devices; gives the channel plan
proc csl::begin {} {
    variable pins
    set pins {}
    devices::reset
    return [channel]
}

proc csl::microamps {current} {
    return "[format %g [expr {$current * 1e6}]] uA"
}

# finger counts and widths of an inverter, sized through Table I from I, Gv and the target VOH
proc csl::inv_plan {name current gv voh sizing} {
    set channel [channel]
    set unit [dict get $sizing unit_source]
    set diode [dict get $sizing diode]
    set logic [dict get $sizing logic]
    set fit [dict get $sizing fit]
    set unit_current [dict get $unit current]

    if {![string is double -strict $gv] || $gv < 1} {
        error "csl::inv $name: GV = $gv is out of range, Gv must be a number of at least 1"
    }
    if {![string is double -strict $current] || $current <= 0} {
        error "csl::inv $name: I = $current is out of range, I must be a positive current"
    }
    set units [expr {$current / $unit_current}]
    if {abs($units - round($units)) > 1e-6 || round($units) < 1} {
        error "csl::inv $name: I = [microamps $current] is out of range, I must be a whole number of unit sources of [microamps $unit_current]"
    }
    set units [expr {int(round($units))}]

    # the diode's W from the target VOH at the design corner
    set vt [dict get $fit vt]
    set where "Vt ([format %.3f $vt] V at [dict get $sizing design corner], [dict get $sizing design temp] C)"
    if {![string is double -strict $voh] || $voh <= $vt} {
        error "csl::inv $name: VOH = $voh is out of range, VOH must be a voltage above $where"
    }
    if {abs([dict get $fit l] * 1e6 - [dict get $diode l]) > 1e-6} {
        error "csl::inv $name: the fit is for L = [dict get $fit l] m, the diode is drawn at L = [dict get $diode l] um"
    }
    set beta_d [dict get [table1::size $current $voh $gv $fit] beta_d]
    set ratio_d [expr {$beta_d / [dict get $fit kp]}]

    set nmax [dict get $channel nmos_max]
    set pmax [dict get $channel pmos_max]
    if {[dict get $unit w] > $pmax} {
        error "csl::inv $name: the unit source finger of [dict get $unit w] um is taller than the PMOS row ($pmax um)"
    }
    set least [dict get $sizing min_width]
    lassign [fingers [expr {$ratio_d * [dict get $diode l]}] $nmax] nf_d w_d
    if {$w_d < $least} {
        set highest [expr {$vt + sqrt(2 * [dict get $fit n] * $current * [dict get $diode l] / ([dict get $fit kp] * $least))}]
        error "csl::inv $name: VOH = $voh is out of range, at I = [microamps $current] the diode would be $w_d um wide, under the kit's $least um; VOH must lie between $where and [format %.3f $highest] V"
    }
    set width_d [expr {$nf_d * $w_d}]
    lassign [fingers [expr {$gv * $width_d * [dict get $logic l] / [dict get $diode l]}] $nmax] nf_l w_l

    set width_p [devices::width $units [dict get $unit l]]
    set width_md [devices::width $nf_d [dict get $diode l]]
    set width_ml [devices::width $nf_l [dict get $logic l]]
    set span [tcl::mathfunc::max $width_p [expr {$width_md + [r activ_space] + $width_ml}]]
    set sites [sites [expr {$span + 2 * [r edge]}]]
    return [dict create units $units nf_d $nf_d w_d $w_d nf_l $nf_l w_l $w_l \
        width_md $width_md sites $sites]
}

# CSL inverter: source MP on VBP, diode MD and logic device ML on the output
proc csl::inv {name current gv voh sizing} {
    set channel [begin]
    set unit [dict get $sizing unit_source]
    set diode [dict get $sizing diode]
    set logic [dict get $sizing logic]

    set plan [inv_plan $name $current $gv $voh $sizing]
    dict with plan {}
    set limit [spec::get max_sites]
    if {$sites > $limit} {
        set unit_current [dict get $unit current]
        set largest 0
        for {set count 1} {$count < $units} {incr count} {
            if {[dict get [inv_plan $name [expr {$count * $unit_current}] $gv $voh $sizing] sites] > $limit} break
            set largest $count
        }
        if {$largest == 0} {
            error "csl::inv $name: GV = $gv and VOH = $voh are out of range together, at I = [microamps $current] they need $sites sites, past the limit of $limit sites"
        }
        error "csl::inv $name: I = [microamps $current] is out of range, it needs $sites sites, past the limit of $limit; at Gv = $gv and VOH = $voh V, I must be [microamps $unit_current] to [microamps [expr {$largest * $unit_current}]]"
    }
    set edge [r edge]

    template::draw $sites

    set nmos_y0 [dict get $channel nmos_y0]
    set pmos_y0 [dict get $channel pmos_y0]
    set mp [devices::place MP sg13_lv_pmos $edge $pmos_y0 [dict get $unit w] [dict get $unit l] $units \
        {d Y g VBP s VDD b VDD}]
    set md [devices::place MD sg13_lv_nmos $edge $nmos_y0 $w_d [dict get $diode l] $nf_d \
        {d Y g Y s VSS b VSS}]
    set ml_x [expr {$edge + $width_md + [r activ_space]}]
    set ml [devices::place ML sg13_lv_nmos $ml_x $nmos_y0 $w_l [dict get $logic l] $nf_l \
        {d Y g A s VSS b VSS}]

    # gates
    set vbp_x [spec::get vbp_track_x]
    gate_bar $mp {*}[dict get $channel pbar] [expr {$vbp_x - [r cont] / 2.0 - [r cont_poly_enclosure]}]
    bias_pin VBP input $vbp_x $channel
    gate_bar $md {*}[dict get $channel nbar]
    nmos_gate_contact $md 1 $channel 0.13
    gate_bar $ml {*}[dict get $channel nbar]
    set a_column [expr {2 * (($nf_l + 1) / 4)}]
    set a_pad [nmos_gate_contact $ml $a_column $channel 0.20]
    pin A m1 signal input {*}$a_pad

    # sources to the rails, drains to the output strap
    set edges {}
    foreach device [list $mp $md $ml] {
        set found [wire_columns $device $channel]
        if {[dict exists $found Y]} {
            lappend edges {*}[dict get $found Y]
        }
    }
    # the diode contact sits on column 1, a drain, so its pad joins the strap through it
    set strap [strap $edges $channel]
    pin Y m1 signal output {*}$strap

    rail_pins $sites
    set result [ports {A Y VBP VDD VSS}]
    return [dict merge $result [dict create sites $sites units $units nf_d $nf_d w_d $w_d nf_l $nf_l w_l $w_l]]
}

# reference mirror: IREF into the NMOS diode on VBN, mirrored into the PMOS diode on VBP,
# with a MOS capacitor from VBP to VDD
proc csl::bias {name sizing} {
    set channel [begin]

    set unit [dict get $sizing unit_source]
    set mirror [dict get $sizing bias_mirror]
    set cap [dict get $sizing bias_cap]
    set diode_fingers [expr {int(round([dict get $sizing iref] / [dict get $unit current]))}]

    set nmax [dict get $channel nmos_max]
    if {max([dict get $mirror w], [dict get $mirror w_out]) > $nmax} {
        error "csl::bias $name: mirror finger of [dict get $mirror w] um is taller than the NMOS row allows ($nmax um)"
    }

    # placement along x: mirror pair below, capacitor and PMOS diode above
    set edge [r edge]
    set width_n [devices::width [dict get $mirror nf] [dict get $mirror l]]
    set width_c [devices::width [dict get $cap nf] [dict get $cap l]]
    set width_d [devices::width $diode_fingers [dict get $unit l]]
    set nmos_span [expr {2 * $width_n + [r activ_space]}]
    set pmos_span [expr {$width_c + [r activ_space] + $width_d}]
    # the PMOS diode must sit over the mirror output, right of the VBN strap
    set diode_x [tcl::mathfunc::max [expr {$edge + $width_c + [r activ_space]}] \
        [expr {$edge + $width_n + [r activ_space]}]]
    set span [tcl::mathfunc::max $nmos_span [expr {$diode_x - $edge + $width_d}]]
    set sites [sites [expr {$span + 2 * $edge}]]
    check_sites $sites "csl::bias $name"

    template::draw $sites

    set nmos_y0 [dict get $channel nmos_y0]
    set pmos_y0 [dict get $channel pmos_y0]
    set xbn [devices::place XBN sg13_lv_nmos $edge $nmos_y0 [dict get $mirror w] [dict get $mirror l] \
        [dict get $mirror nf] {d VBN g VBN s VSS b VSS}]
    set xbm [devices::place XBM sg13_lv_nmos [expr {$edge + $width_n + [r activ_space]}] $nmos_y0 \
        [dict get $mirror w_out] [dict get $mirror l] [dict get $mirror nf] {d VBP g VBN s VSS b VSS}]
    set xbc [devices::place XBC sg13_lv_pmos $edge $pmos_y0 [dict get $cap w] [dict get $cap l] \
        [dict get $cap nf] {d VDD g VBP s VDD b VDD}]
    set xbp [devices::place XBP sg13_lv_pmos $diode_x $pmos_y0 [dict get $unit w] [dict get $unit l] \
        $diode_fingers {d VBP g VBP s VDD b VDD}]

    # pmos gates: one bar from the VBP contact across the capacitor and the diode
    set vbp_x [spec::get vbp_track_x]
    lassign [dict get $channel pbar] y0 y1
    set bar_x0 [expr {$vbp_x - [r cont] / 2.0 - [r cont_poly_enclosure]}]
    rect poly $bar_x0 $y0 [lindex [dict get $xbp gates] end 1] $y1
    gate_bar $xbc $y0 $y1
    gate_bar $xbp $y0 $y1
    pmos_diode_contact $xbp 1 $channel
    bias_pin VBP output $vbp_x $channel

    # nmos gates: one bar across both devices, contacted over every diode drain
    lassign [dict get $channel nbar] y0 y1
    rect poly [lindex [dict get $xbn gates] 0 0] $y0 [lindex [dict get $xbm gates] end 1] $y1
    gate_bar $xbn $y0 $y1
    gate_bar $xbm $y0 $y1
    set count [llength [dict get $xbn columns]]
    for {set k 1} {$k < $count} {incr k 2} {
        nmos_gate_contact $xbn $k $channel 0.13
    }

    # columns and straps
    set edges {}
    foreach device [list $xbn $xbm $xbc $xbp] {
        set found [wire_columns $device $channel]
        foreach net [dict keys $found] {
            dict lappend edges $net {*}[dict get $found $net]
        }
    }
    set vbn_x [spec::get vbn_track_x]
    set half [expr {[r via1] / 2.0 + [r via1_m1_end]}]
    lappend edges_vbn {*}[dict get $edges VBN] [expr {$vbn_x - $half}] [expr {$vbn_x + $half}]
    strap $edges_vbn $channel
    strap [dict get $edges VBP] $channel
    bias_pin VBN input $vbn_x $channel 0 [dict get $channel bias_mid]

    rail_pins $sites
    set result [ports {VBN VBP VDD VSS}]
    return [dict merge $result [dict create sites $sites diode_fingers $diode_fingers]]
}

# VBP hold capacitor: pmos gates on VBP over the well, and nmos channels on VBP under
# gates on VDD, each of nf fingers as long as the cell allows
proc csl::cap {name sites nf sizing} {
    set channel [begin]
    set limit [spec::get max_sites]
    if {![string is integer -strict $sites] || $sites < 1 || $sites > $limit} {
        error "csl::cap $name: SITES = $sites is out of range, the cell must be a whole number of sites up to $limit"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "csl::cap $name: FINGERS = $nf is out of range, it must be a whole number of at least 1"
    }
    set edge [r edge]
    set width [expr {$sites * [spec::get site_width]}]

    # the right end holds the drop from VDD to the nmos gate contact
    set drop_x [expr {$width - 0.40}]
    set m1_half 0.13
    set activ_end [expr {$drop_x - 0.40}]
    set space $devices::column_space
    set span [expr {$activ_end - $edge + $space - 2 * $devices::end_space}]
    set l [expr {floor(($span / $nf - $space) / 0.01 + 1e-9) * 0.01}]
    # no finger shorter than those of the csl_bias capacitor
    set least [dict get $sizing bias_cap l]
    if {$l < $least} {
        error "csl::cap $name: FINGERS = $nf and SITES = $sites are out of range together, the fingers would be [format %.2f $l] um long, under $least um"
    }
    set w_p [dict get $sizing unit_source w]
    set w_n [dict get $channel nmos_max]

    template::draw $sites

    set xcp [devices::place XCP sg13_lv_pmos $edge [dict get $channel pmos_y0] $w_p $l $nf \
        {d VDD g VBP s VDD b VDD}]
    set xcn [devices::place XCN sg13_lv_nmos $edge [dict get $channel nmos_y0] $w_n $l $nf \
        {d VBP g VDD s VBP b VSS}]

    # pmos gates to the VBP pin
    set vbp_x [spec::get vbp_track_x]
    gate_bar $xcp {*}[dict get $channel pbar] [expr {$vbp_x - [r cont] / 2.0 - [r cont_poly_enclosure]}]
    bias_pin VBP inout $vbp_x $channel

    # nmos gates: the bar runs on past the Activ to a contact under the VDD drop
    lassign [dict get $channel nbar] y0 y1
    gate_bar $xcn $y0 $y1
    rect poly [lindex [dict get $xcn gates] end 1] $y0 $drop_x $y1
    poly_contact $drop_x [dict get $channel ncut] $m1_half
    lassign [dict get $channel npad_m1] pad0 pad1
    rect m1 [expr {$drop_x - $m1_half}] $pad0 [expr {$drop_x + $m1_half}] [lindex [spec::get vdd_rail_y] 0]

    # pmos columns to VDD, nmos columns to the VBP strap
    wire_columns $xcp $channel
    set found [wire_columns $xcn $channel]
    set half [expr {[r via1] / 2.0 + [r via1_m1_end]}]
    strap [concat [dict get $found VBP] [expr {$vbp_x - $half}] [expr {$vbp_x + $half}]] $channel

    rail_pins $sites
    set result [ports {VBP VDD VSS}]
    return [dict merge $result [dict create sites $sites l $l w_p $w_p w_n $w_n nf $nf]]
}
