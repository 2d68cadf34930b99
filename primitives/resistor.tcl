# Poly resistor generator for rhigh and rppd

source [file join [file dirname [info script]] draw.tcl]

namespace eval achlay {
    # Magic layer of the body and minimum width, um
    variable resistor_kinds {
        rhigh {layer xres wmin 0.5}
        rppd {layer pres wmin 0.5}
    }

    # head and row geometry, um
    variable resistor_space 0.48        ;# body to body
    variable head_contact 0.28          ;# body end to contact centre
    variable head_length 0.43           ;# body end to poly end
    variable implant_margin 0.18        ;# EXTBlock and pSD around the poly

    # EXTBlock boxes drawn so far, by cell
    variable extblock_hints {}
}

proc achlay::resistor_defaults {} {
    return {
        kind rhigh
        width 0.5
        squares 100
        segments 1
        dummies 1
        dummy_tie ring
        ends {A B}
        ring ptap
        ring_net VSS
        origin {0 0}
    }
}

# CHECK

# Returns the body length of one segment in um.
proc achlay::resistor_check {params} {
    check_keys resistor $params [resistor_defaults] {} {} {ends}
    variable resistor_kinds
    require $params {kind width squares segments dummies dummy_tie ends ring ring_net origin}

    set kind [dict get $params kind]
    if {![dict exists $resistor_kinds $kind]} {
        error "kind: '$kind' is not rhigh or rppd"
    }
    set wmin [dict get $resistor_kinds $kind wmin]
    set width [positive_number $params width]
    if {$width < $wmin} {
        error "width: $width um is below the $kind minimum of $wmin um"
    }
    if {abs($width / 0.005 - round($width / 0.005)) > 1e-6} {
        error "width: $width um is off the 0.005 um grid"
    }
    set squares [positive_number $params squares]
    if {$squares <= 0} {
        error "squares: '$squares' is not above zero"
    }
    set segments [positive_integer $params segments]

    set length [expr {$squares * $width / $segments}]
    if {abs($length / 0.005 - round($length / 0.005)) > 1e-6} {
        error [format "squares: %s squares at %s um in %d segments give %.6g um a segment, off the 0.005 um grid" \
            $squares $width $segments $length]
    }
    if {$length < 0.5} {
        error [format "segments: a segment of %.3f um (%d in all) is below the 0.5 um minimum body length" \
            $length $segments]
    }

    set dummies [dict get $params dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "dummies: '$dummies' is not a whole number of at least 0"
    }
    set tie [dict get $params dummy_tie]
    if {$tie ni {ring open}} {
        error "dummy_tie: '$tie' is not ring or open"
    }

    set ends [dict get $params ends]
    if {[llength $ends] != 2} {
        error "ends: '$ends' is not two net names"
    }
    if {[lindex $ends 0] eq [lindex $ends 1]} {
        error "ends: both ends are on [lindex $ends 0]"
    }

    set ring [dict get $params ring]
    if {$ring ni {ptap ntap none}} {
        error "ring: '$ring' is not ptap, ntap or none"
    }
    set ring_net [dict get $params ring_net]
    if {$ring ne "none"} {
        if {$ring_net eq ""} {
            error "ring_net: a $ring ring needs a net"
        }
        if {$ring_net in $ends} {
            error "ring_net: $ring_net is also an end of the resistor"
        }
    }
    if {$dummies > 0 && $tie eq "ring" && $ring eq "none"} {
        error "dummy_tie: dummies tied to the ring need a ring"
    }

    set origin [dict get $params origin]
    if {[llength $origin] != 2} {
        error "origin: '$origin' is not two numbers x y"
    }
    foreach value $origin {
        if {![string is double -strict $value]} {
            error "origin: '$value' is not a number"
        }
    }
    return [snap $length]
}

# DRAW

# One head: poly end, contact row and metal1 pad over x0 to x1, with the body
# edge at y_edge and the poly running away from the body in direction.
# Returns the height of the contact row.
proc achlay::resistor_head {x0 x1 y_edge direction} {
    variable head_contact
    variable head_length
    set y_end [expr {$y_edge + $direction * $head_length}]
    set y_contact [expr {$y_edge + $direction * $head_contact}]
    rect poly $x0 [expr {min($y_edge, $y_end)}] $x1 [expr {max($y_edge, $y_end)}]
    # Square cuts (bar 0): Magic fills the contact area with 0.16 um cuts.
    rect pc [expr {$x0 + 0.07}] [expr {$y_contact - 0.08}] [expr {$x1 - 0.07}] [expr {$y_contact + 0.08}]
    rect m1 [expr {$x0 + 0.02}] [expr {$y_contact - 0.13}] [expr {$x1 - 0.02}] [expr {$y_contact + 0.13}]
    return $y_contact
}

