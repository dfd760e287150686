package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench_noise [file join $test_root benches noise.sp]
set noise_stubs [file join $test_root tests cases noise_stubs.sp]

# benches/noise.sp on stand-ins; gives every value printed under each name, in order, as a
# dict, or fails with the run's first error
proc stub-values {stubs} {
    global bench_noise
    lassign [run-deck $bench_noise [list $stubs]] status output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "stub-values: $name = $value is not a number"
            }
            dict lappend values $name $value
        }
    }
    if {[failed-run $status $output] || [dict size $values] == 0} {
        set first [lsearch -inline -regexp [split $output \n] {^Error|error:}]
        error "stub-values: the bench did not run: $first"
    }
    return $values
}

# a copy of the stand-ins with their parameter line replaced
proc stub-case {name parameters} {
    global noise_stubs
    edited-copy $noise_stubs $name {^\.param kit_inverter_fall=.*$} ".param $parameters"
}

# gives "near" when each value is within a fraction of the one expected, in order
proc near {values expected fraction} {
    if {[llength $values] != [llength $expected]} {
        return "got $values"
    }
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > $fraction * abs($wanted)} {
            return "got $values"
        }
    }
    return near
}

proc figure {values name} {
    if {![dict exists $values $name]} {
        return "no $name"
    }
    dict get $values $name
}

# one run on the stand-ins serves the tests of every figure
if {[catch {stub-values $noise_stubs} stub_run]} {
    set stub_run [dict create error $stub_run]
}

# Figures are printed for csl_inv_1, csl_inv_2, csl_inv_4, csl_nand2_1, csl_nand3_1,
# csl_nor2_1, sg13g2_inv_1 and sg13g2_nand2_1, in that order. Each stand-in draws a pulse
# while its output ramps down and another while it ramps up, on a settled draw that steps
# while its output is low. csl_inv_1 draws +1 uA and -0.4 uA, so its spike is the falling
# edge's, and csl_inv_2 +0.5 uA and -2 uA, so its spike is the rising edge's and below its
# settled draw. Every step is smaller than the cell's pulses.
test noise-spike {the largest deviation of each supply from its settled draw, over both edges} -body {
    near [figure $stub_run spike_ua] {1 2 4 0.8 0.9 1.25 150 100} 1e-3
} -result near

# The quieter kit cell is sg13g2_nand2_1 with 100 uA, so the ratios are 100 uA over each
# CSL spike.
test noise-spike-ratio {the quieter kit spike over each CSL spike} -body {
    near [figure $stub_run spike_ratio] {100 50 25 125 111.111 80} 1e-3
} -result near

# Swapped, sg13g2_inv_1 draws 100 uA and sg13g2_nand2_1 150 uA: the quieter kit cell is now
# the inverter and the ratios stay. A ratio that took the louder cell, or always the same
# one, fails here or above. csl_nor2_1 swings 0.451 V, just above the limit, so it holds at
# 178 MHz and its rate is interpolated from 0.451 V (see noise-max-rate-above).
set swapped_run {}
test noise-spike-ratio-swapped {with the kit spikes in the other order, the ratio still takes the quieter} -setup {
    set swapped [stub-case swapped.sp "kit_inverter_fall=100u kit_nand_rise=150u nor_swing=0.451 kit_inverter_dwell=20p kit_inverter_ramp=2.5p"]
} -body {
    set swapped_run [stub-values $swapped]
    list [near [figure $swapped_run spike_ua] {1 2 4 0.8 0.9 1.25 100 150} 1e-3] \
        [near [figure $swapped_run spike_ratio] {100 50 25 125 111.111 80} 1e-3]
} -cleanup {
    removeFile swapped.sp
} -result {near near}

# A delay is the stand-in's dwell, half its output ramp and 5 ps of 1 ps digital steps (6 ps
# in the gates of two or three inputs): csl_nand2_1 rises in 1700 + 60 + 6 = 1766 ps and
# falls in 1700 + 30 + 6 = 1736 ps, csl_nor2_1 rises in 1100 + 25 + 6 = 1131 ps and falls
# in 1100 + 50 + 6 = 1156 ps, so the larger is taken in both orders.
test noise-delay {the larger of the rise and fall delays of each cell} -body {
    within [figure $stub_run delay_ps] {970 1095 1855 1766 2081 1156 26.25 48} 0.5
} -result within

