# Guard ring generator: a closed tap ring around a box

source [file join [file dirname [info script]] draw.tcl]

proc achlay::guard_ring_defaults {} {
    return {
        type ptap
        net VSS
        box {0 0 10 10}
        width ""
    }
}

proc achlay::guard_ring_check {params} {
    check_keys guard_ring $params [guard_ring_defaults] {net}
    require $params {type net box width}
    set type [dict get $params type]
    if {$type ni {ptap ntap}} {
        error "type: '$type' is not ptap or ntap"
    }
    set box [dict get $params box]
    if {[llength $box] != 4} {
        error "box: '$box' is not four numbers x0 y0 x1 y1"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "box: '$value' is not a number"
        }
    }
    lassign $box x0 y0 x1 y1
    if {$x1 - $x0 < 1.0 || $y1 - $y0 < 1.0} {
        error "box: the inner box must be at least 1 um on each side"
    }
    set width [dict get $params width]
    set least [expr {$type eq "ntap" ? 1.0 : 0.6}]
    if {$width eq ""} {
        set width $least
    }
    if {![string is double -strict $width] || $width < $least} {
        error "width: a $type ring needs at least $least um"
    }
    return $width
}

proc achlay::guard_ring_draw {params} {
    set width [guard_ring_check $params]
    lassign [dict get $params box] x0 y0 x1 y1
    if {[dict get $params type] eq "ptap"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    set inset [expr {($width - 0.16) / 2.0}]

    # four sides
    foreach {layer margin} [list $diff 0 $cont $inset m1 0] {
        set a [expr {$ox0 + $margin}]
        set b [expr {$oy0 + $margin}]
        set c [expr {$ox1 - $margin}]
        set d [expr {$oy1 - $margin}]
        set e [expr {$width - 2 * $margin}]
        rect $layer $a $b $c [expr {$b + $e}]
        rect $layer $a [expr {$d - $e}] $c $d
        rect $layer $a $b [expr {$a + $e}] $d
        rect $layer [expr {$c - $e}] $b $c $d
    }
    if {[dict get $params type] eq "ntap"} {
        rect nwell [expr {$ox0 - 0.62}] [expr {$oy0 - 0.62}] [expr {$ox0 + $width + 0.62}] [expr {$oy1 + 0.62}]
        rect nwell [expr {$ox1 - $width - 0.62}] [expr {$oy0 - 0.62}] [expr {$ox1 + 0.62}] [expr {$oy1 + 0.62}]
        rect nwell [expr {$ox0 - 0.62}] [expr {$oy0 - 0.62}] [expr {$ox1 + 0.62}] [expr {$oy0 + $width + 0.62}]
        rect nwell [expr {$ox0 - 0.62}] [expr {$oy1 - $width - 0.62}] [expr {$ox1 + 0.62}] [expr {$oy1 + 0.62}]
    }
    return [dict create box [list $ox0 $oy0 $ox1 $oy1] pin [list $ox0 $oy0 $ox1 [expr {$oy0 + $width}]]]
}