proc achlay::resistor_draw {params} {
    variable resistor_kinds
    variable resistor_space
    variable head_length
    variable implant_margin
    set length [resistor_check $params]

    set kind [dict get $params kind]
    set layer [dict get $resistor_kinds $kind layer]
    set width [dict get $params width]
    set segments [dict get $params segments]
    set dummies [dict get $params dummies]
    set tie [dict get $params dummy_tie]
    lassign [dict get $params ends] end_a end_b
    set ring [dict get $params ring]
    set ring_net [dict get $params ring_net]
    lassign [dict get $params origin] ox oy

    set pitch [expr {$width + $resistor_space}]
    set count [expr {$segments + 2 * $dummies}]
    set y_bottom $oy
    set y_top [expr {$oy + $length}]

    # bodies and heads, dummies first and last
    set lefts {}
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$ox + $index * $pitch}]
        set x1 [expr {$x0 + $width}]
        lappend lefts $x0
        rect $layer $x0 $y_bottom $x1 $y_top
        set y_low [resistor_head $x0 $x1 $y_bottom -1]
        set y_high [resistor_head $x0 $x1 $y_top 1]

        # Marker text that add_resistor_layers.py reads to put nSD over rhigh
        set xm [expr {$x0 + $width / 2.0}]
        set ym [expr {$oy + $length / 2.0}]
        box values [snap [expr {$xm - 0.05}]]um [snap [expr {$ym - 0.05}]]um [snap [expr {$xm + 0.05}]]um [snap [expr {$ym + 0.05}]]um
        label achlay_$kind c $layer
    }

    # series joins in metal1, alternating top and bottom
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set left [lindex $lefts [expr {$dummies + $segment}]]
        set right [expr {[lindex $lefts [expr {$dummies + $segment + 1}]] + $width}]
        set y [expr {$segment % 2 ? $y_low : $y_high}]
        rect m1 [expr {$left + 0.02}] [expr {$y - 0.13}] [expr {$right - 0.02}] [expr {$y + 0.13}]
    }

    # ends up to metal2 pads
    set x_a [expr {[lindex $lefts $dummies] + $width / 2.0}]
    set y_a $y_low
    set x_b [expr {[lindex $lefts [expr {$dummies + $segments - 1}]] + $width / 2.0}]
    set y_b [expr {$segments % 2 ? $y_high : $y_low}]
    via via1 $x_a $y_a
    via via1 $x_b $y_b
    set pins [list \
        [list $end_a m2 [expr {$x_a - 0.25}] [expr {$y_a - 0.15}] [expr {$x_a + 0.25}] [expr {$y_a + 0.15}]] \
        [list $end_b m2 [expr {$x_b - 0.25}] [expr {$y_b - 0.15}] [expr {$x_b + 0.25}] [expr {$y_b + 0.15}]]]

    # EXTBlock as one box over the whole block through Magic's mask hints,
    # because Magic writes none for rhigh and rppd by itself
    set bx0 $ox
    set bx1 [expr {[lindex $lefts end] + $width}]
    set by0 [expr {$oy - $head_length}]
    set by1 [expr {$oy + $length + $head_length}]
    set hint [list [snap [expr {$bx0 - $implant_margin}]] [snap [expr {$by0 - $implant_margin}]] \
        [snap [expr {$bx1 + $implant_margin}]] [snap [expr {$by1 + $implant_margin}]]]
    # Magic 8.3 does not read mask hints back, so every box of this cell is
    # kept here and the whole list written again.
    variable extblock_hints
    set cell [cellname list self]
    dict lappend extblock_hints $cell {*}$hint
    set units_before [units]
    units microns
    property MASKHINTS_EXTBLOCK [dict get $extblock_hints $cell]
    units {*}$units_before

    # Guard ring 1 um clear of the poly, so that its pSD stays 0.31 um from
    # EXTBlock; an ntap ring's NWell reaches 0.62 um inward and gets 1.3 um.
    if {$ring ne "none"} {
        set gap [expr {$ring eq "ntap" ? 1.3 : 1.0}]
        set inner [list [expr {$bx0 - $gap}] [expr {$by0 - $gap}] [expr {$bx1 + $gap}] [expr {$by1 + $gap}]]
        set drawn [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type $ring net $ring_net box $inner]]]
        lappend pins [list $ring_net m1 {*}[dict get $drawn pin]]
    }

    # dummy heads joined on each side and run out to the ring
    if {$dummies > 0 && $tie eq "ring"} {
        set left_end [expr {[lindex $lefts [expr {$dummies - 1}]] + $width - 0.02}]
        set right_start [expr {[lindex $lefts [expr {$dummies + $segments}]] + 0.02}]
        foreach y [list $y_low $y_high] {
            rect m1 [expr {[lindex $inner 0] - 0.3}] [expr {$y - 0.13}] $left_end [expr {$y + 0.13}]
            rect m1 $right_start [expr {$y - 0.13}] [expr {[lindex $inner 2] + 0.3}] [expr {$y + 0.13}]
        }
    }
    return $pins
}
