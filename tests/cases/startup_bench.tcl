# The startup bench's figures on a stand-in bias block whose four legs are
# piecewise-linear current sources, so every crossing time is known.

# Stand-in with leg currents given as {dc pwl} pairs; a leg left out is open.
# Extra lines go inside the subcircuit.
proc startup_standin {legs {extra {}}} {
    set lines {".subckt bias vdd vss iref1 iref2 iref3 iref4 vsw"}
    set index 0
    foreach leg $legs {
        incr index
        lassign $leg dc points
        lappend lines "ileg$index vdd iref$index dc $dc pwl($points)"
    }
    foreach node {vsw vpg na vnc vpc vsu} {
        lappend lines "r$node $node vss 1meg"
    }
    lappend lines {*}$extra ".ends"
    return [join $lines \n]
}

# Runs benches/startup.sp at a 1 us ramp with the stand-in after its title line.
proc startup_run {name standin} {
    global root scratch
    set handle [open [file join $root benches startup.sp]]
    set bench [split [read $handle] \n]
    close $handle
    set deck [join [list [lindex $bench 0] ".param vdd=3.3" ".param tramp=1u" $standin {*}[lrange $bench 1 end]] \n]
    set log [analysis::spice_run [file join $scratch startup $name] $deck]
    return [analysis::spice_values $log {iref_ratio t_settle_us}]
}

set settled {1u {0 0 0.5u 1u}}
set crossing_3u6 {1u {0 0 2u 0.9u 4u 1u}}
set crossing_5u6 {1u {0 0 4u 0.9u 6u 1u}}

# SETTLING TIME
# The settling time of four legs must be expect us, within 5 ns, or exactly 0.
proc startup_settles {name legs expect {extra {}}} {
    set t [dict get [startup_run $name [startup_standin $legs $extra]] t_settle_us]
    if {$expect == 0} {
        assert {$t == 0} "t_settle_us $t, wanted 0"
    } else {
        assert {abs($t - $expect) < 0.005} "t_settle_us $t, wanted $expect"
    }
}

# 0.98 uA at 3.6 us, 2.6 us after the ramp
test startup_settle_interpolated {
    startup_settles settle [list $crossing_3u6 $settled $settled $settled] 2.6
}

test startup_settle_latest_leg_first {
    startup_settles latest_first [list $crossing_5u6 $crossing_3u6 $settled $settled] 4.6
}

test startup_settle_latest_leg_last {
    startup_settles latest_last [list $settled $settled $crossing_3u6 $crossing_5u6] 4.6
}

test startup_settled_before_ramp_end {
    startup_settles early [list $settled $settled $settled $settled] 0
}

# A dip to 2.1 % below the final value at 10 us, after the fine record,
# counts; one to 1.9 % does not.
test startup_dip_past_band {
    set dip {1u {0 0 0.5u 1u 9u 1u 10u 0.979u 11u 1u}}
    startup_settles dip_past [list $settled $dip $settled $settled] [expr {10 + 0.001 / 0.021 - 1}]
}

test startup_dip_inside_band {
    set dip {1u {0 0 0.5u 1u 9u 1u 10u 0.981u 11u 1u}}
    startup_settles dip_inside [list $settled $dip $settled $settled] 0
}

test startup_dip_in_fine_record {
    set dip {1u {0 0 0.5u 1u 3u 1u 4u 0.979u 5u 1u}}
    startup_settles dip_fine [list $settled $settled $dip $settled] [expr {4 + 0.001 / 0.021 - 1}]
}

# Still 4 % low where the fine record ends, 0.98 uA at 19.24 us
test startup_settle_after_fine_record {
    set slow {1u {0 0 1u 0.5u 20u 1u}}
    startup_settles slow [list $settled $settled $settled $slow] 18.24
}

# VNC, which the bench's nodeset sets to 1.6 V for the operating point,
# starts the ramp at 0 V: from 1.6 V its 10 us decay through 1 uA/V into
# IREF1 would settle the leg only some 43 us after the ramp.
test startup_nodes_start_at_zero {
    set memory [list "cvnc vnc vss 10p" "gvnc vdd iref1 vnc vss 1u"]
    startup_settles zero_start [list $settled $settled $settled $settled] 0 $memory
}

# FINAL RATIO
# The leg farthest from 1 is taken, above or below, in either order.
foreach {name finals expect} {
    high_first {1.03u 0.99u} 1.03
    high_last {0.99u 1.03u} 1.03
    low_first {0.96u 1.02u} 0.96
    low_last {1.02u 0.96u} 0.96
} {
    test startup_ratio_$name [list apply {{name finals expect} {
        set legs {}
        foreach final $finals {
            lappend legs [list 1u "0 0 0.5u $final"]
        }
        lappend legs {1u {0 0 0.5u 1u}} {1u {0 0 0.5u 1u}}
        set ratio [dict get [startup_run ratio_$name [startup_standin $legs]] iref_ratio]
        assert {abs($ratio - $expect) < 1e-4} "iref_ratio $ratio, wanted $expect"
    }} $name $finals $expect]
}

# MISSING INPUT
test startup_leg_missing {
    fails "ngspice:" {startup_run missing [startup_standin [list $settled $settled $settled]]}
}

test startup_no_block {
    fails "ngspice:" {startup_run no_block ""}
}
