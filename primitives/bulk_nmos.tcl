# Bulk-drive sg13_hv_nmos in isolated p-wells, each p-well and each isolation a net

source [file join [file dirname [info script]] draw.tcl]

namespace eval achlay {
    # Isolation geometry in um. The NWell keeps 0.62 from Activ in the p-well
    # (NW.d1, NW.f1) and around its n-tap (NW.e1), and is 0.62 wide between
    # two p-wells (NW.a, nmosi.d). nBuLay reaches 1.24 past Activ (nmosi.b),
    # ends 0.40 inside the NWell's edge, and two nets' nBuLays keep 3.2 apart
    # (NBL.c).
    variable bulk_geometry {
        well_space 0.62
        divider 0.62
        ring_width 1.02
        buried_inset 0.40
        region_gap 2.40
        tap_width 0.50
        tap_gap 0.50
        iso_tap_length 1.50
        track_pitch 0.60
    }
}

proc achlay::bulk_nmos_defaults {} {
    return {
        w 1.0
        l 1.0
        fingers 2
        pattern ""
        source SOURCE
        gate G
        drains {A DRAIN}
        wells {A WELL}
        isolations {A ISO}
        bus_gap 0.30
        ring ptap
        ring_net VSS
    }
}

# CHECK

proc achlay::bulk_nmos_letter_nets {params key letters fallback} {
    set values [dict get $params $key]
    if {[catch {dict size $values}]} {
        error "$key: '$values' is not a list of letters and nets"
    }
    dict for {letter net} $values {
        if {$letter ni $letters} {
            error "$key: $letter is not a device of the pattern"
        }
    }
    set nets [dict create]
    foreach letter $letters {
        if {[dict exists $values $letter]} {
            dict set nets $letter [dict get $values $letter]
        } elseif {$fallback ne ""} {
            dict set nets $letter $fallback
        } else {
            error "$key: no net for $letter"
        }
    }
    return $nets
}

proc achlay::bulk_nmos_check {params} {
    check_keys bulk_nmos $params [bulk_nmos_defaults] {source gate ring_net} {drains wells isolations}
    variable bulk_geometry
    require $params {w l fingers pattern source gate drains wells isolations bus_gap ring ring_net}
    bus_gap_check $params

    # sizes, pattern and drains as the MOS array takes them
    set array [dict create device hv_nmos stack 1 multiplier 1 wells {} ring none]
    foreach key {w l fingers pattern source gate drains ring_net} {
        dict set array $key [dict get $params $key]
    }
    set plan [mos_array_check $array]
    set letters [lsort [dict keys [dict get $plan count]]]

    set wells [bulk_nmos_letter_nets $params wells $letters [dict get $params source]]
    set isolations [bulk_nmos_letter_nets $params isolations $letters ""]

    set gate [dict get $params gate]
    set ring [dict get $params ring]
    if {$ring ni {ptap ntap}} {
        error "ring: '$ring' is not ptap or ntap"
    }
    foreach letter $letters {
        set well [dict get $wells $letter]
        set isolation [dict get $isolations $letter]
        if {$well eq $gate} {
            error "wells: the p-well of $letter is on the gate net $gate"
        }
        if {$isolation eq $well} {
            error "isolations: $letter has its isolation on its own p-well net $well"
        }
        if {$isolation eq $gate || $isolation eq [dict get $params source]} {
            error "isolations: $letter has its isolation on $isolation, which is the source or gate"
        }
        if {$isolation in [dict values [dict get $params drains]]} {
            error "isolations: $letter has its isolation on the drain net $isolation"
        }
        if {$ring eq "ptap" && $isolation eq [dict get $params ring_net]} {
            error "isolations: $letter has its isolation on $isolation, the p-tap ring's net"
        }
    }

    # one p-well net and one isolation net on each diffusion
    foreach island [dict get $plan islands] {
        if {[string map {D ""} [dict get $island letters]] eq ""} {
            error "pattern: \"[dict get $island letters]\" holds only dummies, so its p-well has no net"
        }
        foreach {key nets} [list wells $wells isolations $isolations] {
            set found {}
            foreach letter [split [dict get $island letters] ""] {
                if {$letter ne "D" && [dict get $nets $letter] ni $found} {
                    lappend found [dict get $nets $letter]
                }
            }
            if {[llength $found] > 1} {
                error "$key: \"[dict get $island letters]\" mixes [join $found { and }] on one diffusion"
            }
        }
    }

    # the p-well nets other than the source cross the rows on tracks within W
    set foreign {}
    foreach letter $letters {
        set net [dict get $wells $letter]
        if {$net ne [dict get $params source] && $net ni $foreign} {
            lappend foreign $net
        }
    }
    set pitch [dict get $bulk_geometry track_pitch]
    set least [expr {$pitch * ([llength $foreign] - 1) + 0.30}]
    if {[dict get $params w] < $least - 1e-9} {
        error "wells: [llength $foreign] p-well nets besides the source need w of at least [format %.2f $least] um"
    }

    dict set plan wells $wells
    dict set plan isolations $isolations
    dict set plan foreign_wells $foreign
    return $plan
}

