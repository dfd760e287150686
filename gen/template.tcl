namespace eval template {
    variable properties {}
}

# the box in um, without printing it; the kit's magicrc sets units to microns
proc template::box_um {x0 y0 x1 y1} {
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
}

proc template::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc template::restore {} {
    variable properties
    foreach {key value} $properties {
        property $key {*}$value
    }
}

# boundary, rails, taps, wells and implants of a cell of the given sites
proc template::draw {sites} {
    set height [spec::get cell_height]
    set width [expr {$sites * [spec::get site_width]}]

    variable properties
    box_um 0 0 $width $height
    set properties [list FIXED_BBOX [box values]]

    # wells and implants
    set overhang [spec::get nwell_overhang]
    lassign [spec::get nwell_y] y0 y1
    rect nwell -$overhang $y0 [expr {$width + $overhang}] $y1
    set overhang [spec::get psd_overhang]
    set hints {}
    foreach key {subtap_psd_y pmos_psd_y} {
        lassign [spec::get $key] y0 y1
        lappend hints -$overhang $y0 [expr {$width + $overhang}] $y1
    }
    lappend properties MASKHINTS_PSD $hints
    restore

    # tap strips and rails
    lassign [spec::get subtap_activ_y] y0 y1
    rect psd 0 $y0 $width $y1
    lassign [spec::get welltap_activ_y] y0 y1
    rect nsd 0 $y0 $width $y1
    lassign [spec::get vss_rail_y] y0 y1
    rect m1 0 $y0 $width $y1
    lassign [spec::get vdd_rail_y] y0 y1
    rect m1 0 $y0 $width $y1

    # rail contacts
    set size [spec::get rail_contact_size]
    set pitch [spec::get rail_contact_pitch]
    set x [spec::get rail_contact_x]
    foreach {rail contact} {vss_rail_y psc vdd_rail_y nsc} {
        lassign [spec::get $rail] y0 y1
        set yc [expr {($y0 + $y1) / 2.0}]
        for {set k 0} {$k < $sites} {incr k} {
            set x0 [expr {$x + $k * $pitch}]
            rect $contact $x0 [expr {$yc - $size / 2.0}] [expr {$x0 + $size}] [expr {$yc + $size / 2.0}]
        }
    }
    return $width
}
