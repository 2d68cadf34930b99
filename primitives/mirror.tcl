# Cascoded current mirror array generator

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mos.tcl]

proc achlay::mirror_array_defaults {} {
    return {
        device hv_pmos
        w 2.0
        l 5.0
        fingers 4
        pattern "DBBCCAAEED/DEEAACCBBD"
        cascode_w 2.0
        cascode_l 2.0
        cascode_pattern "DBBCCEED DAAAAD DEECCBBD"
        legs {A IN B OUT C OUT E OUT}
        input IN
        source VDD
        cascode_gate VC
        ring ntap
        ring_net VDD
    }
}

# Net between the mirror device and the cascode of one leg
proc achlay::mirror_array_mid {leg} {
    return "mid_$leg"
}

# Legs in the order they are first named
proc achlay::mirror_array_legs {params} {
    set legs {}
    dict for {letter net} [dict get $params legs] {
        if {$net ni $legs} {
            lappend legs $net
        }
    }
    return $legs
}

# The MOS array check names its own keys in its messages. They are renamed
# to this generator's keys.
proc achlay::mirror_array_row_check {params names} {
    if {[catch {mos_array_check $params} result]} {
        if {[regexp {^(\w+): (.*)$} $result -> key rest] && [dict exists $names $key]} {
            error "[dict get $names $key]: $rest"
        }
        error $result
    }
    return $result
}

proc achlay::mirror_array_mos {params} {
    set drains {}
    dict for {letter net} [dict get $params legs] {
        dict set drains $letter [mirror_array_mid $net]
    }
    return [dict create \
        device [dict get $params device] \
        w [dict get $params w] l [dict get $params l] \
        fingers [dict get $params fingers] stack 1 multiplier 1 \
        pattern [dict get $params pattern] \
        source [dict get $params source] gate [dict get $params input] \
        drains $drains wells {} ring none ring_net [dict get $params ring_net]]
}

proc achlay::mirror_array_cascode {params} {
    return [dict create \
        device [dict get $params device] \
        w [dict get $params cascode_w] l [dict get $params cascode_l] \
        fingers [dict get $params fingers] stack 1 multiplier 1 \
        pattern [dict get $params cascode_pattern] \
        source [dict get $params source] gate [dict get $params cascode_gate] \
        drains [dict get $params legs] wells {} ring none ring_net [dict get $params ring_net]]
}

# CHECK

proc achlay::mirror_array_check {params} {
    check_keys mirror_array $params [mirror_array_defaults] {input source cascode_gate ring_net} {legs}
    require $params {device w l fingers pattern cascode_w cascode_l cascode_pattern legs input source cascode_gate ring ring_net}

    set device [dict get $params device]
    if {$device ni {hv_nmos hv_pmos}} {
        error "device: '$device' is not hv_nmos or hv_pmos"
    }

    # nets
    set legs_value [dict get $params legs]
    if {[catch {dict size $legs_value}] || [dict size $legs_value] == 0} {
        error "legs: '$legs_value' is not a list of letters and their nets"
    }
    dict for {letter net} $legs_value {
        if {![string match {[A-Z]} $letter] || $letter eq "D"} {
            error "legs: '$letter' is not a device letter (A to Z, D is a dummy)"
        }
    }
    set legs [mirror_array_legs $params]
    set source [dict get $params source]
    set cascode_gate [dict get $params cascode_gate]
    set input [dict get $params input]
    if {$source eq $cascode_gate} {
        error "cascode_gate: $cascode_gate is also the source"
    }
    foreach net $legs {
        if {$net eq $source || $net eq $cascode_gate} {
            error "legs: the leg $net is the source or the cascode gate"
        }
        if {[mirror_array_mid $net] in [concat $legs [list $source $cascode_gate [dict get $params ring_net]]]} {
            error "legs: [mirror_array_mid $net] is the generator's own name for the node under the cascode of $net"
        }
    }
    if {$input ni $legs} {
        error "input: $input is not one of the legs ([join $legs {, }])"
    }
    if {[llength $legs] < 2} {
        error "legs: a mirror needs an output leg besides the input $input"
    }

    # sizes, centroid and orientation from the MOS array check
    foreach key {pattern cascode_pattern} {
        foreach letter [lsort -unique [split [string map {/ "" " " "" D ""} [dict get $params $key]] ""]] {
            if {[string match {[A-Z]} $letter] && ![dict exists $legs_value $letter]} {
                error "legs: no leg for $letter of the $key"
            }
        }
    }
    set mirror [mirror_array_row_check [mirror_array_mos $params] {pattern pattern w w l l fingers fingers}]
    if {[string first / [dict get $params cascode_pattern]] >= 0} {
        error "cascode_pattern: the cascodes take one row, \"[dict get $params cascode_pattern]\" has more"
    }
    set cascode [mirror_array_row_check [mirror_array_cascode $params] \
        {pattern cascode_pattern w cascode_w l cascode_l fingers cascode_pattern}]
    foreach letter [dict keys $legs_value] {
        foreach {key plan} [list pattern $mirror cascode_pattern $cascode] {
            if {![dict exists [dict get $plan count] $letter]} {
                error "$key: [dict get $params $key] has no $letter, which legs names"
            }
        }
    }

    # one leg to a cascode island, so its source strips are one node
    foreach island [dict get $cascode islands] {
        set nets {}
        foreach letter [split [dict get $island letters] ""] {
            if {$letter ne "D" && [dict get $legs_value $letter] ni $nets} {
                lappend nets [dict get $legs_value $letter]
            }
        }
        if {[llength $nets] > 1} {
            error "cascode_pattern: \"[dict get $island letters]\" joins the legs [join $nets { and }] on one diffusion"
        }
        if {[llength $nets] == 0} {
            error "cascode_pattern: \"[dict get $island letters]\" holds only dummies, which have no node to sit on"
        }
    }

    set ring [dict get $params ring]
    if {$ring ni {ptap ntap none}} {
        error "ring: '$ring' is not ptap, ntap or none"
    }
    if {$ring eq "ntap" && $device eq "hv_nmos"} {
        error "ring: an ntap ring would put its NWell over the hv_nmos rows"
    }
    if {$ring eq "ntap" && [dict get $params ring_net] ne $source} {
        error "ring_net: an ntap ring shares the NWell of the hv_pmos rows, so it must be on the source $source"
    }
    return [dict create mirror $mirror cascode $cascode]
}

