# Shared drawing helpers for the achlay generators. Coordinates are in um.

namespace eval achlay {
    variable grid 0.005
}

proc achlay::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc achlay::rect {layer x0 y0 x1 y1} {
    set x0 [snap $x0]
    set y0 [snap $y0]
    set x1 [snap $x1]
    set y1 [snap $y1]
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rect: empty $layer box $x0 $y0 $x1 $y1"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
    variable extent
    set extent [bbox_union [expr {[info exists extent] ? $extent : ""}] [list $x0 $y0 $x1 $y1]]
}

proc achlay::reset_extent {} {
    variable extent
    set extent ""
}

proc achlay::getdef {values key fallback} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $fallback
}

# Via of one cut class, with at least 0.05 um of metal around the cut
proc achlay::via {kind xc yc} {
    switch -- $kind {
        via1 {set lower m1; set upper m2}
        via2 {set lower m2; set upper m3}
        default {error "via: unknown kind $kind"}
    }
    # pads of 0.5 x 0.3 keep a lone pad above the metal minimum area
    rect $lower [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]
    rect $upper [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]
    rect $kind [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
}

# Port label on a drawn metal shape; ports are numbered in call order
proc achlay::pin {name layer x0 y0 x1 y1 {use signal}} {
    variable port_index
    if {![info exists port_index]} {
        set port_index 0
    }
    incr port_index
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make $port_index
    port use $use
    port class inout
}

proc achlay::reset_pins {} {
    variable port_index
    set port_index 0
}

# Union of boxes given as {x0 y0 x1 y1}
proc achlay::bbox_union {a b} {
    if {$a eq ""} {
        return $b
    }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc achlay::require {params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$key: missing"
        }
    }
}

proc achlay::positive_number {params key} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$key: '$value' is not a number"
    }
    return $value
}

# Space between two drain buses in metal2, which sets their coupling. The
# vias onto the buses are drawn for 0.30 um and more.
proc achlay::bus_gap_check {params} {
    set gap [positive_number $params bus_gap]
    if {$gap < 0.30 - 1e-9} {
        error "bus_gap: $gap um is under the 0.30 um the drain buses are drawn for"
    }
    if {abs($gap / 0.005 - round($gap / 0.005)) > 1e-6} {
        error "bus_gap: $gap um is off the 0.005 um grid"
    }
    return $gap
}

proc achlay::positive_integer {params key} {
    set value [dict get $params $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "$key: '$value' is not a whole number of at least 1"
    }
    return $value
}

# Every key must be the generator's own and every net must be named, so that
# a misspelt key fails here rather than drawing its default. maps hold letter
# and net pairs, lists hold nets.
proc achlay::check_keys {generator params defaults nets {maps {}} {lists {}}} {
    if {[llength $params] % 2} {
        error "$generator: the parameters are not key and value pairs"
    }
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "$key: not a parameter of $generator"
        }
    }
    foreach key $nets {
        if {[dict exists $params $key] && [string trim [dict get $params $key]] eq ""} {
            error "$key: the net name is empty"
        }
    }
    foreach key $maps {
        if {![dict exists $params $key] || [llength [dict get $params $key]] % 2} {
            continue
        }
        dict for {letter net} [dict get $params $key] {
            if {[string trim $net] eq ""} {
                error "$key: the net of $letter is empty"
            }
        }
    }
    foreach key $lists {
        if {![dict exists $params $key]} {
            continue
        }
        foreach net [dict get $params $key] {
            if {[string trim $net] eq ""} {
                error "$key: a net name is empty"
            }
        }
    }
}
