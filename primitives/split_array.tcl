# sg13_hv_nmos array whose devices have sources of their own

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mos.tcl]

proc achlay::split_array_defaults {} {
    return {
        w 1.0
        l 1.0
        pattern "DAAD DBBBBD DAAD"
        gate G
        drains {A DA B DB}
        sources {A SA B SB}
        ring ptap
        ring_net VSS
    }
}

# Parameters for the MOS array's pattern analysis, which reads only the
# pattern; the finger count of each letter comes from the pattern itself.
proc achlay::split_array_mos {params} {
    return [dict create device hv_nmos w [dict get $params w] l [dict get $params l] \
        fingers 2 stack 1 multiplier 1 pattern [dict get $params pattern] \
        source split_array_source gate [dict get $params gate] \
        drains [dict get $params drains] wells {} ring none ring_net [dict get $params ring_net]]
}

# Island strips that keep every dummy off the drains where a balanced
# placement allows, so that LVS can drop the dummies as shorted devices.
proc achlay::split_array_plan {params} {
    set plan [mos_array_plan [split_array_mos $params]]
    set islands [dict get $plan islands]
    set options {}
    foreach island $islands {
        set choices {}
        foreach choice {0 1} {
            lassign [island_strips [dict get $island letters] $choice] status strips
            if {$status eq "ok"} {
                lappend choices $strips
            }
        }
        lappend options $choices
    }
    set total 1
    foreach choices $options {
        set total [expr {$total * [llength $choices]}]
    }
    set best ""
    set best_score -1
    for {set code 0} {$code < $total} {incr code} {
        set rest $code
        set balance [dict create]
        set picked {}
        set touching 0
        foreach island $islands choices $options {
            set strips [lindex $choices [expr {$rest % [llength $choices]}]]
            set rest [expr {$rest / [llength $choices]}]
            lappend picked $strips
            set letters [dict get $island letters]
            foreach {letter sense} [island_orientations $letters $strips] {
                dict incr balance $letter $sense
            }
            for {set gate 0} {$gate < [string length $letters]} {incr gate} {
                if {[string index $letters $gate] eq "D"} {
                    foreach side [list $gate [expr {$gate + 1}]] {
                        if {[lindex $strips $side] ne "S"} {
                            incr touching
                        }
                    }
                }
            }
        }
        set score $touching
        foreach value [dict values $balance] {
            if {$value != 0} {
                set score -1
            }
        }
        if {$score >= 0 && ($best_score < 0 || $score < $best_score)} {
            set best_score $score
            set best $picked
        }
    }
    set result {}
    foreach island $islands strips $best {
        dict set island strips $strips
        lappend result $island
    }
    dict set plan islands $result
    return $plan
}

# CHECK

proc achlay::split_array_check {params} {
    check_keys split_array $params [split_array_defaults] {gate ring_net} {drains sources}
    variable mos_limits
    require $params {w l pattern gate drains sources ring ring_net}
    set limits [dict get $mos_limits hv_nmos]
    foreach key {w l} {
        set value [positive_number $params $key]
        if {$value < [dict get $limits ${key}min] || $value > [dict get $limits ${key}max]} {
            error "$key: $value um is outside the hv_nmos model range [dict get $limits ${key}min] to [dict get $limits ${key}max] um"
        }
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$key: $value um is off the 0.005 um grid"
        }
    }
    set plan [split_array_plan $params]

    # A drain may be the gate (a diode) but not its own source.
    set drains [dict get $params drains]
    set sources [dict get $params sources]
    foreach {key value} [list drains $drains sources $sources] {
        if {[catch {dict size $value}]} {
            error "$key: '$value' is not a list of letters and their nets"
        }
    }
    dict for {letter count} [dict get $plan count] {
        foreach {key value} [list drains $drains sources $sources] {
            if {![dict exists $value $letter] || [dict get $value $letter] eq ""} {
                error "$key: no [string trimright $key s] net for $letter"
            }
        }
        if {[dict get $sources $letter] in [list [dict get $params gate] [dict get $drains $letter]]} {
            error "sources: the source of $letter is its gate or drain [dict get $sources $letter]"
        }
    }

    # one source net to an island, since its source strips are one piece of metal
    foreach island [dict get $plan islands] {
        set nets {}
        foreach letter [split [dict get $island letters] ""] {
            if {$letter ne "D" && [dict get $sources $letter] ni $nets} {
                lappend nets [dict get $sources $letter]
            }
        }
        if {[llength $nets] > 1} {
            error "sources: \"[dict get $island letters]\" joins the sources [join $nets { and }] on one diffusion"
        }
        if {[llength $nets] == 0} {
            error "pattern: \"[dict get $island letters]\" holds only dummies, which have no source to sit on"
        }
    }

    if {[dict get $params ring] ni {ptap none}} {
        error "ring: '[dict get $params ring]' is not ptap or none"
    }
    return $plan
}

