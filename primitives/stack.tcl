# One sg13_hv_nmos or sg13_hv_pmos of gates in series, folded into rows

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mos.tcl]

proc achlay::stack_defaults {} {
    return {
        device hv_pmos
        w 1.0
        l 1.0
        stack 2
        rows 1
        source S
        drain D
        gate G
        well ""
        ring ptap
        ring_net VSS
    }
}

# CHECK

proc achlay::stack_check {params} {
    check_keys stack $params [stack_defaults] {source drain gate ring_net}
    variable mos_limits
    require $params {device w l stack rows source drain gate well ring ring_net}
    set device [dict get $params device]
    if {![dict exists $mos_limits $device]} {
        error "device: '$device' is not hv_nmos or hv_pmos"
    }
    set limits [dict get $mos_limits $device]
    foreach key {w l} {
        set value [positive_number $params $key]
        if {$value < [dict get $limits ${key}min] || $value > [dict get $limits ${key}max]} {
            error "$key: $value um is outside the $device model range [dict get $limits ${key}min] to [dict get $limits ${key}max] um"
        }
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "$key: $value um is off the 0.005 um grid"
        }
    }
    set stack [positive_integer $params stack]
    set rows [positive_integer $params rows]
    if {$stack % $rows} {
        error "rows: $stack gates do not split evenly into $rows rows"
    }
    if {[dict get $params source] eq [dict get $params drain]} {
        error "drain: the drain is the source [dict get $params source]"
    }
    if {$device eq "hv_nmos" && [dict get $params well] ne ""} {
        error "well: hv_nmos sits in the substrate and takes no well net"
    }
    if {[dict get $params ring] ni {ptap ntap none}} {
        error "ring: '[dict get $params ring]' is not ptap, ntap or none"
    }
    if {[dict get $params ring] eq "ntap" && $device eq "hv_nmos"} {
        error "ring: an ntap ring would put its NWell over the hv_nmos rows"
    }
    return [expr {$stack / $rows}]
}

# DRAW