# DRAW

proc achlay::mirror_array_draw {params} {
    variable strip
    variable metal_strip
    variable cut
    variable extent
    set plans [mirror_array_check $params]

    set device [dict get $params device]
    set source [dict get $params source]
    set legs [mirror_array_legs $params]
    set leg_of [dict get $params legs]
    if {$device eq "hv_nmos"} {
        set diff hvndiff
        set fet hvnfet
        set diffcont hvndc
    } else {
        set diff hvpdiff
        set fet hvpfet
        set diffcont hvpdc
    }

    # mirror rows
    set mirror_pins [mos_array_draw [mirror_array_mos $params]]
    set mirror_top [lindex $extent 3]
    foreach pin $mirror_pins {
        dict set column [lindex $pin 0] [lrange $pin 1 end]
    }

    # cascode row with node tracks below and leg buses above
    set w [dict get $params cascode_w]
    set l [dict get $params cascode_l]
    set count [llength $legs]
    set track_y [dict create]
    set bus_y [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set leg [lindex $legs $index]
        dict set track_y $leg [expr {$mirror_top + 0.6 + ($count - 1 - $index) * 0.6}]
    }
    set y0 [expr {[dict get $track_y [lindex $legs 0]] + 1.10}]
    for {set index 0} {$index < $count} {incr index} {
        dict set bus_y [lindex $legs $index] [expr {$y0 + $w + 1.01 + $index * 0.6}]
    }
    set bar_bottom [expr {$y0 + $w + 0.36}]
    set bar_top [expr {$y0 + $w + 0.66}]
    set pitch [expr {$l + $strip}]
    set island_gap 1.00
    set gate_x [expr {[lindex [dict get $column [dict get $params input]] 1] - 1.65}]

    set x 0.0
    set row_right 0.0
    foreach island [dict get $plans cascode islands] {
        set letters [dict get $island letters]
        set strips [dict get $island strips]
        set x0 $x
        set x1 [expr {$x0 + $strip + [string length $letters] * $pitch}]
        set x [expr {$x1 + $island_gap}]
        set row_right $x1
        set leg ""
        foreach letter [split $letters ""] {
            if {$letter ne "D"} {
                set leg [dict get $leg_of $letter]
            }
        }

        # diffusion and gates, each dummy gate on its island's source bar
        rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
        for {set gate 0} {$gate < [string length $letters]} {incr gate} {
            set gx0 [expr {$x0 + $strip + $gate * $pitch}]
            set gx1 [expr {$gx0 + $l}]
            rect $fet $gx0 $y0 $gx1 [expr {$y0 + $w}]
            if {[string index $letters $gate] eq "D"} {
                rect poly $gx0 [expr {$y0 - 0.48}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 [expr {$y0 + $w + 0.18}]
                rect pc [expr {$gx0 + 0.07}] [expr {$y0 - 0.41}] [expr {$gx1 - 0.07}] [expr {$y0 - 0.25}]
            } else {
                rect poly $gx0 [expr {$y0 - 0.18}] $gx1 $y0
                rect poly $gx0 [expr {$y0 + $w}] $gx1 $bar_top
            }
        }
        rect poly $gate_x $bar_bottom $x1 $bar_top
        rect m1 $x0 [expr {$y0 - 0.46}] $x1 [expr {$y0 - 0.20}]

        # source strips down to the node track, drain strips up to the leg bus
        for {set s 0} {$s < [llength $strips]} {incr s} {
            set xc [expr {$x0 + $s * $pitch + $strip / 2.0}]
            rect $diffcont [expr {$xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
            if {[lindex $strips $s] eq "S"} {
                set yt [dict get $track_y $leg]
                rect m1 [expr {$xc - $metal_strip / 2}] [expr {$yt - 0.15}] [expr {$xc + $metal_strip / 2}] [expr {$y0 + $w - 0.02}]
                via via1 $xc $yt
            } else {
                set yb [dict get $bus_y [dict get $leg_of [lindex $strips $s]]]
                rect m1 [expr {$xc - $metal_strip / 2}] [expr {$y0 + 0.02}] [expr {$xc + $metal_strip / 2}] [expr {$yb + 0.15}]
                via via1 $xc $yb
            }
        }
    }

    # node tracks into the mirror's drain columns, each labelled but no port
    foreach leg $legs {
        lassign [dict get $column [mirror_array_mid $leg]] layer cx0 cy0 cx1 cy1
        set yt [dict get $track_y $leg]
        rect m2 0 [expr {$yt - 0.15}] [expr {max($cx1, $row_right)}] [expr {$yt + 0.15}]
        rect m3 $cx0 $cy0 $cx1 [expr {$yt + 0.45}]
        via via2 [expr {($cx0 + $cx1) / 2.0}] $yt
        box values [snap $cx0]um [snap $cy0]um [snap $cx1]um [snap [expr {$yt + 0.45}]]um
        label [mirror_array_mid $leg] c m3
    }

    # cascode gate column on the left
    set yg [expr {($bar_bottom + $bar_top) / 2.0}]
    rect pc [expr {$gate_x + 0.07}] [expr {$yg - 0.08}] [expr {$gate_x + 0.33}] [expr {$yg + 0.08}]
    via via1 [expr {$gate_x + 0.20}] $yg
    set gate_pin [list [dict get $params cascode_gate] m2 [expr {$gate_x + 0.05}] [expr {$yg - 0.45}] [expr {$gate_x + 0.35}] [expr {$yg + 0.45}]]
    rect {*}[lrange $gate_pin 1 end]

    # the input bus reaches the mirror gate column
    set input [dict get $params input]
    lassign [dict get $column $input] layer gx0 gy0 gx1 gy1
    set yb [dict get $bus_y $input]
    rect m2 $gx0 $gy1 $gx1 [expr {$yb + 0.15}]
    rect m2 $gx0 [expr {$yb - 0.15}] 0 [expr {$yb + 0.15}]

    # leg columns on the right
    set pins [list [concat $source [dict get $column $source]] $gate_pin]
    set x [expr {[lindex $extent 2] + 0.60}]
    foreach leg $legs {
        set yb [dict get $bus_y $leg]
        rect m2 0 [expr {$yb - 0.15}] [expr {$x + 0.40}] [expr {$yb + 0.15}]
        via via2 [expr {$x + 0.20}] $yb
        rect m3 $x [expr {$yb - 0.45}] [expr {$x + 0.40}] [expr {$yb + 0.45}]
        lappend pins [list $leg m3 $x [expr {$yb - 0.45}] [expr {$x + 0.40}] [expr {$yb + 0.45}]]
        set x [expr {$x + 0.90}]
    }

    # A ring on the source net is joined to it in metal, not only through the well.
    set ring [dict get $params ring]
    set strap [expr {$ring ne "none" && [dict get $params ring_net] eq $source}]
    if {$strap} {
        lassign [dict get $column $source] layer sx0 sy0 sx1 sy1
        set strap_x [expr {($sx0 + $sx1) / 2.0}]
        set strap_y [expr {$sy0 - 0.30}]
        rect m3 $sx0 [expr {$strap_y - 0.15}] $sx1 $sy0
        via via2 $strap_x $strap_y
        via via1 $strap_x $strap_y
    }

    # one NWell under a PMOS array, then the ring
    set core $extent
    lassign $core cx0 cy0 cx1 cy1
    if {$device eq "hv_pmos"} {
        rect nwell $cx0 $cy0 $cx1 $cy1
    }
    if {$ring ne "none"} {
        set gap [expr {$device eq "hv_pmos" ? 1.0 : 0.6}]
        set drawn [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type $ring net [dict get $params ring_net] \
            box [list [expr {$cx0 - $gap}] [expr {$cy0 - $gap}] [expr {$cx1 + $gap}] [expr {$cy1 + $gap}]]]]]
        if {$ring eq "ntap"} {
            lassign [dict get $drawn box] rx0 ry0 rx1 ry1
            rect nwell [expr {$rx0 - 0.62}] [expr {$ry0 - 0.62}] [expr {$rx1 + 0.62}] [expr {$ry1 + 0.62}]
        }
        if {$strap} {
            lassign [dict get $drawn box] rx0 ry0 rx1 ry1
            rect m1 [expr {$strap_x - 0.25}] [expr {$strap_y - 0.15}] [expr {$rx1 - 0.30}] [expr {$strap_y + 0.15}]
        }
        if {[dict get $params ring_net] ni [lmap pin $pins {lindex $pin 0}]} {
            lappend pins [list [dict get $params ring_net] m1 {*}[dict get $drawn pin]]
        }
    }
    return $pins
}