# DRAW

proc achlay::split_array_draw {params} {
    variable strip
    variable metal_strip
    variable cut
    variable extent
    set plan [split_array_check $params]

    set w [dict get $params w]
    set l [dict get $params l]
    set gate [dict get $params gate]
    set drains [dict get $params drains]
    set sources [dict get $params sources]
    set letters_used [lsort [dict keys [dict get $plan count]]]

    # nets with a metal3 column on the right: drains, then sources
    set drain_nets {}
    set source_nets {}
    foreach letter $letters_used {
        set net [dict get $drains $letter]
        if {$net ni $drain_nets} {
            lappend drain_nets $net
        }
    }
    foreach letter $letters_used {
        set net [dict get $sources $letter]
        if {$net ni $source_nets} {
            lappend source_nets $net
        }
    }
    set column_nets [concat $drain_nets [lmap net $source_nets {if {$net in $drain_nets} continue; set net}]]

    # vertical layout of one row, relative to the diffusion's bottom edge
    set bus_pitch 0.60
    set bus_base [expr {$w + 0.86}]
    set bus_top [expr {$bus_base + $bus_pitch * [llength $drain_nets] - 0.30}]
    set poly_bar_bottom [expr {$w + 0.36}]
    set poly_bar_top [expr {$w + 0.66}]
    set source_base -0.95
    set row_bottom [expr {$source_base - $bus_pitch * ([llength $source_nets] - 1) - 0.15}]
    set row_top $bus_top
    set row_pitch [expr {$row_top - $row_bottom + 0.50}]
    set finger_pitch [expr {$l + $strip}]
    set island_gap 1.00

    # horizontal place of each island
    lassign [achlay::place_islands [dict get $plan islands] $island_gap $strip $finger_pitch] placed right

    set gate_column_x -1.60
    set column_x0 [expr {$right + 1.0}]
    set column_pitch 0.90
    set column_width 0.40
    set column_x [dict create]
    set index 0
    foreach net $column_nets {
        dict set column_x $net [expr {$column_x0 + $index * $column_pitch}]
        incr index
    }
    set nrows [dict get $plan rows]
    set stubs [dict create]
    set gate_pads {}
    set pins {}

    foreach island $placed {
        set y0 [expr {(($nrows - 1 - [dict get $island row]) * $row_pitch)}]
        set x0 [dict get $island x0]
        set x1 [dict get $island x1]
        set letters [dict get $island letters]
        set strips [dict get $island strips]
        foreach letter [split $letters ""] {
            if {$letter ne "D"} {
                set source [dict get $sources $letter]
            }
        }

        # diffusion and gates
        rect hvndiff $x0 $y0 $x1 [expr {$y0 + $w}]
        for {set g 0} {$g < [string length $letters]} {incr g} {
            set gx0 [expr {$x0 + $strip + $g * $finger_pitch}]
            set gx1 [expr {$gx0 + $l}]
            rect hvnfet $gx0 $y0 $gx1 [expr {$y0 + $w}]
            if {[string index $letters $g] eq "D"} {
                # dummy gate to the island's source bar below
                rect poly $gx0 [expr {$y0 - 0.48}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 [expr {$y0 + $w + 0.18}]
                rect pc [expr {$gx0 + 0.07}] [expr {$y0 - 0.41}] [expr {$gx1 - 0.07}] [expr {$y0 - 0.25}]
            } else {
                rect poly $gx0 [expr {$y0 - 0.18}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 [expr {$y0 + $poly_bar_top}]
            }
        }

        # gate bar in poly, reaching the gate column on the left
        rect poly $gate_column_x [expr {$y0 + $poly_bar_bottom}] $x1 [expr {$y0 + $poly_bar_top}]
        lappend gate_pads [expr {$y0 + ($poly_bar_bottom + $poly_bar_top) / 2.0}]

        # source bar of this island, dropped to its net's bus
        rect m1 $x0 [expr {$y0 - 0.46}] $x1 [expr {$y0 - 0.20}]
        set bus [lsearch $source_nets $source]
        set ys [expr {$y0 + $source_base - $bus * $bus_pitch}]
        set xs [expr {$x0 + $strip / 2.0}]
        rect m1 [expr {$xs - $metal_strip / 2}] [expr {$ys - 0.15}] [expr {$xs + $metal_strip / 2}] [expr {$y0 - 0.20}]
        via via1 $xs $ys

        # strips: contacts, metal1, vias to the drain buses
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set xc [expr {$x0 + $s * $finger_pitch + $strip / 2.0}]
            set owner [lindex $strips $s]
            rect hvndc [expr {$xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
            if {$owner eq "S"} {
                rect m1 [expr {$xc - $metal_strip / 2}] [expr {$y0 - 0.46}] [expr {$xc + $metal_strip / 2}] [expr {$y0 + $w - 0.02}]
            } else {
                set net [dict get $drains $owner]
                set bus [lsearch $drain_nets $net]
                set yb [expr {$y0 + $bus_base + $bus * $bus_pitch + 0.15}]
                rect m1 [expr {$xc - $metal_strip / 2}] [expr {$y0 + 0.02}] [expr {$xc + $metal_strip / 2}] [expr {$yb + 0.15}]
                via via1 $xc $yb
            }
        }

        # drain buses in metal2 over the gate bar, source buses under the row
        for {set bus 0} {$bus < [llength $drain_nets]} {incr bus} {
            set net [lindex $drain_nets $bus]
            set yb [expr {$y0 + $bus_base + $bus * $bus_pitch + 0.15}]
            rect m2 $x0 [expr {$yb - 0.15}] [expr {[dict get $column_x $net] + $column_width}] [expr {$yb + 0.15}]
            dict lappend stubs $net $yb
        }
        for {set bus 0} {$bus < [llength $source_nets]} {incr bus} {
            set net [lindex $source_nets $bus]
            set ys [expr {$y0 + $source_base - $bus * $bus_pitch}]
            rect m2 [expr {$x0 - 0.05}] [expr {$ys - 0.15}] [expr {[dict get $column_x $net] + $column_width}] [expr {$ys + 0.15}]
            dict lappend stubs $net $ys
        }
    }

    # metal3 columns
    foreach net $column_nets {
        set cx [expr {[dict get $column_x $net] + $column_width / 2.0}]
        set ys [lsort -real -unique [dict get $stubs $net]]
        foreach y $ys {
            via via2 $cx $y
        }
        set low [expr {[lindex $ys 0] - 0.45}]
        set high [expr {[lindex $ys end] + 0.45}]
        rect m3 [dict get $column_x $net] $low [expr {[dict get $column_x $net] + $column_width}] $high
        lappend pins [list $net m3 [dict get $column_x $net] $low [expr {[dict get $column_x $net] + $column_width}] $high]
    }

    # gate column in metal2 on the left
    set low [lindex [lsort -real $gate_pads] 0]
    set high [lindex [lsort -real $gate_pads] end]
    foreach yp $gate_pads {
        rect pc [expr {$gate_column_x + 0.07}] [expr {$yp - 0.08}] [expr {$gate_column_x + 0.33}] [expr {$yp + 0.08}]
        via via1 [expr {$gate_column_x + 0.20}] $yp
    }
    rect m2 [expr {$gate_column_x + 0.05}] [expr {$low - 0.45}] [expr {$gate_column_x + 0.35}] [expr {$high + 0.45}]
    lappend pins [list $gate m2 [expr {$gate_column_x + 0.05}] [expr {$low - 0.45}] [expr {$gate_column_x + 0.35}] [expr {$high + 0.45}]]

    # guard ring around everything drawn so far
    if {[dict get $params ring] ne "none"} {
        lassign $extent cx0 cy0 cx1 cy1
        set ring [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type ptap net [dict get $params ring_net] \
            box [list [expr {$cx0 - 0.6}] [expr {$cy0 - 0.6}] [expr {$cx1 + 0.6}] [expr {$cy1 + 0.6}]]]]]
        lappend pins [list [dict get $params ring_net] m1 {*}[dict get $ring pin]]
    }
    return $pins
}