test noise-delay-edges {the rise and the fall delay of each cell} -body {
    set measured [concat [figure $stub_run delay_rise_ps] [figure $stub_run delay_fall_ps]]
    set expected {970 1095 1855 1766 2081 1131 26.25 48 965 1095 1855 1736 2081 1156 26.25 47}
    within $measured $expected 0.5
} -result within

# A 20% to 80% time is 0.6 of a ramp. Each CSL input comes from csl_inv_1, whose output
# falls in 20 ps and rises in 30 ps; each kit input from sg13g2_inv_1, 2.5 ps both ways.
test noise-input-slew {the input's 20% to 80% time at the edge where the output rises, then falls} -body {
    list [within [figure $stub_run input_slew_rise_ps] {12 12 12 12 12 12 1.5 1.5} 0.01] \
        [within [figure $stub_run input_slew_fall_ps] {18 18 18 18 18 18 1.5 1.5} 0.01]
} -result {within within}

test noise-output-slew {the output's own 20% to 80% times} -body {
    list [within [figure $stub_run output_slew_rise_ps] {18 48 60 72 90 30 1.5 2.4} 0.01] \
        [within [figure $stub_run output_slew_fall_ps] {12 48 60 36 90 60 1.5 1.2} 0.01]
} -result {within within}

# Energy beyond the settled draw, for each output edge: csl_inv_1 draws 1 uA more for the
# 20 ps of its fall and 0.4 uA less for the 30 ps of its rise, (20 - 12) aC x 1.2 V / 2 =
# 4.8 aJ; sg13g2_inv_1 150 uA for 2.5 ps and 30 uA for 2.5 ps, (375 + 75) aC x 1.2 V / 2 =
# 270 aJ; sg13g2_nand2_1 20 uA for its 2 ps fall and 100 uA for its 4 ps rise, 264 aJ.
test noise-energy {the supply's energy beyond its settled draw, each edge's mean} -body {
    set energies [figure $stub_run energy_fj]
    list [near [lindex $energies 0] 0.0048 0.05] [near [lrange $energies 6 7] {0.27 0.264} 0.02]
} -result {near near}

# A stand-in's output ramps straight, so its steepest slope is its swing over the ramp:
# csl_inv_1 0.55 V in 30 ps up and 20 ps down, 18.33 and 27.5 V/ns; the kit cells 1.2 V.
test noise-output-slope {the output's steepest slope each way, rise and fall unequal} -body {
    list [near [figure $stub_run output_slope_rise_v_ns] {18.333 6.875 5.5 4.5833 3.6667 11 480 300} 0.02] \
        [near [figure $stub_run output_slope_fall_v_ns] {27.5 6.875 5.5 9.1667 3.6667 5.5 480 600} 0.02]
} -result {near near}

test noise-levels {the levels that delays and slews are taken on} -body {
    list [within [figure $stub_run level_low_v] {0.05 0.05 0.05 0.05 0.05 0.05 0 0} 1e-4] \
        [within [figure $stub_run level_high_v] {0.6 0.6 0.6 0.6 0.6 0.6 1.2 1.2} 1e-4]
} -result {within within}

# A stand-in swings in full below 1 / (2 dwell) and not at all above it: csl_inv_1 526.3 MHz,
# csl_inv_2 476.2, csl_inv_4 277.8, csl_nand2_1 294.1, csl_nand3_1 250.0, csl_nor2_1 454.5,
# sg13g2_inv_1 25 GHz and sg13g2_nand2_1 12.5 GHz. The CSL rates are 178 MHz x 10^(k/4):
# 178, 316.53, 562.89 MHz. csl_inv_1, csl_inv_2 and csl_nor2_1 hold 0.55 V at 316.53 MHz and
# fail at 562.89 MHz, so their rate is 316.53 x (562.89 / 316.53)^((0.55 - 0.45) / 0.55)
# = 351.46 MHz; csl_inv_4, csl_nand2_1 and csl_nand3_1 fail at 316.53 MHz, 178 x 1.7783^0.18182
# = 197.64 MHz. The last CSL run, at the geometric mean 263.56 MHz, holds for csl_inv_4 and
# csl_nand2_1, 263.56 x (316.53 / 263.56)^0.18182 = 272.48 MHz, and fails for csl_nand3_1,
# 178 x (263.56 / 178)^0.18182 = 191.17 MHz. The kit rates are 5.62 GHz x 10^(k/4); a kit cell
# swings 1.2 V, a fraction of 0.75 / 1.2 = 0.625: sg13g2_inv_1 holds at 17.772 GHz and fails
# at 31.604 GHz, 25.468 GHz, sg13g2_nand2_1 holds at 9.994 GHz and fails at 17.772 GHz,
# 14.321 GHz. The last kit run, at 19.098 GHz, holds for sg13g2_inv_1: 19.098 x (31.604 /
# 19.098)^0.625 = 26.164 GHz.
test noise-max-rate {the highest toggle rate of each cell, interpolated and narrowed} -body {
    near [figure $stub_run max_rate_mhz] {351.46 351.46 272.48 272.48 191.17 351.46 26164 14321.4} 1e-3
} -result near