# DRAW

proc achlay::bulk_nmos_draw {params} {
    variable strip
    variable metal_strip
    variable cut
    variable bulk_geometry
    set plan [bulk_nmos_check $params]
    dict with bulk_geometry {}

    set w [dict get $params w]
    set l [dict get $params l]
    set source [dict get $params source]
    set gate [dict get $params gate]
    set drains [dict get $params drains]
    set wells [dict get $plan wells]
    set isolations [dict get $plan isolations]
    set foreign_wells [dict get $plan foreign_wells]
    set finger_pitch [expr {$l + $strip}]

    # a narrow tap grows sideways to keep its pSD above 0.25 um2 (pSD.k)
    set tap_width [expr {max($tap_width, ceil((0.27 / ($w + 0.06) - 0.06) / 0.005) * 0.005)}]

    # nets of the columns on the right
    set drain_nets {}
    set isolation_nets {}
    foreach letter [lsort [dict keys [dict get $plan count]]] {
        set net [dict get $drains $letter]
        if {$net ni $drain_nets} {
            lappend drain_nets $net
        }
        set net [dict get $isolations $letter]
        if {$net ni $isolation_nets} {
            lappend isolation_nets $net
        }
    }
    set column_nets [concat $drain_nets $foreign_wells $isolation_nets [list $source]]

    # vertical layout of one row, relative to the diffusion's bottom edge
    # The gate bar lies on the NWell, not on the p-well, to keep it off the
    # well's capacitance.
    set hole_bottom [expr {-$well_space}]
    set hole_top [expr {$w + $well_space}]
    set poly_bar_bottom $hole_top
    set poly_bar_top [expr {$hole_top + 0.30}]
    set bus_base [expr {$poly_bar_top + 0.20}]
    set bus_pitch [expr {0.30 + [dict get $params bus_gap]}]
    set bus_top [expr {$bus_base + $bus_pitch * [llength $drain_nets] - 0.30}]
    set iso_tap_top [expr {$hole_bottom - $well_space}]
    set iso_tap_bottom [expr {$iso_tap_top - $tap_width}]
    set iso_track [expr {($iso_tap_top + $iso_tap_bottom) / 2.0}]
    set bump_bottom [expr {$iso_tap_bottom - $well_space}]
    set row_bottom [expr {min($bump_bottom, $iso_track - $track_pitch * ([llength $isolation_nets] - 1) - 0.15)}]
    set row_top [expr {max($bus_top, $hole_top + $ring_width)}]
    set row_pitch [expr {$row_top - $row_bottom + $region_gap}]
    set well_tracks [dict create]
    set index 0
    foreach net $foreign_wells {
        dict set well_tracks $net [expr {$w / 2.0 + ($index - ([llength $foreign_wells] - 1) / 2.0) * $track_pitch}]
        incr index
    }

    # horizontal place of each island and isolation region; a region is a run
    # of islands on one isolation net, with an NWell divider between p-wells
    set nrows [dict get $plan rows]
    set placed {}
    set regions {}
    set right 0.0
    set last_row -1
    foreach island [dict get $plan islands] {
        set letters [dict get $island letters]
        set letter [string index [string map {D ""} $letters] 0]
        set isolation [dict get $isolations $letter]
        dict set island well [dict get $wells $letter]
        dict set island isolation $isolation
        set row [dict get $island row]
        if {$row != $last_row} {
            set hole_x0 $ring_width
            lappend regions [dict create row $row net $isolation x0 0.0 islands {}]
            set last_row $row
        } elseif {[dict get [lindex $regions end] net] ne $isolation} {
            set region_end [expr {$hole_x0 - $divider + $ring_width}]
            set hole_x0 [expr {$region_end + $region_gap + $ring_width}]
            lappend regions [dict create row $row net $isolation x0 [expr {$region_end + $region_gap}] islands {}]
        }
        dict set island hole_x0 $hole_x0
        dict set island x0 [expr {$hole_x0 + $well_space}]
        set x1 [expr {[dict get $island x0] + $strip + [string length $letters] * $finger_pitch}]
        dict set island x1 $x1
        dict set island tap_x0 [expr {$x1 + $tap_gap}]
        set hole_x1 [expr {$x1 + $tap_gap + $tap_width + $well_space}]
        dict set island hole_x1 $hole_x1
        set hole_x0 [expr {$hole_x1 + $divider}]
        lappend placed $island
        set region [lindex $regions end]
        dict lappend region islands $island
        dict set region x1 [expr {$hole_x1 + $ring_width}]
        lset regions end $region
        set right [expr {max($right, [dict get $region x1])}]
    }

    set gate_column_x [expr {-1.40}]
    set column_x0 [expr {$right + 1.0}]
    set column_pitch 0.90
    set column_width 0.40
    set column_x [dict create]
    set index 0
    foreach net $column_nets {
        dict set column_x $net [expr {$column_x0 + $index * $column_pitch}]
        incr index
    }
    set stubs [dict create]
    set gate_pads {}
    set pins {}

    # isolation: nBuLay, NWell with a p-well hole for each island, n-tap below
    foreach region $regions {
        set y0 [expr {($nrows - 1 - [dict get $region row]) * $row_pitch}]
        set x0 [dict get $region x0]
        set x1 [dict get $region x1]
        set net [dict get $region net]
        rect dnwell [expr {$x0 + $buried_inset}] [expr {$y0 + $hole_bottom - $ring_width + $buried_inset}] \
            [expr {$x1 - $buried_inset}] [expr {$y0 + $hole_top + $ring_width - $buried_inset}]
        rect nwell $x0 [expr {$y0 + $hole_bottom - $ring_width}] $x1 [expr {$y0 + $hole_top + $ring_width}]
        foreach island [dict get $region islands] {
            box values [snap [dict get $island hole_x0]]um [snap [expr {$y0 + $hole_bottom}]]um \
                [snap [dict get $island hole_x1]]um [snap [expr {$y0 + $hole_top}]]um
            erase nwell
            paint pwell
        }

        set tx1 [expr {$x1 - $ring_width - $well_space}]
        set tx0 [expr {$tx1 - $iso_tap_length}]
        rect nwell [expr {$tx0 - $well_space}] [expr {$y0 + $bump_bottom}] [expr {$tx1 + $well_space}] [expr {$y0 + $hole_bottom - $ring_width}]
        rect hvnsd $tx0 [expr {$y0 + $iso_tap_bottom}] $tx1 [expr {$y0 + $iso_tap_top}]
        rect hvnsc [expr {$tx0 + 0.12}] [expr {$y0 + $iso_track - $cut / 2}] [expr {$tx1 - 0.12}] [expr {$y0 + $iso_track + $cut / 2}]
        rect m1 $tx0 [expr {$y0 + $iso_track - 0.15}] $tx1 [expr {$y0 + $iso_track + 0.15}]
        set track [expr {$y0 + $iso_track - [lsearch $isolation_nets $net] * $track_pitch}]
        set xv [expr {$tx1 - 0.25}]
        rect m1 [expr {$xv - 0.15}] [expr {$track - 0.15}] [expr {$xv + 0.15}] [expr {$y0 + $iso_track + 0.15}]
        via via1 $xv $track
        rect m2 [expr {$xv - 0.25}] [expr {$track - 0.15}] [expr {[dict get $column_x $net] + $column_width}] [expr {$track + 0.15}]
        dict lappend stubs $net [list $xv $track m2]
    }

    foreach island $placed {
        set y0 [expr {($nrows - 1 - [dict get $island row]) * $row_pitch}]
        set x0 [dict get $island x0]
        set x1 [dict get $island x1]
        set letters [dict get $island letters]
        set strips [dict get $island strips]
        set well [dict get $island well]

        # diffusion and gates
        rect hvndiff $x0 $y0 $x1 [expr {$y0 + $w}]
        for {set g 0} {$g < [string length $letters]} {incr g} {
            set gx0 [expr {$x0 + $strip + $g * $finger_pitch}]
            set gx1 [expr {$gx0 + $l}]
            rect hvnfet $gx0 $y0 $gx1 [expr {$y0 + $w}]
            if {[string index $letters $g] eq "D"} {
                # dummy gate to the source bar below
                rect poly $gx0 [expr {$y0 - 0.48}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 [expr {$y0 + $w + 0.18}]
                rect pc [expr {$gx0 + 0.07}] [expr {$y0 - 0.41}] [expr {$gx1 - 0.07}] [expr {$y0 - 0.25}]
            } else {
                rect poly $gx0 [expr {$y0 - 0.18}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 [expr {$y0 + $poly_bar_top}]
            }
        }
        rect poly $gate_column_x [expr {$y0 + $poly_bar_bottom}] $x1 [expr {$y0 + $poly_bar_top}]
        lappend gate_pads [expr {$y0 + ($poly_bar_bottom + $poly_bar_top) / 2.0}]

        # p-well tap on the right of the diffusion, towards the columns
        set tap_x0 [dict get $island tap_x0]
        set tap_xc [expr {$tap_x0 + $tap_width / 2.0}]
        rect hvpsd $tap_x0 $y0 [expr {$tap_x0 + $tap_width}] [expr {$y0 + $w}]
        rect hvpsc [expr {$tap_xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$tap_xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
        if {$well eq $source} {
            rect m1 [expr {$tap_xc - $metal_strip / 2}] [expr {$y0 - 0.46}] [expr {$tap_xc + $metal_strip / 2}] [expr {$y0 + $w - 0.02}]
        } else {
            rect m1 [expr {$tap_xc - $metal_strip / 2}] [expr {$y0 + 0.02}] [expr {$tap_xc + $metal_strip / 2}] [expr {$y0 + $w - 0.02}]
            set track [expr {$y0 + [dict get $well_tracks $well]}]
            via via1 $tap_xc $track
            rect m2 [expr {$tap_xc - 0.25}] [expr {$track - 0.15}] [expr {[dict get $column_x $well] + $column_width}] [expr {$track + 0.15}]
            dict lappend stubs $well [list $tap_xc $track m2]
        }

        # source bar in metal1 under the row
        rect m1 $x0 [expr {$y0 - 0.46}] [expr {[dict get $column_x $source] + $column_width}] [expr {$y0 - 0.20}]
        dict lappend stubs $source [list $x1 [expr {$y0 - 0.33}] m1]

        # strips: contacts, metal1, vias to the drain buses
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set xc [expr {$x0 + $s * $finger_pitch + $strip / 2.0}]
            set owner [lindex $strips $s]
            rect hvndc [expr {$xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
            if {$owner eq "S"} {
                rect m1 [expr {$xc - $metal_strip / 2}] [expr {$y0 - 0.46}] [expr {$xc + $metal_strip / 2}] [expr {$y0 + $w - 0.02}]
            } else {
                set bus [lsearch $drain_nets [dict get $drains $owner]]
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
    }

    # columns in metal3 on the right
    foreach net $column_nets {
        set cx [expr {[dict get $column_x $net] + $column_width / 2.0}]
        set low ""
        set high ""
        foreach stub [dict get $stubs $net] {
            lassign $stub sx sy layer
            if {$layer eq "m1"} {
                via via1 $cx $sy
            }
            via via2 $cx $sy
            set low [expr {$low eq "" ? $sy : min($low, $sy)}]
            set high [expr {$high eq "" ? $sy : max($high, $sy)}]
        }
        set column [list [dict get $column_x $net] [expr {$low - 0.45}] [expr {[dict get $column_x $net] + $column_width}] [expr {$high + 0.45}]]
        rect m3 {*}$column
        lappend pins [list $net m3 {*}$column]
    }

    # gate column in metal2 on the left
    set gate_pads [lsort -real -unique $gate_pads]
    set low [lindex $gate_pads 0]
    set high [lindex $gate_pads end]
    foreach yp $gate_pads {
        rect pc [expr {$gate_column_x + 0.07}] [expr {$yp - 0.08}] [expr {$gate_column_x + 0.33}] [expr {$yp + 0.08}]
        via via1 [expr {$gate_column_x + 0.20}] $yp
    }
    set column [list [expr {$gate_column_x + 0.05}] [expr {$low - 0.45}] [expr {$gate_column_x + 0.35}] [expr {$high + 0.45}]]
    rect m2 {*}$column
    lappend pins [list $gate m2 {*}$column]

    # guard ring; an n-tap ring's NWell keeps NW.b1 and NBL.d from the isolation
    variable extent
    lassign $extent cx0 cy0 cx1 cy1
    set gap [expr {[dict get $params ring] eq "ntap" ? 2.50 : 0.70}]
    set ring_params [dict merge [guard_ring_defaults] [dict create type [dict get $params ring] net [dict get $params ring_net] \
        box [list [expr {$cx0 - $gap}] [expr {$cy0 - $gap}] [expr {$cx1 + $gap}] [expr {$cy1 + $gap}]]]]
    set drawn [guard_ring_draw $ring_params]
    lappend pins [list [dict get $params ring_net] m1 {*}[dict get $drawn pin]]
    return $pins
}
