# MOS array generator for sg13_hv_nmos and sg13_hv_pmos

source [file join [file dirname [info script]] draw.tcl]

namespace eval achlay {
    # model range of the HV devices, um
    variable mos_limits {
        hv_nmos {lmin 0.45 lmax 10.0 wmin 0.3 wmax 10.0}
        hv_pmos {lmin 0.40 lmax 10.0 wmin 0.3 wmax 10.0}
    }
}

proc achlay::mos_array_defaults {} {
    return {
        device hv_nmos
        w 1.0
        l 1.0
        fingers 2
        stack 1
        multiplier 1
        pattern ""
        source VSS
        gate G
        drains {A DRAIN}
        wells {}
        bus_gap 0.30
        ring ptap
        ring_net VSS
    }
}

# PATTERN ANALYSIS

proc achlay::pattern_rows {params} {
    set pattern [dict get $params pattern]
    if {$pattern eq ""} {
        set pattern "D[string repeat A [dict get $params fingers]]D"
    }
    set rows {}
    for {set copy 0} {$copy < [dict get $params multiplier]} {incr copy} {
        foreach row [split $pattern /] {
            lappend rows $row
        }
    }
    return $rows
}

# Each island is a run of gates on one diffusion. Strip i of an island is a
# source strip when (i + choice) is even, so every gate has one source side.
proc achlay::island_strips {letters choice} {
    set count [string length $letters]
    set strips {}
    for {set strip 0} {$strip <= $count} {incr strip} {
        if {($strip + $choice) % 2 == 0} {
            lappend strips S
            continue
        }
        set owners {}
        foreach gate [list [expr {$strip - 1}] $strip] {
            if {$gate < 0 || $gate >= $count} {
                continue
            }
            set letter [string index $letters $gate]
            if {$letter ne "D" && $letter ni $owners} {
                lappend owners $letter
            }
        }
        if {[llength $owners] > 1} {
            return [list conflict $owners]
        }
        if {[llength $owners] == 0} {
            lappend strips S
        } else {
            lappend strips [lindex $owners 0]
        }
    }
    return [list ok $strips]
}

# Orientation of each finger: +1 with its source on the left, -1 otherwise
proc achlay::island_orientations {letters strips} {
    set result {}
    for {set gate 0} {$gate < [string length $letters]} {incr gate} {
        set letter [string index $letters $gate]
        if {$letter eq "D"} {
            continue
        }
        if {[lindex $strips $gate] eq "S"} {
            lappend result $letter 1
        } else {
            lappend result $letter -1
        }
    }
    return $result
}

proc achlay::mos_array_plan {params} {
    set rows [pattern_rows $params]

    # letters and centroids
    set sum_x [dict create]
    set sum_y [dict create]
    set count [dict create]
    set y 0
    foreach row $rows {
        set x 0
        foreach letter [split $row ""] {
            if {$letter eq " " || $letter eq "D"} {
                incr x
                continue
            }
            if {![string match {[A-Z]} $letter]} {
                error "pattern: unknown letter '$letter' in \"$row\" (devices are A to Z, D is a dummy, a space breaks the diffusion)"
            }
            dict incr count $letter
            dict set sum_x $letter [expr {[getdef $sum_x $letter 0] + $x}]
            dict set sum_y $letter [expr {[getdef $sum_y $letter 0] + $y}]
            incr x
        }
        incr y
    }
    if {[dict size $count] == 0} {
        error "pattern: \"[join $rows /]\" holds no device"
    }
    set letters [lsort [dict keys $count]]
    set first [lindex $letters 0]
    set cx [expr {double([dict get $sum_x $first]) / [dict get $count $first]}]
    set cy [expr {double([dict get $sum_y $first]) / [dict get $count $first]}]
    foreach letter $letters {
        set lx [expr {double([dict get $sum_x $letter]) / [dict get $count $letter]}]
        set ly [expr {double([dict get $sum_y $letter]) / [dict get $count $letter]}]
        if {abs($lx - $cx) > 1e-9 || abs($ly - $cy) > 1e-9} {
            error [format "pattern: %s and %s do not share a centroid (%s at %.2f,%.2f, %s at %.2f,%.2f in finger and row steps)" \
                $first $letter $first $cx $cy $letter $lx $ly]
        }
    }
    foreach letter $letters {
        if {[dict get $count $letter] % 2} {
            error "pattern: the fingers of $letter do not split evenly between the two source-drain orientations ([dict get $count $letter] fingers)"
        }
    }

    # islands and their strip choices
    set islands {}
    set y 0
    foreach row $rows {
        set x 0
        foreach piece [split $row " "] {
            if {$piece ne ""} {
                set choices {}
                foreach choice {0 1} {
                    lassign [island_strips $piece $choice] status strips
                    if {$status eq "ok"} {
                        lappend choices $strips
                    } else {
                        set clash $strips
                    }
                }
                if {[llength $choices] == 0} {
                    error "pattern: [join [lsort $clash] { and }] would share a drain strip in \"$piece\" whichever way it is placed"
                }
                lappend islands [dict create row $y column $x letters $piece choices $choices]
            }
            incr x [expr {[string length $piece] + 1}]
        }
        incr y
    }

    # orientation search: try every combination of island choices
    set total 1
    foreach island $islands {
        set total [expr {$total * [llength [dict get $island choices]]}]
    }
    if {$total > 65536} {
        error "pattern: too many diffusion islands to search ([llength $islands])"
    }
    set best ""
    set best_score -1
    for {set code 0} {$code < $total} {incr code} {
        set rest $code
        set balance [dict create]
        set picked {}
        foreach island $islands {
            set choices [dict get $island choices]
            set index [expr {$rest % [llength $choices]}]
            set rest [expr {$rest / [llength $choices]}]
            set strips [lindex $choices $index]
            lappend picked $strips
            foreach {letter sense} [island_orientations [dict get $island letters] $strips] {
                dict incr balance $letter $sense
            }
        }
        set score 0
        set worst ""
        foreach letter $letters {
            set value [expr {abs([getdef $balance $letter 0])}]
            incr score $value
            if {$value > 0 && $worst eq ""} {
                set worst $letter
            }
        }
        if {$best_score < 0 || $score < $best_score} {
            set best_score $score
            set best $picked
            set best_worst $worst
        }
        if {$score == 0} {
            break
        }
    }
    if {$best_score != 0} {
        error "pattern: the fingers of $best_worst do not split evenly between the two source-drain orientations in any placement"
    }

    set plan {}
    foreach island $islands strips $best {
        dict set island strips $strips
        dict unset island choices
        lappend plan $island
    }
    return [list rows [llength $rows] count $count islands $plan]
}