# csl_nor2_1 at 0.451 V holds at 316.53 MHz by 0.001 V, 316.53 x 1.7783^(0.001 / 0.451)
# = 316.94 MHz, and the last CSL run moves to 259.06 MHz: csl_inv_4 and csl_nand2_1 268.67 MHz,
# csl_nand3_1 190.57 MHz.
test noise-max-rate-above {a swing of 0.451 V at the first rate holds} -body {
    near [figure $swapped_run max_rate_mhz] {351.46 351.46 268.67 268.67 190.57 316.94 26164 14321.4} 1e-3
} -result near

test noise-max-rate-below {a swing of 0.449 V at the first rate fails the run} -setup {
    set below [stub-case below.sp "kit_inverter_fall=150u kit_nand_rise=100u nor_swing=0.449 kit_inverter_dwell=20p kit_inverter_ramp=2.5p"]
} -body {
    stub-values $below
} -cleanup {
    removeFile below.sp
} -returnCodes error -result {stub-values: the bench did not run: Error: csl_nor2_1 swings 0.449 V at 178 MHz, the first rate of its family}

# sg13g2_inv_1 with a dwell of 1 ps and ramps of 0.5 ps still swings at 99.9 GHz, the last
# kit rate
test noise-max-rate-top {a cell that still holds at the last rate fails the run} -setup {
    set top [stub-case top.sp "kit_inverter_fall=150u kit_nand_rise=100u nor_swing=0.55 kit_inverter_dwell=1p kit_inverter_ramp=0.5p"]
} -body {
    stub-values $top
} -cleanup {
    removeFile top.sp
} -returnCodes error -result {stub-values: the bench did not run: Error: sg13g2_inv_1 still swings 0.45 V at the last rate of its family}

test noise-no-figure {a bench that prints no spike ratio fails} -setup {
    set lacking [edited-copy $bench_noise lacking.sp {^\s*echo "spike_ratio = \$&ratio"$} {}]
} -body {
    bench-values $lacking $noise_stubs spike_ratio
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *lacking.sp did not run: *}

test noise-no-cell {stand-ins without sg13g2_nand2_1 fail} -setup {
    set lacking [edited-copy $noise_stubs lacking.sp {^\.subckt sg13g2_nand2_1 .*$} {.subckt other Y A B VDD VSS}]
} -body {
    bench-values $bench_noise $lacking spike_ua
} -cleanup {
    removeFile lacking.sp
} -returnCodes error -match glob -result {bench-values: *noise.sp did not run: *}

# a number with a SPICE suffix
proc spice-number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "spice-number: $text is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# The part of the current source MP on Y in an extracted csl_inv_1: the drain or source area
# and perimeter of each finger whose gate is VBP, and its width; and the wiring capacitance
# between Y and VDD.
proc output-junction {path} {
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set fingers {}
    set wiring 0.0
    foreach line $lines {
        if {[regexp {^X\S+ (\S+) VBP (\S+) VDD sg13_lv_pmos (.*)$} $line -> drain source parameters]} {
            set values {}
            foreach pair $parameters {
                lassign [split $pair =] name value
                dict set values $name $value
            }
            foreach {terminal area perimeter} {drain ad pd source as ps} {
                if {[set $terminal] eq "Y"} {
                    lappend fingers [list [spice-number [dict get $values $area]] \
                        [spice-number [dict get $values $perimeter]] [spice-number [dict get $values w]]]
                }
            }
        }
        if {[regexp {^Cw\S+ (VDD Y|Y VDD) (\S+)$} $line -> - value]} {
            set wiring [expr {$wiring + [spice-number $value]}]
        }
    }
    if {[llength $fingers] == 0} {
        error "output-junction: $path has no sg13_lv_pmos on VBP with a terminal on Y"
    }
    return [list $fingers $wiring]
}

