# MOS capacitor generator, gate against shorted source, drain and bulk

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] mos.tcl]
source [file join [file dirname [info script]] ring.tcl]

proc achlay::moscap_defaults {} {
    return {
        device hv_pmos
        w 10.0
        l 7.5
        fingers 6
        rows 2
        gate G
        bulk W
        ring ptap
        ring_net VSS
    }
}

# CHECK

proc achlay::moscap_check {params} {
    check_keys moscap $params [moscap_defaults] {gate bulk ring_net}
    variable mos_limits
    require $params {device w l fingers rows gate bulk ring ring_net}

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

    set fingers [positive_integer $params fingers]
    set rows [positive_integer $params rows]
    # The MOS array lays half the fingers each way round, so an odd count is refused there.
    if {$fingers % 2} {
        error "fingers: $fingers is odd, and the array splits the fingers evenly between the two source-drain orientations"
    }
    if {$fingers % $rows} {
        error "rows: $fingers fingers do not split evenly into $rows rows"
    }

    set gate [dict get $params gate]
    set bulk [dict get $params bulk]
    set ring_net [dict get $params ring_net]
    if {$bulk eq $gate} {
        error "bulk: $bulk is also the gate net"
    }
    if {$ring_net eq $gate} {
        error "ring_net: the ring would tie the gate net $gate"
    }

    set ring [dict get $params ring]
    if {$ring ni {ptap ntap}} {
        error "ring: '$ring' is not ptap or ntap"
    }
    if {$device eq "hv_nmos"} {
        if {$ring ne "ptap"} {
            error "ring: an hv_nmos capacitor needs a ptap ring to tie its bulk"
        }
        if {$bulk ne $ring_net} {
            error "bulk: an hv_nmos capacitor's bulk is the substrate, so it must be the ring net $ring_net, not $bulk"
        }
    }
    return [mos_array_check [moscap_array $params]]
}

# Parameters of the MOS array that draws the fingers. The drains get a net
# of their own there, because the array refuses a drain on its source, and
# the two are joined afterwards.
proc achlay::moscap_array {params} {
    set per_row [expr {[dict get $params fingers] / [dict get $params rows]}]
    set pattern [join [lrepeat [dict get $params rows] [string repeat A $per_row]] /]
    set bulk [dict get $params bulk]
    return [dict merge [mos_array_defaults] [dict create \
        device [dict get $params device] \
        w [dict get $params w] \
        l [dict get $params l] \
        fingers [dict get $params fingers] \
        pattern $pattern \
        source $bulk \
        gate [dict get $params gate] \
        drains [list A ${bulk}_drains] \
        wells {} \
        ring none \
        ring_net [dict get $params ring_net]]]
}

# DRAW

proc achlay::moscap_draw {params} {
    moscap_check $params
    set device [dict get $params device]
    set bulk [dict get $params bulk]
    set ring_net [dict get $params ring_net]

    set drains {}
    set sources {}
    set pins {}
    foreach pin [mos_array_draw [moscap_array $params]] {
        switch -- [lindex $pin 0] \
            ${bulk}_drains {set drains $pin} \
            $bulk {set sources $pin} \
            default {lappend pins $pin}
    }

    # drain and source columns merged into one metal3 bar
    lassign $drains - - dx0 dy0 dx1 dy1
    lassign $sources - - sx0 sy0 sx1 sy1
    set bar [list [expr {min($dx0, $sx0)}] [expr {min($dy0, $sy0)}] [expr {max($dx1, $sx1)}] [expr {max($dy1, $sy1)}]]
    rect m3 {*}$bar
    lappend pins [list $bulk m3 {*}$bar]

    # One NWell over every row, because the well's edge to the substrate
    # loads the node on W. The edges are where the MOS array puts them, 0.62 um
    # round the diffusion and its tap, with the bottom row at y = 0.
    if {$device eq "hv_pmos"} {
        set right [expr {$dx0 - 1.0}]
        set top [expr {$sy1 - 0.12}]
        rect nwell -0.62 -2.52 [expr {$right + 0.62}] [expr {$top + [dict get $params w] + 0.62}]
    }

    # The ring's NWell must keep 1.8 um of p-well from the capacitor's NWell (NW.b1).
    variable extent
    lassign $extent cx0 cy0 cx1 cy1
    set type [dict get $params ring]
    if {$device eq "hv_nmos"} {
        set gap 0.6
    } elseif {$type eq "ntap"} {
        set gap 2.42
    } else {
        set gap 1.0
    }
    set ring [guard_ring_draw [dict merge [guard_ring_defaults] [dict create type $type net $ring_net \
        box [list [expr {$cx0 - $gap}] [expr {$cy0 - $gap}] [expr {$cx1 + $gap}] [expr {$cy1 + $gap}]]]]]
    if {$ring_net ne $bulk} {
        lappend pins [list $ring_net m1 {*}[dict get $ring pin]]
    }

    # NMOS bulk through the lowest and highest source bars into the ring
    if {$device eq "hv_nmos"} {
        set inner [expr {[lindex [dict get $ring box] 2] - 0.3}]
        foreach y [list [expr {$sy0 + 0.45}] [expr {$sy1 - 0.45}]] {
            rect m1 $sx0 [expr {$y - 0.13}] $inner [expr {$y + 0.13}]
        }
    }
    return $pins
}