# Row 0 runs left to right from the source, row 1 right to left, and so on;
# the rows are joined in Metal1 at alternate ends.
proc achlay::stack_draw {params} {
    variable strip
    variable cut
    variable extent
    set per_row [stack_check $params]

    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set rows [dict get $params rows]
    if {$device eq "hv_nmos"} {
        set diff hvndiff
        set fet hvnfet
        set diffcont hvndc
    } else {
        set diff hvpdiff
        set fet hvpfet
        set diffcont hvpdc
    }
    set pitch [expr {$w + 1.14}]
    set length [expr {$strip + $per_row * ($l + $strip)}]
    set gate_x -1.60
    set gate_pads {}
    set pins {}

    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {-$row * $pitch}]
        rect $diff 0 $y0 $length [expr {$y0 + $w}]
        for {set gate 0} {$gate < $per_row} {incr gate} {
            set gx0 [expr {$strip + $gate * ($l + $strip)}]
            rect $fet $gx0 $y0 [expr {$gx0 + $l}] [expr {$y0 + $w}]
            rect poly $gx0 [expr {$y0 - 0.18}] [expr {$gx0 + $l}] $y0
            rect poly $gx0 [expr {$y0 + $w}] [expr {$gx0 + $l}] [expr {$y0 + $w + 0.66}]
        }
        rect poly $gate_x [expr {$y0 + $w + 0.36}] $length [expr {$y0 + $w + 0.66}]
        lappend gate_pads [expr {$y0 + $w + 0.51}]

        # end contacts
        foreach xc [list [expr {$strip / 2.0}] [expr {$length - $strip / 2.0}]] {
            rect $diffcont [expr {$xc - $cut / 2}] [expr {$y0 + 0.07}] [expr {$xc + $cut / 2}] [expr {$y0 + $w - 0.07}]
            rect m1 [expr {$xc - 0.15}] [expr {$y0 + 0.02}] [expr {$xc + 0.15}] [expr {$y0 + $w - 0.02}]
        }
    }

    # joins between rows
    for {set row 0} {$row < $rows - 1} {incr row} {
        set xc [expr {$row % 2 ? $strip / 2.0 : $length - $strip / 2.0}]
        set y_low [expr {-($row + 1) * $pitch + 0.02}]
        set y_high [expr {-$row * $pitch + $w - 0.02}]
        rect m1 [expr {$xc - 0.15}] $y_low [expr {$xc + 0.15}] $y_high
    }

    # source and drain up to Metal2 pads
    set ends [list [dict get $params source] [expr {$strip / 2.0}] [expr {$w / 2.0}]]
    set last [expr {-($rows - 1) * $pitch + $w / 2.0}]
    lappend ends [dict get $params drain] [expr {($rows - 1) % 2 ? $strip / 2.0 : $length - $strip / 2.0}] $last
    foreach {net xc yc} $ends {
        via via1 $xc $yc
        if {$net eq [dict get $params drain] && $rows % 2 == 0} {
            # With an even number of rows the drain ends under the source.
            # Its pad moves right, so each can be met in a straight line.
            rect m2 $xc [expr {$yc - 0.15}] [expr {$xc + 1.55}] [expr {$yc + 0.15}]
            set xc [expr {$xc + 1.30}]
        }
        lappend pins [list $net m2 [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]]
    }

    # gate column in Metal2 on the left
    set low [lindex [lsort -real $gate_pads] 0]
    set high [lindex [lsort -real $gate_pads] end]
    foreach yp $gate_pads {
        rect pc [expr {$gate_x + 0.07}] [expr {$yp - 0.08}] [expr {$gate_x + 0.33}] [expr {$yp + 0.08}]
        via via1 [expr {$gate_x + 0.20}] $yp
    }
    rect m2 [expr {$gate_x + 0.05}] [expr {$low - 0.45}] [expr {$gate_x + 0.35}] [expr {$high + 0.45}]
    lappend pins [list [dict get $params gate] m2 [expr {$gate_x + 0.05}] [expr {$low - 0.45}] [expr {$gate_x + 0.35}] [expr {$high + 0.45}]]

    # NWell with its n-tap under the last row
    if {$device eq "hv_pmos"} {
        set well [dict get $params well]
        if {$well eq ""} {
            set well [dict get $params source]
        }
        set tap_top [expr {-($rows - 1) * $pitch - 0.90}]
        set tap_bottom [expr {$tap_top - 1.00}]
        rect nwell -0.62 [expr {$tap_bottom - 0.62}] [expr {$length + 0.62}] [expr {$w + 0.62}]
        rect hvnsd 0 $tap_bottom $length $tap_top
        rect hvnsc 0.22 [expr {$tap_bottom + 0.42}] [expr {$length - 0.22}] [expr {$tap_top - 0.42}]
        rect m1 0 [expr {$tap_bottom + 0.20}] $length [expr {$tap_top - 0.20}]
        set yt [expr {($tap_bottom + $tap_top) / 2.0}]
        # under the source, so both are met on one line
        set xt [expr {$strip / 2.0}]
        via via1 $xt $yt
        lappend pins [list $well m2 [expr {$xt - 0.25}] [expr {$yt - 0.15}] [expr {$xt + 0.25}] [expr {$yt + 0.15}]]
    }

    if {[dict get $params ring] ne "none"} {
        set gap [expr {$device eq "hv_pmos" ? 1.0 : 0.6}]
        lassign $extent cx0 cy0 cx1 cy1
        set type [dict get $params ring]
        set ring [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type $type net [dict get $params ring_net] \
            box [list [expr {$cx0 - $gap}] [expr {$cy0 - $gap}] [expr {$cx1 + $gap}] [expr {$cy1 + $gap}]]]]]
        if {$type eq "ntap"} {
            lassign [dict get $ring box] rx0 ry0 rx1 ry1
            rect nwell [expr {$rx0 - 0.62}] [expr {$ry0 - 0.62}] [expr {$rx1 + 0.62}] [expr {$ry1 + 0.62}]
        }
        lappend pins [list [dict get $params ring_net] m1 {*}[dict get $ring pin]]
    }
    return $pins
}