# junction parameters of sg13_lv_pmos at tt, from the kit's model and corner files
proc pmos-junction {} {
    set models [file join [need-env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    set fd [open [file join $models cornerMOSlv.lib]]
    set corner [read $fd]
    close $fd
    if {![regexp {\.LIB mos_tt\n(.*?)\.ENDL} $corner -> section]} {
        error "pmos-junction: cornerMOSlv.lib has no section mos_tt"
    }
    set fd [open [file join $models sg13g2_moslv_parm.lib]]
    set text [read $fd]
    close $fd
    set start [string first ".model sg13g2_lv_pmos_psp " $text]
    if {$start < 0} {
        error "pmos-junction: sg13g2_moslv_parm.lib has no model sg13g2_lv_pmos_psp"
    }
    regexp {^[^\n]*\n((?:\+[^\n]*\n)*)} [string range $text $start end] -> card
    set parameters {}
    foreach name {cjorbot cjorsti cjorgat vbirbot vbirsti vbirgat pbot psti pgat phigbot phigsti phiggat trj wot} {
        if {![regexp "\\m$name\\s*=\\s*('\[^'\]*'|\\S+)" $card -> value]} {
            error "pmos-junction: the model of sg13_lv_pmos has no $name"
        }
        set value [string trim $value ']
        if {[regexp {^([-+0-9.eE]+)\*(\w+)$} $value -> number factor]} {
            if {![regexp "\\.param $factor\\s*=\\s*(\\S+)" $section -> multiplier]} {
                error "pmos-junction: mos_tt sets no $factor"
            }
            set value [expr {$number * $multiplier}]
        }
        dict set parameters $name [expr {double($value)}]
    }
    return $parameters
}

# JUNCAP2 of PSP 103.6: the capacitance per unit of one component at a reverse bias and a
# temperature in C, with the bandgap narrowing and the built-in voltage's temperature scaling
proc junction-capacitance {zero potential grading bandgap reference temperature reverse} {
    set boltzmann [expr {1.380649e-23 / 1.602176634e-19}]
    set kelvin_reference [expr {273.15 + $reference}]
    set kelvin [expr {273.15 + $temperature}]
    set ratio [expr {$kelvin / $kelvin_reference}]
    set thermal_reference [expr {$boltzmann * $kelvin_reference}]
    set thermal [expr {$boltzmann * $kelvin}]
    set gap_reference [expr {$bandgap - 7.02e-4 * $kelvin_reference ** 2 / (1108.0 + $kelvin_reference)}]
    set gap [expr {$bandgap - 7.02e-4 * $kelvin ** 2 / (1108.0 + $kelvin)}]
    set factor [expr {$ratio ** 1.5 * exp(0.5 * ($gap_reference / $thermal_reference - $gap / $thermal))}]
    set unlimited [expr {$potential * $ratio - 2.0 * $thermal * log($factor)}]
    set builtin [expr {$unlimited + $thermal * log(1.0 + exp((0.05 - $unlimited) / $thermal))}]
    set scaled [expr {$zero * ($potential / $builtin) ** $grading}]
    return [expr {$scaled * (1.0 + $reverse / $builtin) ** (-$grading)}]
}

# MP's drain junction on Y at a reverse bias, tt and a temperature: under SWJUNCAP = 3 a
# finger's bottom is its area, its gate edge the effective width W - 2 WOT and its STI edge
# the perimeter less that width
proc drain-junction {fingers model temperature reverse} {
    set total 0.0
    foreach finger $fingers {
        lassign $finger area perimeter width
        set edge [expr {$width - 2.0 * [dict get $model wot]}]
        foreach {component length} [list bot $area sti [expr {$perimeter - $edge}] gat $edge] {
            set unit [junction-capacitance [dict get $model cjor$component] [dict get $model vbir$component] \
                [dict get $model p$component] [dict get $model phig$component] [dict get $model trj] \
                $temperature $reverse]
            set total [expr {$total + $unit * $length}]
        }
    }
    return $total
}

# benches/noise.sp on the extracted cells, with the kit's models at tt, 27 C
proc extracted-run {} {
    global test_root bench_noise
    set fd [open $bench_noise]
    set lines [split [read $fd] \n]
    close $fd
    set deck [makeFile [join [concat [list [lindex $lines 0] ".lib cornerMOSlv.lib mos_tt" ".temp 27"] \
        [lrange $lines 1 end]] \n] noise_tt.sp]
    set netlists {}
    foreach cell {csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1 csl_bias sg13g2_inv_1 sg13g2_nand2_1} {
        lappend netlists [file join $test_root build extracted $cell.spice]
    }
    try {
        return [kit-values $deck $netlists]
    } finally {
        removeFile noise_tt.sp
    }
}

# one run on the extracted cells at tt, 27 C serves the tests below
if {[catch {extracted-run} extracted_values]} {
    set extracted_values [dict create error $extracted_values]
}

# Hand calculation of the spike of the extracted csl_inv_1 at tt, 27 C: the output's junction
# and wiring to VDD times its steepest slope. MP has two fingers on Y (drain ad = 0.1995p,
# pd = 1.43u, w = 1.05u each), so its junction on Y has a bottom of 0.399 um2, a gate edge of
# 2 x (1.05 - 2 x 0.015) = 2.04 um and an STI edge of 2 x 1.43 - 2.04 = 0.82 um.
# sg13g2_moslv_parm.lib, with the multipliers of mos_tt at 1, gives cjorbot = 0.86306 fF/um2,
# cjorsti = 0.031915 fF/um and cjorgat = 0.027474 fF/um at trj = 21 C, built-in potentials of
# 0.7686, 1.7036 and 1.399 V and grading exponents of 0.3618, 0.2548 and 0.6475. At 27 C the
# potentials scale to 0.7574, 1.7194 and 1.3916 V. At a reverse bias of 0.8868 V (VDD less the
# middle of CSL levels of 0.0264 V and 0.6000 V) the bottom gives 0.2615 fF, the STI edge
# 0.0235 fF and the gate edge 0.0409 fF: Cdb = 0.3259 fF, and with the 0.2100 fF of wiring
# from Y to VDD, 0.5359 fF. The test takes the bias from the run's own levels. The rest of the
# spike is MP's channel, drawing above its settled current while the falling output holds VBP
# down through MP's gate-drain capacitance; 20% holds the spike and fails twice or half of it.
test noise-inverter-hand {the spike of the extracted csl_inv_1 at tt, 27 C against the hand calculation} -body {
    set values $extracted_values
    set low [lindex [dict get $values level_low_v] 0]
    set high [lindex [dict get $values level_high_v] 0]
    set slope [expr {max([lindex [dict get $values output_slope_rise_v_ns] 0], \
        [lindex [dict get $values output_slope_fall_v_ns] 0]) * 1e9}]
    lassign [output-junction [file join $test_root build extracted csl_inv_1.spice]] fingers wiring
    set capacitance [expr {[drain-junction $fingers [pmos-junction] 27 [expr {1.2 - ($low + $high) / 2}]] + $wiring}]
    set hand [expr {$capacitance * $slope}]
    set spike [expr {[lindex [dict get $values spike_ua] 0] * 1e-6}]
    if {abs($spike / $hand - 1) < 0.2} {
        return within
    }
    format "spike %.3f uA, hand %.3f uA (Cdb + wiring %.4f fF, %.3f V/ns)" [expr {$spike * 1e6}] \
        [expr {$hand * 1e6}] [expr {$capacitance * 1e15}] [expr {$slope * 1e-9}]
} -result within

# the junction calculation alone, against the numbers above
test noise-inverter-junction {Cdb of csl_inv_1's MP at 0.8868 V of reverse bias, 27 C} -body {
    lassign [output-junction [file join $test_root build extracted csl_inv_1.spice]] fingers wiring
    list [format %.4f [expr {[drain-junction $fingers [pmos-junction] 27 0.8868] * 1e15}]] [format %.4f [expr {$wiring * 1e15}]]
} -result {0.3259 0.2100}

source [file join $test_root char liberty.tcl]

# the first value printed under a name for csl_inv_1, or the second for sg13g2_inv_1's row
proc printed {name {index 0}} {
    global extracted_values
    if {![dict exists $extracted_values $name]} {
        error "printed: the run on the extracted cells printed no $name"
    }
    return [lindex [dict get $extracted_values $name] $index]
}

# The bench's delays of csl_inv_1 at tt, 27 C against the typical Liberty at the bench's input
# slew of each edge and its load, 2 fF and the Liberty's capacitance of a csl_inv_1 input,
# each within 15%, so that a swapped edge (473 ps against 336 ps) or a factor of 2 fails.
test noise-delay-liberty {the bench's rise and fall delays of csl_inv_1 against the typical Liberty} -body {
    set library [liberty::load [file join $test_root lib sg13g2_csl_typ_1p20V_27C.lib]]
    set load [expr {2e-15 + [dict get $library csl_inv_1 pins A]}]
    set result {}
    foreach edge {rise fall} {
        set slew [expr {[printed input_slew_${edge}_ps] * 1e-12}]
        set table [liberty::at [dict get $library csl_inv_1 arcs A cell_$edge] $slew $load]
        set bench [expr {[printed delay_${edge}_ps] * 1e-12}]
        if {abs($bench / $table - 1) > 0.15} {
            lappend result [format "%s: bench %.0f ps, Liberty %.0f ps" $edge [expr {$bench * 1e12}] [expr {$table * 1e12}]]
        }
    }
    set result
} -result {}

# Second simulation of the toggle rate: csl_inv_1 as the bench drives and loads it, toggled
# for 8 periods, swings at least 0.45 V 5% below the bench's rate and less 5% above it.
test noise-rate-second {csl_inv_1 holds its swing just below the bench's rate and loses it just above} -body {
    set rate [expr {[printed max_rate_mhz] * 1e6}]
    set swings {}
    foreach factor {0.95 1.05} {
        set deck [edited-copy [file join $test_root tests cases rate_check.sp] rate_check.sp {^\.param rate=500e6 } \
            ".param rate=[expr {$factor * $rate}] "]
        set values [kit-values $deck [lmap cell {csl_inv_1 csl_bias} {file join $test_root build extracted $cell.spice}]]
        lappend swings [expr {[dict get $values swing_v] >= 0.45}]
    }
    set swings
} -cleanup {
    removeFile rate_check.sp
} -result {1 0}

# The cell group of a kit Liberty file, read as a library of its own
proc kit-cell {path cell} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set start [string first "cell ($cell) \{" $text]
    if {$start < 0} {
        error "kit-cell: $path has no cell $cell"
    }
    set depth 0
    for {set at [string first "\{" $text $start]} {$at < [string length $text]} {incr at} {
        switch -- [string index $text $at] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} break
            }
        }
    }
    set items [lindex [liberty::parse [liberty::tokens "library (kit) \{ [string range $text $start $at] \}"]] 3]
    return [lindex [liberty::groups $items cell] 0 3]
}

