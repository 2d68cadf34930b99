# Beta-multiplier core at each corner

namespace eval analysis {}

# The core is the two NMOS of the loop and the rppd resistor, drawn from the
# kit in its segments, so the contact heads count. The PMOS mirror on top is
# an ideal current-controlled source here, so the run gives the core current
# that the loop devices and the resistor set. MN2's drain sits where the block
# holds it, at the V_GS of the diode MBN3 (the drain key) at the core current,
# because the weak-inversion loop moves by some 2 % between 0.8 V and 1.5 V of
# drain. The degenerate state at zero current is avoided by a nodeset.

proc analysis::bias_core_deck {corner core} {
    foreach key {w l units ratio squares width segments drain} {
        if {![dict exists $core $key]} {
            error "bias core: $key missing"
        }
    }
    set segments [dict get $core segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "bias core: segments '$segments' is not a whole number of at least 1"
    }
    set w [dict get $core w]
    set l [dict get $core l]
    set width [dict get $core width]
    set segment_length [expr {[dict get $core squares] * $width / $segments}]
    set drain_w [dict get $core drain w]
    set drain_l [dict get $core drain l]
    set lines [list "* beta-multiplier core at $corner" [corner_header $corner]]
    lappend lines \
        "xm1 d1 d1 0 0 sg13_hv_nmos w=${w}u l=${l}u ng=1" \
        "vd2 drain d2 0" \
        "f1 0 d1 vd2 1" \
        "f2 0 vnb vd2 1" \
        "xmb vnb vnb 0 0 sg13_hv_nmos w=${drain_w}u l=${drain_l}u ng=1" \
        "edrain drain 0 vnb 0 1"
    for {set unit 1} {$unit <= [dict get $core ratio] * [dict get $core units]} {incr unit} {
        lappend lines "xm2_$unit d2 d1 s2 0 sg13_hv_nmos w=${w}u l=${l}u ng=1"
    }
    for {set unit 2} {$unit <= [dict get $core units]} {incr unit} {
        lappend lines "xm1_$unit d1 d1 0 0 sg13_hv_nmos w=${w}u l=${l}u ng=1"
    }
    set from s2
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set to [expr {$segment == $segments ? 0 : "r$segment"}]
        lappend lines "xr$segment $from $to 0 rppd w=${width}u l=${segment_length}u"
        set from $to
    }
    lappend lines \
        ".nodeset v(d1)=0.65 v(vnb)=0.9 v(s2)=0.06" \
        ".control" "op" "let icore = i(vd2)" "let vgs = v(d1)" "let vdrain = v(d2)" "print icore vgs vdrain" ".endc" ".end"
    return [join $lines \n]
}

# Returns corner -> {icore A vgs V}.
proc analysis::bias_core {corners core dir} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [file join $dir $corner] [bias_core_deck $corner $core]]
    }
    set result [dict create]
    foreach corner $corners log [spice_run_all $jobs] {
        set values [spice_values $log {icore vgs vdrain}]
        if {[dict get $values icore] < 1e-9} {
            error "bias core at $corner: [dict get $values icore] A, the loop did not start"
        }
        dict set result $corner $values
    }
    return $result
}