# CHECK

proc achlay::mos_array_check {params} {
    check_keys mos_array $params [mos_array_defaults] {source gate ring_net} {drains wells}
    variable mos_limits
    require $params {device w l fingers stack multiplier pattern source gate drains wells ring ring_net}

    set device [dict get $params device]
    if {![dict exists $mos_limits $device]} {
        error "device: '$device' is not hv_nmos or hv_pmos"
    }
    set limits [dict get $mos_limits $device]
    set w [positive_number $params w]
    set l [positive_number $params l]
    if {$w < [dict get $limits wmin] || $w > [dict get $limits wmax]} {
        error "w: $w um a finger is outside the $device model range [dict get $limits wmin] to [dict get $limits wmax] um"
    }
    if {$l < [dict get $limits lmin] || $l > [dict get $limits lmax]} {
        error "l: $l um is outside the $device model range [dict get $limits lmin] to [dict get $limits lmax] um"
    }
    if {abs($w / 0.005 - round($w / 0.005)) > 1e-6} {
        error "w: $w um is off the 0.005 um grid"
    }
    if {abs($l / 0.005 - round($l / 0.005)) > 1e-6} {
        error "l: $l um is off the 0.005 um grid"
    }
    positive_integer $params fingers
    positive_integer $params stack
    positive_integer $params multiplier
    if {[dict exists $params bus_gap]} {
        bus_gap_check $params
    }

    set plan [mos_array_plan $params]

    dict for {letter fingers} [dict get $plan count] {
        if {![dict exists [dict get $params drains] $letter]} {
            error "drains: no drain net for $letter"
        }
        set total [expr {$fingers}]
        if {$total != [dict get $params fingers]} {
            error "fingers: the pattern gives $letter $total fingers, fingers is [dict get $params fingers]"
        }
    }
    dict for {letter net} [dict get $params drains] {
        if {$net eq [dict get $params source] || $net eq [dict get $params gate]} {
            error "drains: $letter drains into $net, which is the source or gate"
        }
    }

    set wells [dict get $params wells]
    set row_well [dict create]
    if {$device eq "hv_nmos" && [dict size $wells] > 0} {
        error "wells: hv_nmos sits in the substrate and takes no well nets"
    }
    foreach island [dict get $plan islands] {
        set nets {}
        foreach letter [split [dict get $island letters] ""] {
            if {$letter eq "D"} {
                continue
            }
            set net [getdef $wells $letter [dict get $params source]]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        if {[llength $nets] > 1} {
            error "wells: \"[dict get $island letters]\" mixes the wells [join $nets { and }] on one diffusion"
        }
        set net [lindex $nets 0]
        set row [dict get $island row]
        if {$net ne "" && $net ne [dict get $params source]} {
            if {[dict exists $row_well $row] && [dict get $row_well $row] ne $net} {
                error "wells: one row can hold only one well net besides the source ([dict get $row_well $row] and $net)"
            }
            dict set row_well $row $net
        }
    }

    if {[dict get $params ring] ni {ptap ntap none}} {
        error "ring: '[dict get $params ring]' is not ptap, ntap or none"
    }
    return $plan
}

# DRAW

namespace eval achlay {
    # row geometry, um
    variable strip 0.40
    variable metal_strip 0.30
    variable cut 0.16
}

# Islands of one row placed left to right, island_gap apart, each a strip
# plus a finger pitch per letter wide. Returns the islands with x0 and x1 set,
# and the rightmost x1 of any row.
proc achlay::place_islands {islands island_gap strip finger_pitch} {
    set x 0.0
    set last_row -1
    set placed {}
    set right 0.0
    foreach island $islands {
        if {[dict get $island row] != $last_row} {
            set x 0.0
            set last_row [dict get $island row]
        } else {
            set x [expr {$x + $island_gap}]
        }
        dict set island x0 $x
        set x [expr {$x + $strip + [string length [dict get $island letters]] * $finger_pitch}]
        dict set island x1 $x
        set right [expr {max($right, $x)}]
        lappend placed $island
    }
    return [list $placed $right]
}

proc achlay::mos_array_draw {params} {
    variable strip
    variable metal_strip
    variable cut
    set plan [mos_array_check $params]

    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set source [dict get $params source]
    set gate [dict get $params gate]
    set drains [dict get $params drains]
    if {$device eq "hv_nmos"} {
        set diff hvndiff
        set fet hvnfet
        set diffcont hvndc
    } else {
        set diff hvpdiff
        set fet hvpfet
        set diffcont hvpdc
    }

    # nets that get a metal3 column on the right
    set drain_nets {}
    foreach letter [lsort [dict keys [dict get $plan count]]] {
        set net [dict get $drains $letter]
        if {$net ni $drain_nets} {
            lappend drain_nets $net
        }
    }
    set foreign_wells {}
    if {$device eq "hv_pmos"} {
        dict for {letter net} [dict get $params wells] {
            if {$net ne $source && $net ni $foreign_wells} {
                lappend foreign_wells $net
            }
        }
    }
    set ring_net [dict get $params ring_net]
    set column_nets [concat $drain_nets $foreign_wells]
    set source_on_ring [expr {[dict get $params ring] eq "ptap" && $source eq $ring_net && $device eq "hv_nmos"}]
    if {!$source_on_ring} {
        lappend column_nets $source
    }

    # vertical layout of one row, relative to the diffusion's bottom edge
    set bus_pitch [expr {0.30 + [getdef $params bus_gap 0.30]}]
    set bus_base [expr {$w + 0.86}]
    set bus_top [expr {$bus_base + $bus_pitch * [llength $drain_nets] - 0.30}]
    set poly_bar_bottom [expr {$w + 0.36}]
    set poly_bar_top [expr {$w + 0.66}]
    if {$device eq "hv_pmos"} {
        set tap_top -0.90
        set tap_bottom -1.90
        set row_bottom [expr {$tap_bottom - 0.62}]
        set row_top [expr {max($bus_top, $w + 0.62)}]
        set row_gap 1.80
    } else {
        set row_bottom -0.48
        set row_top $bus_top
        set row_gap 0.50
    }
    set row_pitch [expr {$row_top - $row_bottom + $row_gap}]
    set stack [dict get $params stack]
    set finger_pitch [expr {$stack * ($l + $strip)}]
    set island_gap [expr {$device eq "hv_pmos" ? 3.04 : 1.00}]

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
    set bbox ""
    set pins {}

    foreach island $placed {
        set y0 [expr {(($nrows - 1 - [dict get $island row]) * $row_pitch)}]
        set x0 [dict get $island x0]
        set x1 [dict get $island x1]
        set letters [dict get $island letters]
        set strips [dict get $island strips]

        # diffusion and gates
        rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
        for {set g 0} {$g < [string length $letters] * $stack} {incr g} {
            set gx0 [expr {$x0 + $strip + $g * ($l + $strip)}]
            set gx1 [expr {$gx0 + $l}]
            set finger [expr {$g / $stack}]
            rect $fet $gx0 $y0 $gx1 [expr {$y0 + $w}]
            if {[string index $letters $finger] eq "D"} {
                # dummy gate to the source bar below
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

        # source bar in metal1 under the row
        set bar_left [expr {$source_on_ring ? $gate_column_x - 1.0 : $x0}]
        set bar_right [expr {$source_on_ring ? $x1 : [dict get $column_x $source] + $column_width}]
        rect m1 $bar_left [expr {$y0 - 0.46}] $bar_right [expr {$y0 - 0.20}]
        if {!$source_on_ring} {
            dict lappend stubs $source [list $x1 [expr {$y0 - 0.33}] m1]
        }

        # strips: contacts, metal1, vias to the drain buses
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set sx0 [expr {$x0 + $s * $finger_pitch}]
            set xc [expr {$sx0 + $strip / 2.0}]
            set owner [lindex $strips $s]
            rect $diffcont [expr {$xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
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

        # drain buses in metal2 over the gate bar
        for {set bus 0} {$bus < [llength $drain_nets]} {incr bus} {
            set net [lindex $drain_nets $bus]
            set yb [expr {$y0 + $bus_base + $bus * $bus_pitch + 0.15}]
            rect m2 $x0 [expr {$yb - 0.15}] [expr {[dict get $column_x $net] + $column_width}] [expr {$yb + 0.15}]
            dict lappend stubs $net [list $x1 $yb m2]
        }

        # well and its tap
        if {$device eq "hv_pmos"} {
            set well_net $source
            foreach letter [split $letters ""] {
                if {$letter ne "D" && [dict exists [dict get $params wells] $letter]} {
                    set well_net [dict get $params wells $letter]
                }
            }
            rect nwell [expr {$x0 - 0.62}] [expr {$y0 + $tap_bottom - 0.62}] [expr {$x1 + 0.62}] [expr {$y0 + $w + 0.62}]
            rect hvnsd $x0 [expr {$y0 + $tap_bottom}] $x1 [expr {$y0 + $tap_top}]
            rect hvnsc [expr {$x0 + 0.22}] [expr {$y0 + $tap_bottom + 0.42}] [expr {$x1 - 0.22}] [expr {$y0 + $tap_top - 0.42}]
            rect m1 $x0 [expr {$y0 + $tap_bottom + 0.20}] $x1 [expr {$y0 + $tap_top - 0.20}]
            if {$well_net eq $source} {
                for {set s 0} {$s < [llength $strips]} {incr s} {
                    if {[lindex $strips $s] eq "S"} {
                        set xc [expr {$x0 + $s * $finger_pitch + $strip / 2.0}]
                        rect m1 [expr {$xc - $metal_strip / 2}] [expr {$y0 + $tap_top - 0.20}] [expr {$xc + $metal_strip / 2}] [expr {$y0 - 0.46}]
                    }
                }
            } else {
                set yt [expr {$y0 + ($tap_bottom + $tap_top) / 2.0}]
                via via1 [expr {$x1 - 0.40}] $yt
                rect m2 [expr {$x1 - 0.55}] [expr {$yt - 0.15}] [expr {[dict get $column_x $well_net] + $column_width}] [expr {$yt + 0.15}]
                dict lappend stubs $well_net [list $x1 $yt m2]
            }
        }
    }

    # source stubs from metal1 bars up to metal2
    foreach net $column_nets {
        set cx [expr {[dict get $column_x $net] + $column_width / 2.0}]
        set low ""
        set high ""
        foreach stub [getdef $stubs $net {}] {
            lassign $stub sx sy layer
            if {$layer eq "m1"} {
                via via1 [expr {$cx}] $sy
            }
            via via2 $cx $sy
            set low [expr {$low eq "" ? $sy : min($low, $sy)}]
            set high [expr {$high eq "" ? $sy : max($high, $sy)}]
        }
        rect m3 [dict get $column_x $net] [expr {$low - 0.45}] [expr {[dict get $column_x $net] + $column_width}] [expr {$high + 0.45}]
        lappend pins [list $net m3 [dict get $column_x $net] [expr {$low - 0.45}] [expr {[dict get $column_x $net] + $column_width}] [expr {$high + 0.45}]]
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
    variable extent
    set core $extent
    if {[dict get $params ring] ne "none"} {
        set gap [expr {$device eq "hv_pmos" ? 1.0 : 0.6}]
        lassign $core cx0 cy0 cx1 cy1
        set ring [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type [dict get $params ring] net $ring_net \
            box [list [expr {$cx0 - $gap}] [expr {$cy0 - $gap}] [expr {$cx1 + $gap}] [expr {$cy1 + $gap}]]]]]
        lappend pins [list $ring_net m1 {*}[dict get $ring pin]]
        if {$source_on_ring} {
            # source bars run left into the ring
            foreach island $placed {
                set y0 [expr {(($nrows - 1 - [dict get $island row]) * $row_pitch)}]
                rect m1 [expr {[lindex [dict get $ring box] 0]}] [expr {$y0 - 0.46}] [dict get $island x0] [expr {$y0 - 0.20}]
            }
        }
    }
    return $pins
}