# an internal power table of a kit pin, in J, at a slew and a load
proc kit-energy {body pin kind slew load} {
    foreach group [liberty::groups $body pin] {
        if {[lindex $group 2 0] ne $pin} continue
        foreach power [liberty::groups [lindex $group 3] internal_power] {
            foreach table [liberty::groups [lindex $power 3] $kind] {
                set tablebody [lindex $table 3]
                set slews [lmap value [liberty::list-of [lindex [liberty::attribute $tablebody index_1] 0]] {expr {$value * 1e-9}}]
                set loads [lmap value [liberty::list-of [lindex [liberty::attribute $tablebody index_2] 0]] {expr {$value * 1e-12}}]
                set rows [lmap row [liberty::attribute $tablebody values] {lmap value [liberty::list-of $row] {expr {$value * 1e-12}}}]
                return [liberty::at [list $slews $loads $rows] $slew $load]
            }
        }
    }
    error "kit-energy: no $kind on pin $pin"
}

# Second figure for the kit inverter's energy for each output edge: the kit's typical
# Liberty (1.2 V, 25 C) gives its internal energy at the bench's input slews and a load of
# 2 fF and one sg13g2_inv_1 input, 2.87 fF, to which the supply adds C VDD^2 / 2 for each
# edge on average: 1.59 fJ + 3.51 fJ = 5.09 fJ, against 5.44 fJ in the bench at 27 C. 15%
# holds it and fails twice or half of it, or the load's share left out.
test noise-energy-kit {sg13g2_inv_1's energy for each output edge against the kit's Liberty} -body {
    set path [file join [need-env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set body [kit-cell $path sg13g2_inv_1]
    set input [liberty::attribute [lindex [lsearch -inline -index 2 [liberty::groups $body pin] A] 3] capacitance]
    set load [expr {2e-15 + $input * 1e-12}]
    set internal [expr {([kit-energy $body Y rise_power [expr {[printed input_slew_rise_ps 6] * 1e-12}] $load] \
        + [kit-energy $body Y fall_power [expr {[printed input_slew_fall_ps 6] * 1e-12}] $load]) / 2}]
    set expected [expr {$internal + $load * 1.2 * 1.2 / 2}]
    set bench [expr {[printed energy_fj 6] * 1e-15}]
    if {abs($bench / $expected - 1) <= 0.15} {
        return within
    }
    format "bench %.3f fJ, kit Liberty %.3f fJ" [expr {$bench * 1e15}] [expr {$expected * 1e15}]
} -result within

cleanupTests
