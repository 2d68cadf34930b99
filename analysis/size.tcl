# Hand analysis of the buffer and bias: run by make analysis
#
# Writes analysis/sizing.tcl and doc/hand_analysis.md from ngspice operating
# points of single kit devices. The runs go to build/analysis.
#
#     tclsh analysis/size.tcl ?choice value ...?

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {spice devices bias budgets offset junctions} {
    source [file join $root analysis $name.tcl]
}
# A study passes key value pairs that replace design choices below; its runs
# and outputs then go to a folder of build/study named by them, and the
# committed files stay as they are.
set study [expr {[llength $argv] > 0}]
if {[llength $argv] % 2} {
    puts stderr "size.tcl: study arguments go in key value pairs"
    exit 1
}
if {$study} {
    set run_dir [file join $root build study [regsub -all {[^A-Za-z0-9.-]+} [join $argv _] _]]
} else {
    set run_dir [file join $root build analysis]
}
set corners [analysis::corner_names]
set locked {tt ss_hot ff_cold ss_hot_rbcs ff_cold_rwcs sf fs}

# DESIGN CHOICES
# Currents are the values at tt. Every current of the buffer is a mirror of
# the bias core, so at another corner it scales with the core current.
set design {
    core_current 0.5e-6
    core {w 10 l 2 units 1 ratio 8 width 0.5 squares 500 segments 16 drain {w 2 l 10}}
    iref 1.5e-6
    follower_current 1.65e-6
    feedback_current 0.825e-6
    standby_fraction 0.0625
    qfg_bias_ratio 2
    hold_ratio 2
    p_follower {w 8 l 1}
    n_follower_candidates {{w 6 l 4} {w 8 l 3} {w 10 l 2.4} {w 8 l 4} {w 10 l 3} {w 12 l 2.5} {w 14 l 2}}
    p_feedback {w 4 l 0.5}
    n_feedback {w 8 l 0.5}
    p_qfg {w 44 l 1}
    n_qfg {w 24 l 1.2}
    sink {w 5 l 10 stack 2 fingers 4}
    cbat 2e-12
    rlarge 5e6
    rlarge_segments 40
    rx_p 180e3
    rx_n 185e3
    rx_kind rppd
    rx_segments 16
    rc none
    cc none
    rhigh_width 0.5
    rppd_width 0.5
    divider_current 1e-6
    divider_segments 48
    switch_pair {w 20 l 1}
    switch_degeneration 0.12
    switch_segments 8
    switch_edge 0.5
    wiring_x 10e-15
    sink_sigma 0.0046
    cload_low 10e-12
    cload_high 47e-12
    bandwidth_bound 5e-10
}
foreach {key value} $argv {
    if {![dict exists $design $key]} {
        puts stderr "size.tcl: no design choice '$key'"
        exit 1
    }
    dict set design $key $value
}
file delete -force $run_dir
file mkdir $run_dir
proc choice {key} {
    global design
    return [dict get $design $key]
}

# RESISTORS
# Sheet and contact heads of each kind at its drawn width. Every resistor is
# drawn in segments, and each segment adds its two heads.
set sheets [analysis::resistor_sheets $corners [file join $run_dir resistors]]
proc sheet {corner kind} {
    global sheets design
    set width [dict get $design ${kind}_width]
    return [dict get $sheets $corner $kind $width sheet]
}
proc heads {corner kind} {
    global sheets design
    set width [dict get $design ${kind}_width]
    return [dict get $sheets $corner $kind $width end]
}

# Resistance at a corner of squares drawn in segments
proc resistor_ohms {corner kind squares segments} {
    return [expr {$squares * [sheet $corner $kind] + $segments * [heads $corner $kind]}]
}

# Squares of a resistor of ohms at tt in the given segments
proc resistor_squares {kind ohms segments} {
    global design
    return [analysis::resistor_segments [sheet tt $kind] [heads tt $kind] [dict get $design ${kind}_width] $ohms $segments]
}

# BIAS CORE
# The rppd squares are set so that the core carries core_current at tt: each
# trial's resistance, heads and all, is scaled by its current, and the heads
# are taken off again. The current is not quite inverse to R, so a second
# trial takes the first one's error out.
set core [choice core]
foreach trial {first second} {
    set result [analysis::bias_core tt $core [file join $run_dir core_$trial]]
    set trial_ohms [resistor_ohms tt rppd [dict get $core squares] [dict get $core segments]]
    set core_ohms [expr {$trial_ohms * [dict get $result tt icore] / [choice core_current]}]
    dict set core squares [dict get [resistor_squares rppd $core_ohms [dict get $core segments]] squares]
}
dict set design core $core
set bias [analysis::bias_core $corners $core [file join $run_dir core]]
set ratio [dict create]
foreach corner $corners {
    dict set ratio $corner [expr {[dict get $bias $corner icore] / [dict get $bias tt icore]}]
}
lassign [analysis::greatest [dict filter $ratio script {corner value} {expr {$corner in $locked}}]] ratio_max_corner ratio_max
lassign [analysis::least $ratio] ratio_min_corner ratio_min

# DEVICE POINTS
# One list of points a corner, its currents scaled by the core's ratio.
proc point {name device size id vds {vsb 0}} {
    return [dict create name $name device $device w [dict get $size w] l [dict get $size l] id $id vds $vds vsb $vsb]
}
set ladder {1 2 4 8 16 32 64}
set points_by_corner [dict create]
foreach corner $corners {
    set scale [dict get $ratio $corner]
    set ib [expr {[choice follower_current] * $scale}]
    set ifb [expr {[choice feedback_current] * $scale}]
    set iq [expr {2 * $ib + $ifb}]
    set hold [choice hold_ratio]
    set points [list \
        [point p_follower hv_pmos [choice p_follower] $ib 1.0] \
        [point p_replica hv_pmos [choice p_follower] $ib 0.75] \
        [point p_feedback hv_nmos [choice p_feedback] $ifb 1.65] \
        [point p_hold hv_nmos [dict create w [expr {[dict get [choice p_feedback] w] / $hold}] l [dict get [choice p_feedback] l]] [expr {$ifb / $hold}] 0.5] \
        [point n_feedback hv_pmos [choice n_feedback] $ifb 1.65] \
        [point n_hold hv_pmos [dict create w [expr {[dict get [choice n_feedback] w] / $hold}] l [dict get [choice n_feedback] l]] [expr {$ifb / $hold}] 0.6] \
        [point sink hv_nmos [choice sink] [expr {$ib / [dict get [choice sink] fingers]}] 0.3] \
        [point source hv_pmos [choice sink] [expr {$ib / [dict get [choice sink] fingers]}] 0.3] \
        [point core hv_nmos [choice core] [expr {[dict get $bias $corner icore]}] 0.6] \
        [point switch_pair hv_pmos [choice switch_pair] [expr {[choice iref] * $scale / 2}] 0.3]]
    set index 0
    foreach size [choice n_follower_candidates] {
        lappend points [point n_follower_$index hv_nmos $size $ib 1.0]
        incr index
    }
    foreach step $ladder {
        lappend points [point p_qfg_$step hv_pmos [choice p_qfg] [expr {$iq * $step}] 1.0]
        lappend points [point n_qfg_$step hv_nmos [choice n_qfg] [expr {$iq * $step}] 1.0]
    }
    dict set points_by_corner $corner $points
}
set op [analysis::device_points_each $points_by_corner [file join $run_dir devices]]
proc op {corner name key} {
    global op
    return [dict get $op $corner $name $key]
}

# Each follower again at its replica's |V_DS|, midway and at its own |V_DS|
# where its half works (OUT at 3.1 V for P, 0.2 V for N with the replica
# diode-connected), for the drain-voltage term's three values of gds.
proc drain_levels {corner side follower} {
    set vdd [dict get [analysis::corner $corner] vdd]
    if {$side eq "p"} {
        set replica [op $corner p_replica vgs]
        set own [expr {3.1 - [op $corner p_feedback vgs]}]
    } else {
        set replica [op $corner $follower vgs]
        set own [expr {$vdd - [op $corner n_feedback vgs] - 0.2}]
    }
    return [list $replica [expr {($replica + $own) / 2}] $own]
}
set drain_points [dict create]
foreach corner $corners {
    set scale [dict get $ratio $corner]
    set ib [expr {[choice follower_current] * $scale}]
    set points {}
    set step 0
    foreach vds [drain_levels $corner p p_follower] {
        lappend points [point p_follower_d$step hv_pmos [choice p_follower] $ib $vds]
        incr step
    }
    set index 0
    foreach size [choice n_follower_candidates] {
        set step 0
        foreach vds [drain_levels $corner n n_follower_$index] {
            lappend points [point n_follower_${index}_d$step hv_nmos $size $ib $vds]
            incr step
        }
        incr index
    }
    dict set drain_points $corner $points
}
set drain_op [analysis::device_points_each $drain_points [file join $run_dir drain]]
dict for {corner values} $drain_op {
    dict for {name value} $values {
        dict set op $corner $name $value
    }
}
proc drain_gds {corner follower} {
    return [lmap step {0 1 2} {op $corner ${follower}_d$step gds}]
}

# Current that a QFG device carries at a gate voltage, from its ladder of
# points (1 to 64 times I_Q), interpolated in log current. Returns the current
# and whether it is only a lower bound: above the ladder's top the device
# carries at least the top rung, which is all the slew and THD budgets need,
# and the tables print it as ">=". Below the ladder it fails.
proc qfg_current_at {corner half vgs} {
    global ladder
    set points [lmap step $ladder {list [op $corner ${half}_qfg_$step vgs] [op $corner ${half}_qfg_$step ids]}]
    lassign [lindex $points end] top_vgs top_current
    if {$vgs > $top_vgs} {
        return [list $top_current 1]
    }
    if {[catch {analysis::log_interpolate $points $vgs} current]} {
        error "qfg_current_at: $half QFG device at $corner: $current"
    }
    return [list $current 0]
}

# WELLS
set wells [analysis::junction_caps $corners {0.5 1.0 1.65 2.0 3.0} [file join $run_dir wells]]

# Area and perimeter capacitance of rhigh and rppd over the substrate, read
# from the kit's resistor subcircuits (cax and cpx, per um2 and per um).
set resistor_area_cap 90e-18
set resistor_perimeter_cap 25e-18

# Gate capacitance per area of a PMOS capacitor, from a 10/10 um PMOS at tt
# with its drain 20 mV from its source, so the channel is inverted end to
# end with the gate about 2 V below it, as in C_BAT. A saturated device's
# C_gg (about 3.4 fF/um2) would undercount it by a quarter.
set cox_run [analysis::device_points tt [list [point cox hv_pmos {w 10 l 10} 1e-6 0.02]] [file join $run_dir cox]]
set cox [expr {[dict get [lindex [dict get $cox_run tt] 0] cgg] / 100.0}]

# Square MOS capacitor in its own NWell, with 1 um of well around the gate
proc mos_cap {capacitance} {
    global cox
    set gate [expr {$capacitance / $cox}]
    set side [expr {sqrt($gate)}]
    set well [expr {$side + 2.0}]
    return [dict create gate_um2 $gate side_um $side well_area [expr {$well * $well}] well_perimeter [expr {4 * $well}]]
}

# Squares and parasitics of a resistor of value ohms at tt, heads counted
proc resistor {kind ohms segments} {
    global design resistor_area_cap resistor_perimeter_cap
    set width [dict get $design ${kind}_width]
    set squares [dict get [resistor_squares $kind $ohms $segments] squares]
    set length [expr {$squares * $width}]
    return [dict create squares $squares segments $segments width $width length $length \
        area [expr {$length * $width}] \
        cap [expr {$length * $width * $resistor_area_cap + 2 * $length * $resistor_perimeter_cap}]]
}

# Well capacitance of a drawn well at the reverse bias nearest the one given
proc well_cap {corner kind area perimeter bias} {
    global wells
    set levels [dict keys [dict get $wells $corner $kind]]
    set nearest [lindex $levels 0]
    foreach level $levels {
        if {abs($level - $bias) < abs($nearest - $bias)} {
            set nearest $level
        }
    }
    return [analysis::well_cap $wells $corner $kind $nearest $area $perimeter]
}

# Drawn wells of the followers, as the cin sum takes them. The p-well of the
# N follower is 1 um wider and 4 um longer than its gate, the PMOS NWell 1 um
# wider and 5 um longer, which gives the plan's 56 um2 for a 6/4 um NMOS.
#
# At 0.3 V the P half is idle and at 3.0 V the N half: the idle follower runs
# at the standby fraction of its current with its drain 0.1 V off its source,
# and in the hand-over at 1.65 V each follower carries half.
proc cin_sizes {corner candidate {vin 1.65}} {
    global design op ratio
    set nf [lindex [choice n_follower_candidates] $candidate]
    set pf [choice p_follower]
    set vdd [dict get [analysis::corner $corner] vdd]
    set pwell_w [expr {[dict get $nf w] + 1.0}]
    set pwell_l [expr {[dict get $nf l] + 4.0}]
    set pwell_area [expr {$pwell_w * $pwell_l}]
    set pwell_perimeter [expr {2 * ($pwell_w + $pwell_l)}]
    set box [analysis::isolbox_size $pwell_area $pwell_perimeter]
    set nwell_w [expr {[dict get $pf w] + 1.0}]
    set nwell_l [expr {[dict get $pf l] + 5.0}]
    set sizes [dict create \
        nmos_w [dict get $nf w] nmos_l [dict get $nf l] nmos_ng 1 \
        pmos_w [dict get $pf w] pmos_l [dict get $pf l] pmos_ng 1 \
        pwell_area $pwell_area pwell_perimeter $pwell_perimeter \
        isolation_area [dict get $box isolation_area] isolation_perimeter [dict get $box isolation_perimeter] \
        nwell_area [expr {$nwell_w * $nwell_l}] nwell_perimeter [expr {2 * ($nwell_w + $nwell_l)}] \
        current [expr {[choice follower_current] * [dict get $ratio $corner]}] \
        nmos_drain [expr {$vdd - [op $corner n_feedback vgs]}] \
        pmos_drain [op $corner p_feedback vgs]]
    set ib [dict get $sizes current]
    set idle [expr {$ib * [choice standby_fraction]}]
    if {$vin < [op $corner p_feedback vgs] + 0.1} {
        dict set sizes pmos_current $idle
        dict set sizes pmos_drain [expr {$vin - 0.1}]
    } elseif {$vin > [dict get $sizes nmos_drain] - 0.1} {
        dict set sizes nmos_current $idle
        dict set sizes nmos_drain [expr {$vin + 0.1}]
    } else {
        dict set sizes current [expr {$ib / 2}]
    }
    return $sizes
}

# SIZES THAT DO NOT DEPEND ON THE CORNER
set cbat_cap [mos_cap [choice cbat]]
set rlarge [resistor rhigh [choice rlarge] [choice rlarge_segments]]
set rx [dict create p [resistor [choice rx_kind] [choice rx_p] [choice rx_segments]] n [resistor [choice rx_kind] [choice rx_n] [choice rx_segments]]]
set rcore [dict create squares [dict get $core squares] width [dict get $core width] \
    ohms [resistor_ohms tt rppd [dict get $core squares] [dict get $core segments]]]

# V_SW divider: two equal rhigh halves whose current stays under the chosen
# one at 3.6 V and the lowest sheet of any corner, heads counted. The
# segment length is rounded up to the grid.
lassign [analysis::least [dict map {corner value} $ratio {sheet $corner rhigh}]] sheet_low_corner sheet_low
set divider_segments [choice divider_segments]
if {![string is integer -strict $divider_segments] || $divider_segments < 2 || $divider_segments % 2} {
    error "divider_segments: '$divider_segments' is not an even number of segments"
}
set half_segments [expr {$divider_segments / 2}]
set divider_segment [expr {ceil((3.6 / [choice divider_current] / $divider_segments - [heads $sheet_low_corner rhigh])
    / $sheet_low * [choice rhigh_width] / 0.005 - 1e-6) * 0.005}]
set divider_squares [expr {double(round($divider_segment * 1000) * $divider_segments) / round([choice rhigh_width] * 1000)}]

# ONE HALF AT ONE CORNER
# Returns the loop, peak current and offset figures of the P half or the N
# half at a corner, with the N follower of the candidate given.
proc half {corner side candidate} {
    global design cbat_cap rlarge rx ratio sheets resistor_area_cap op
    set scale [dict get $ratio $corner]
    set ib [expr {[choice follower_current] * $scale}]
    set ifb [expr {[choice feedback_current] * $scale}]
    set iq [expr {2 * $ib + $ifb}]
    set vdd [dict get [analysis::corner $corner] vdd]
    if {$side eq "p"} {
        set follower p_follower
        set follower_size [choice p_follower]
        set device hv_pmos
        set load sink
    } else {
        set follower n_follower_$candidate
        set follower_size [lindex [choice n_follower_candidates] $candidate]
        set device hv_nmos
        set load source
    }
    set fingers [dict get [choice sink] fingers]
    set omega [expr {2 * acos(-1) * 4e6}]

    # QFG node: gate, R_LARGE seen as a distributed line at 4 MHz, and in the
    # P half C_BAT's well. In the N half the well is on X_N instead: on a
    # rising step X_N falls some 2.4 V, and a well on the N QFG node would be
    # driven below VSS, clamped by its junction to the substrate, and leave
    # C_BAT's charge wrong by about 1 V (review of the changed plan, C3).
    set rlarge_ohms [expr {[choice rlarge] * [sheet $corner rhigh] / [sheet tt rhigh]}]
    set rlarge_cap [expr {sqrt([dict get $rlarge cap] / (2 * $omega * $rlarge_ohms))}]
    if {$side eq "p"} {
        set well_node_level [expr {$vdd - [op $corner p_qfg_1 vgs]}]
    } else {
        set well_node_level [expr {$vdd - [op $corner n_feedback vgs]}]
    }
    set well [expr {[well_cap $corner nwell_substrate [dict get $cbat_cap well_area] [dict get $cbat_cap well_perimeter] $well_node_level]}]
    set c_q [expr {[op $corner ${side}_qfg_1 cgg] + $rlarge_cap + ($side eq "p" ? $well : 0.0)}]
    set cbat [choice cbat]
    set coupling [expr {$cbat / ($cbat + $c_q)}]

    # X node, part by part
    set parts [dict create \
        follower_drain [expr {[op $corner $follower cjd] + [op $corner $follower cgdol]}] \
        load_drains [expr {$fingers * ([op $corner $load cjd] + [op $corner $load cgdol])}] \
        feedback_gate [op $corner ${side}_feedback cgg] \
        rx_line [expr {[dict get $rx $side cap] / 2}] \
        cbat_series [expr {$cbat * $c_q / ($cbat + $c_q)}] \
        cbat_well [expr {$side eq "n" ? $well : 0.0}] \
        wiring [choice wiring_x]]
    set c_x 0.0
    foreach value [dict values $parts] {
        set c_x [expr {$c_x + $value}]
    }
    set gmb [op $corner $follower gmb]
    set gm_out [expr {[op $corner ${side}_feedback gm] + $coupling * [op $corner ${side}_qfg_1 gm]}]
    set kind [choice rx_kind]
    set r_x [expr {[choice rx_$side] * [sheet $corner $kind] / [sheet tt $kind] + 1.0 / [op $corner ${side}_hold gm]}]
    set damping {}
    if {[choice rc] ne "none"} {
        set damping [list [expr {[choice rc] * [sheet $corner $kind] / [sheet tt $kind]}] [choice cc]]
    }
    set low [analysis::closed_loop $gmb $gm_out $r_x $c_x [choice cload_low] {*}$damping]
    set high [analysis::closed_loop $gmb $gm_out $r_x $c_x [choice cload_high] {*}$damping]

    # Loop's DC transconductance from an OUT error to output current
    set g_dc [expr {$gmb * $r_x * [op $corner ${side}_feedback gm]}]

    # Peak current: X swings from its quiescent level to the rail
    set swing [op $corner ${side}_feedback vgs]
    set vq [op $corner ${side}_qfg_1 vgs]
    set gm_over_i [expr {[op $corner ${side}_qfg_1 gm] / [op $corner ${side}_qfg_1 ids]}]
    set standby_step [expr {log(1.0 / [choice standby_fraction]) / $gm_over_i}]
    lassign [qfg_current_at $corner $side [expr {$vq + $coupling * $swing}]] peak peak_above
    lassign [qfg_current_at $corner $side [expr {$vq - $standby_step + $coupling * $swing}]] peak_standby peak_standby_above

    # Offset: random parts of the pair, the sinks and the quiescent point of X
    set random [analysis::offset_sigma $device [dict get $follower_size w] [dict get $follower_size l] \
        [op $corner $follower gm] $gmb $ib [choice sink_sigma]]
    set qfg_size [choice ${side}_qfg]
    set qfg_device [expr {$side eq "p" ? "hv_pmos" : "hv_nmos"}]
    set qfg_vt [dict get [analysis::offset_coefficients $qfg_device] vt]
    set qfg_bias_area [expr {[dict get $qfg_size w] * [dict get $qfg_size l] / [choice qfg_bias_ratio]}]
    set qfg_sigma [expr {$gm_over_i * $qfg_vt * sqrt(1.0 / ([dict get $qfg_size w] * [dict get $qfg_size l]) + 1.0 / $qfg_bias_area) * $iq}]
    set fb_size [choice ${side}_feedback]
    set fb_device [expr {$side eq "p" ? "hv_nmos" : "hv_pmos"}]
    set fb_vt [dict get [analysis::offset_coefficients $fb_device] vt]
    set fb_area [expr {[dict get $fb_size w] * [dict get $fb_size l]}]
    set hold_sigma [expr {$fb_vt * sqrt(1.0 / $fb_area + [choice hold_ratio] / $fb_area)}]
    set x_sigma [expr {hypot($hold_sigma, $qfg_sigma / [op $corner ${side}_feedback gm])}]
    set x_term [expr {$x_sigma / ($r_x * $gmb)}]
    set switch_term [expr {$ib * 0.005 / $gmb}]
    # Near the rails the idle half's followers have no headroom, so a device
    # on OUT mirrored from the standby leg takes the idle QFG device's
    # standby current back (review of the changed plan, C1). What is left is
    # the mismatch of the two copies of that leg, at the standby fraction of
    # I_Q, read at X through the feedback device.
    set return_term [expr {[choice standby_fraction] * $qfg_sigma / [op $corner ${side}_feedback gm] / ($r_x * $gmb)}]
    set sigma [expr {sqrt(pow([dict get $random sigma], 2) + $x_term * $x_term + $switch_term * $switch_term + $return_term * $return_term)}]

    # The hold diode sits at V_DS = V_GS, the feedback device's drain on OUT.
    # Its gds then adds gds dV_DS to its current, which X takes back by
    # moving gds dV_DS / gm, read at the input over R_X gmb (review of the
    # changed plan, C2). A cascode in the series switch holds the feedback
    # device at the hold diode's V_DS and divides the term by its gain gm/gds,
    # taken from the feedback device's own point.
    if {$side eq "p"} {
        set fb_vds [expr {3.1 - 0.0}]
    } else {
        set fb_vds [expr {$vdd - 0.2}]
    }
    set fb_dvds [expr {$fb_vds - [op $corner ${side}_feedback vgs]}]
    set fb_gain [expr {[op $corner ${side}_feedback gm] / [op $corner ${side}_feedback gds]}]
    set feedback_unfixed [expr {[op $corner ${side}_feedback gds] * $fb_dvds / [op $corner ${side}_feedback gm] / ($r_x * $gmb)}]
    set feedback_term [expr {$feedback_unfixed / $fb_gain}]

    # Systematic drain-voltage term at the rail where this half works
    if {$side eq "p"} {
        set out 3.1
        set dvds [expr {($out - [op $corner p_feedback vgs]) - [op $corner p_replica vgs]}]
        set drain [analysis::offset_drain_term hv_pmos $dvds [drain_gds $corner $follower] $gmb]
        set drain_unfixed $drain
    } else {
        set out 0.2
        set unfixed [expr {($vdd - [op $corner n_feedback vgs] - $out) - [op $corner $follower vgs]}]
        set drain_unfixed [analysis::offset_drain_term hv_nmos $unfixed [drain_gds $corner $follower] $gmb]
        # the replica's drain sits on a copy of X, off by the copy's mismatch
        set dvds [expr {3 * $hold_sigma}]
        set drain [analysis::offset_drain_term hv_nmos $dvds [op $corner $follower gds] $gmb]
    }
    # Systematic idle term: the other half's QFG device carries the standby
    # fraction of I_Q = 2 I_B + I_FB into OUT, and its two followers, scaled
    # by the switch to the same fraction, take 2 I_B of it back out, so a net
    # fraction of I_FB enters OUT. This half's feedback device then carries
    # that much less than I_FB. Its V_GS, and X with it, moves by
    # ln(I_FB / (I_FB - I_idle)) / (gm/I), which the loop reads as an input
    # error of that move over R_X gmb. It is added to the drain term's
    # magnitude, since their signs are not worked out here.
    set idle [expr {[choice standby_fraction] * $ifb}]
    if {$idle >= $ifb} {
        set idle_term 1.0
    } else {
        set fb_gm_over_i [expr {[op $corner ${side}_feedback gm] / [op $corner ${side}_feedback ids]}]
        set idle_term [expr {log($ifb / ($ifb - $idle)) / $fb_gm_over_i / ($r_x * $gmb)}]
    }
    set offset [analysis::offset_budget [expr {abs($drain) + $idle_term + $feedback_term}] $sigma]

    return [dict create ib $ib ifb $ifb iq $iq c_x $c_x c_x_parts $parts c_q $c_q coupling $coupling \
        gmb $gmb gm_out $gm_out product [expr {$gmb * $gm_out}] r_x $r_x \
        low $low high $high g_dc $g_dc swing $swing peak $peak peak_standby $peak_standby \
        peak_above $peak_above peak_standby_above $peak_standby_above \
        standby_step $standby_step sigma $sigma random $random x_term $x_term switch_term $switch_term idle_term $idle_term \
        return_term $return_term feedback_term $feedback_term feedback_unfixed $feedback_unfixed \
        drain $drain drain_unfixed $drain_unfixed offset $offset rlarge_ohms $rlarge_ohms]
}

# N FOLLOWER
# Offset, bandwidth and input capacitance pull the N follower different ways.
# Each candidate is scored at every locked corner, and the one with the best
# least margin of the three is kept.
proc cin_total {corner candidate vin} {
    global run_dir
    set sizes [cin_sizes $corner $candidate $vin]
    return [dict get [analysis::cin_parts $sizes $corner $vin [file join $run_dir cin $corner-$candidate-$vin]] total]
}

set candidates {}
set index 0
foreach size [choice n_follower_candidates] {
    set margins [dict create offset {} bandwidth {} cin {}]
    foreach corner $locked {
        set n [half $corner n $index]
        dict lappend margins offset [expr {[dict get $n offset margin] * 1e3}]
        dict lappend margins bandwidth [expr {([dict get $n low f3db] - 4e6) / 1e6}]
    }
    foreach vin {0.3 1.65 3.0} {
        dict lappend margins cin [expr {(100e-15 - [cin_total tt $index $vin]) * 1e15}]
    }
    set least [dict create]
    dict for {name values} $margins {
        dict set least $name [tcl::mathfunc::min {*}$values]
    }
    lappend candidates [dict create index $index size $size least $least]
    incr index
}

# Score: the least margin over the three, each as a share of its limit
proc score {candidate} {
    set least [dict get $candidate least]
    return [tcl::mathfunc::min [expr {[dict get $least offset] / 25.0}] \
        [expr {[dict get $least bandwidth] / 4.0}] [expr {[dict get $least cin] / 100.0}]]
}
set scores [dict create]
foreach candidate $candidates {
    dict set scores [dict get $candidate index] [score $candidate]
}
set n_index [lindex [analysis::greatest $scores] 0]
set chosen [lindex $candidates $n_index]
set n_follower [dict get $chosen size]

# FIGURES AT EVERY CORNER
set halves [dict create]
foreach corner $corners {
    dict set halves $corner p [half $corner p $n_index]
    dict set halves $corner n [half $corner n $n_index]
}
proc fig {corner side key args} {
    global halves
    return [dict get $halves $corner $side $key {*}$args]
}

# STATIC CURRENT
# The active half draws I_Q from VDD. The idle half's QFG device stays at its
# standby fraction, the hold and QFG bias legs of both halves run, and the
# I_REF leg from the bias block counts.
proc static_parts {corner} {
    global ratio
    set scale [dict get $ratio $corner]
    set ib [expr {[choice follower_current] * $scale}]
    set ifb [expr {[choice feedback_current] * $scale}]
    set iq [expr {2 * $ib + $ifb}]
    return [dict create \
        iref [expr {[choice iref] * $scale}] \
        active_half $iq \
        idle_qfg [expr {$iq * [choice standby_fraction]}] \
        hold_legs [expr {2 * $ifb / [choice hold_ratio]}] \
        qfg_bias_legs [expr {2 * $iq / [choice qfg_bias_ratio]}] \
        x_copy_leg [expr {$ifb / [choice hold_ratio]}]]
}
proc total {parts} {
    set sum 0.0
    foreach value [dict values $parts] {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Bias block's own supply current: both core branches, the cascode bias leg
# at the core current, and the divider
proc bias_parts {corner} {
    global bias divider_squares divider_segments
    set icore [dict get $bias $corner icore]
    set vdd [dict get [analysis::corner $corner] vdd]
    return [dict create core [expr {2 * $icore}] cascode_leg $icore \
        divider [expr {$vdd / [resistor_ohms $corner rhigh $divider_squares $divider_segments]}]]
}

# LOOPS IN THE HAND-OVER
# Setpoints 30 mV apart: each loop pushes its own error with its DC
# transconductance, so the two exchange dV gP gN / (gP + gN).
proc exchange {corner} {
    set gp [fig $corner p g_dc]
    set gn [fig $corner n g_dc]
    return [expr {0.03 * $gp * $gn / ($gp + $gn)}]
}

# HEADROOM
# V_DS less V_DSsat of each device of the working half, at the input levels
# of the specification and at the hand-over edge V_SW +- 0.5 V
proc headroom {corner} {
    set vdd [dict get [analysis::corner $corner] vdd]
    set vsw [expr {$vdd / 2}]
    global n_index
    set nf n_follower_$n_index
    set stack [dict get [choice sink] stack]
    set rows {}
    foreach {label out} [list "VDD - 0.2 V" [expr {$vdd - 0.2}] "VDD - 0.1 V" [expr {$vdd - 0.1}]] {
        lappend rows [list $label "P QFG device" [expr {$vdd - $out}] [op $corner p_qfg_1 vdss]]
        lappend rows [list $label "P feedback device" $out [op $corner p_feedback vdss]]
    }
    set edge [expr {$vsw - 0.5}]
    lappend rows [list "V_SW - 0.5 V" "P follower" [expr {$edge - [op $corner p_feedback vgs]}] [op $corner p_follower vdss]]
    lappend rows [list "V_SW - 0.5 V" "P replica sink" [expr {$edge - [op $corner p_replica vgs]}] [expr {$stack * [op $corner sink vdss]}]]
    lappend rows [list "V_SW - 0.5 V" "P follower sink" [op $corner p_feedback vgs] [expr {$stack * [op $corner sink vdss]}]]
    foreach {label out} {"0.1 V" 0.1 "0.2 V" 0.2} {
        lappend rows [list $label "N QFG device" $out [op $corner n_qfg_1 vdss]]
        lappend rows [list $label "N feedback device" [expr {$vdd - $out}] [op $corner n_feedback vdss]]
    }
    set edge [expr {$vsw + 0.5}]
    set xn [expr {$vdd - [op $corner n_feedback vgs]}]
    lappend rows [list "V_SW + 0.5 V" "N follower" [expr {$xn - $edge}] [op $corner $nf vdss]]
    lappend rows [list "V_SW + 0.5 V" "N replica" [expr {$xn - $edge}] [op $corner $nf vdss]]
    lappend rows [list "V_SW + 0.5 V" "N X-node source" [op $corner n_feedback vgs] [expr {$stack * [op $corner source vdss]}]]
    return $rows
}

# Highest OUT at which the N follower keeps V_DSsat, for each drain fix. The
# cascode fix stacks a diode-connected cascode on the replica, so its top
# sits V_GS above the replica's drain and under a cascoded source.
proc drain_fix {corner} {
    global n_index
    set nf n_follower_$n_index
    set vdd [dict get [analysis::corner $corner] vdd]
    set vgs [op $corner $nf vgs]
    set vdsat [op $corner $nf vdss]
    set xn [expr {$vdd - [op $corner n_feedback vgs]}]
    set source_sat [expr {2 * [dict get [choice sink] stack] * [op $corner source vdss]}]
    set cascode [tcl::mathfunc::min [expr {$xn - $vgs - $vdsat}] [expr {$vdd - $source_sat - 2 * $vgs}]]
    set copy [expr {$xn - $vdsat}]
    return [dict create cascode $cascode copy $copy need [expr {$vdd / 2 + 0.5}]]
}

# R_LARGE AND C_BAT
# The QFG node is a high-pass of R_LARGE and C_BAT. Its time constant must
# outlast a full-swing slew by ten times, and the 100 kHz tone of the THD row
# must pass it with at least 0.95 of its amplitude.
set slew_time [expr {2.9 / 5e6}]
proc qfg_filter {corner} {
    global slew_time
    set tau [expr {[fig $corner p rlarge_ohms] * [choice cbat]}]
    set omega [expr {2 * acos(-1) * 1e5}]
    set pass [expr {$omega * $tau / hypot(1.0, $omega * $tau)}]
    return [dict create tau $tau corner_hz [expr {1 / (2 * acos(-1) * $tau)}] \
        duration [analysis::budget $tau [expr {10 * $slew_time}] min] \
        tone [analysis::budget $pass 0.95 min]]
}

# AREA
# Gate area of every device, times three for diffusion, dummies and wiring,
# plus the resistors at twice their body and the C_BAT wells. Guard rings add
# a quarter.
proc area_parts {} {
    global n_follower n_index cbat_cap rlarge rx divider_squares design
    set gates [expr {
        2 * [dict get [choice p_follower] w] * [dict get [choice p_follower] l] +
        2 * [dict get $n_follower w] * [dict get $n_follower l] +
        4 * [dict get [choice sink] w] * [dict get [choice sink] l] * [dict get [choice sink] stack] * [dict get [choice sink] fingers] +
        2 * ([dict get [choice p_feedback] w] * [dict get [choice p_feedback] l] + [dict get [choice n_feedback] w] * [dict get [choice n_feedback] l]) +
        2 * ([dict get [choice p_qfg] w] * [dict get [choice p_qfg] l] + [dict get [choice n_qfg] w] * [dict get [choice n_qfg] l])}]
    set parts [dict create \
        devices [expr {3 * $gates}] \
        isolation [expr {2 * [dict get [cin_sizes tt $n_index] isolation_area]}] \
        cbat [expr {2 * [dict get $cbat_cap well_area]}] \
        rlarge [expr {2 * 2 * [dict get $rlarge area]}] \
        rx [expr {2 * ([dict get $rx p area] + [dict get $rx n area])}]]
    dict set parts rings [expr {0.25 * [total $parts]}]
    return $parts
}

# REPORT HELPERS
proc table {headers rows} {
    set lines [list "| [join $headers { | }] |" "|[string repeat ---| [llength $headers]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}
proc f {format value} {
    return [format $format $value]
}
proc ua {value} {return [format %.2f [expr {$value * 1e6}]]}
proc us {value} {return [format %.2f [expr {$value * 1e6}]]}
proc ff {value} {return [format %.1f [expr {$value * 1e15}]]}
proc mv {value} {return [format %.2f [expr {$value * 1e3}]]}

# Misses of all budgets, as rows of the last table
set misses {}
proc miss {figure corner value limit} {
    global misses
    lappend misses [list $figure $corner $value $limit]
}

# REPORT
set doc {}
lappend doc "# Hand analysis of the buffer and bias" ""
lappend doc "This file is generated by \`analysis/size.tcl\` (\`make analysis\`) from ngspice operating points of single kit devices at every corner, and is rewritten by each run. The sizes it chooses are in \`analysis/sizing.tcl\`. Currents are mirrors of the bias core, so at each corner they scale with the core current. The seven corners of the locked tables come first, then the slow cold and fast hot crossings at 3.0 V (ss_cold and ff_hot), which are not rows of the specification." ""

# bias core
lappend doc "## Bias core" ""
lappend doc "The beta-multiplier core is two sg13_hv_nmos of W = [dict get $core w] um, L = [dict get $core l] um (one unit against [dict get $core ratio]) and an rppd resistor of [f %g [dict get $core squares]] squares at [dict get $core width] um in [dict get $core segments] segments ([f %.1f [expr {[dict get $rcore ohms] / 1e3}]] kOhm at tt with the [expr {2 * [dict get $core segments]}] contact heads of [f %.1f [expr {[heads tt rppd] / 2}]] Ohm each). The PMOS mirror is ideal in this run. MN2's drain is held at the V_GS of the diode MBN3 ([dict get $core drain w] / [dict get $core drain l] um) at the core current, as the cascode bias leg holds it in the block. I_REF is [ua [choice iref]] uA at tt, [f %.0f [expr {[choice iref] / [choice core_current]}]] times the core current." ""
set rows {}
foreach corner $corners {
    lappend rows [list $corner [f %.4f [expr {[dict get $bias $corner icore] * 1e6}]] [f %.3f [dict get $bias $corner vgs]] [f %.3f [dict get $bias $corner vdrain]] [f %.3f [dict get $ratio $corner]] [ua [expr {[choice iref] * [dict get $ratio $corner]}]]]
}
lappend doc [table {corner "core (uA)" "V_GS (V)" "MN2 drain (V)" "ratio to tt" "I_REF (uA)"} $rows] ""
lappend doc "The largest ratio at a locked corner is [f %.3f $ratio_max] ($ratio_max_corner), and the least at any corner is [f %.3f $ratio_min] ($ratio_min_corner). The temperature row of the bias block compares 125 C with -40 C at one process. Here ss at 125 C over ss at -40 C is [f %.2f [expr {[dict get $ratio ss_hot] / [dict get $ratio ss_cold]}]], against a limit of 2.5." ""

# devices
lappend doc "## Devices at their bias" ""
lappend doc "Each device at its current at that corner, V_SB = 0. gm/I in 1/V, capacitances in fF, gds in nS, current density in nA per um of width." ""
set rows {}
foreach corner $corners {
    foreach name [list p_follower n_follower_$n_index p_feedback n_feedback p_qfg_1 n_qfg_1 sink source] {
        set id [op $corner $name ids]
        set size [expr {$name eq "n_follower_$n_index" ? $n_follower : ($name in {sink source} ? [choice sink] : [choice [string map {_1 ""} $name]])}]
        lappend rows [list $corner $name [f %.3f [op $corner $name vgs]] [f %.1f [expr {[op $corner $name gm] / $id}]] \
            [f %.3f [expr {[op $corner $name gmb] / [op $corner $name gm]}]] [f %.2f [expr {[op $corner $name gds] * 1e9}]] \
            [ff [op $corner $name cgg]] [ff [op $corner $name cgb]] [f %.1f [expr {$id / [dict get $size w] * 1e9}]] [f %.3f [op $corner $name vdss]]]
    }
}
lappend doc [table {corner device "V_GS (V)" gm/I gmb/gm gds C_gg C_gb density "V_DSsat (V)"} $rows] ""

# N follower selection
lappend doc "## Well junctions and resistors" ""
lappend doc "Junction capacitance per area (aF/um2) and per perimeter (aF/um) of the kit's well diodes at each reverse bias, solved from three shapes of each junction at 100 kHz: the isolated p-well to its NWell and nBuLay (dpwdnw), the isolation to the substrate (ddnwpsub), and an NWell to the substrate, for which the kit has no model of its own, so ddnwpsub stands in and its area part is the deep nBuLay bottom, not a shallow NWell's. The fixed part of each model is left out of these columns and kept in the sums." ""
set rows {}
foreach corner $corners {
    foreach kind [dict keys [dict get $wells $corner]] {
        set row [list $corner [string map {_ " "} $kind]]
        foreach level [dict keys [dict get $wells $corner $kind]] {
            lappend row "[f %.0f [expr {[dict get $wells $corner $kind $level area] * 1e18}]] / [f %.0f [expr {[dict get $wells $corner $kind $level perimeter] * 1e18}]]"
        }
        lappend rows $row
    }
}
set levels [dict keys [dict get $wells tt pwell_isolation]]
lappend doc [table [list corner junction {*}[lmap level $levels {string cat "$level V"}]] $rows] ""
lappend doc "Sheet resistance (Ohm/sq) of rhigh and rppd at the drawn widths, from the kit's resistor subcircuits at 0.1 V." ""
set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach kind {rhigh rppd} {
        foreach width {0.5 1.0} {
            lappend row [f %.0f [dict get $sheets $corner $kind $width sheet]]
        }
    }
    lappend rows $row
}
lappend doc [table {corner "rhigh 0.5 um" "rhigh 1.0 um" "rppd 0.5 um" "rppd 1.0 um"} $rows] ""

lappend doc "## N follower" ""
lappend doc "Offset wants a large gate area, bandwidth a large gmb at small C_X, and input capacitance a small gate and p-well. Each candidate's least margin over the seven locked corners is below (mV, MHz and fF; bandwidth at 10 pF, input capacitance at tt at the worst of 0.3 V, 1.65 V and 3.0 V). The candidate with the best least margin, each as a share of its limit, is kept." ""
set rows {}
foreach candidate $candidates {
    set size [dict get $candidate size]
    set least [dict get $candidate least]
    lappend rows [list "[dict get $size w] / [dict get $size l]" [f %.2f [dict get $least offset]] [f %.2f [dict get $least bandwidth]] [f %.1f [dict get $least cin]] [f %.3f [score $candidate]] [expr {[dict get $candidate index] == $n_index ? "kept" : ""}]]
}
lappend doc [table {"W / L (um)" "offset margin" "bandwidth margin" "C_in margin" score ""} $rows] ""
if {[score $chosen] < 0} {
    lappend doc "No candidate closes offset, bandwidth and input capacitance together. The one kept has the least shortfall. The topology change this points to is taken up in the design review table." ""
}

# STATIC CURRENT (R7)
lappend doc "## Static current (R7)" ""
lappend doc "The active half draws its QFG current I_Q = 2 I_B + I_FB from VDD. The idle half's QFG gate is held [mv [fig tt p standby_step]] mV short of its bias at tt, so the device carries [f %.4f [choice standby_fraction]] of I_Q. The limit is 20 uA at every corner. The architecture's tt budget is 19 uA over the largest I_REF ratio, [f %.2f [expr {19 / $ratio_max}]] uA here." ""
set rows {}
foreach corner $corners {
    set parts [static_parts $corner]
    set value [expr {[total $parts] * 1e6}]
    set budget [analysis::budget $value 20 max]
    if {$corner in $locked && ![dict get $budget ok]} {miss static_current $corner [f %.2f $value] 20}
    lappend rows [list $corner {*}[lmap part [dict values $parts] {ua $part}] [f %.2f $value] [f %.2f [dict get $budget margin]]]
}
lappend doc [table [list corner {*}[lmap key [dict keys [static_parts tt]] {string map {_ " "} $key}] "total (uA)" "margin (uA)"] $rows] ""
set tt_static [expr {[total [static_parts tt]] * 1e6}]
lappend doc "At tt the total is [f %.2f $tt_static] uA against the tt budget of [f %.2f [expr {19 / $ratio_max}]] uA." ""

lappend doc "### Bias block supply current" ""
lappend doc "Both core branches, one cascode bias leg at the core current, and the V_SW divider of two halves of [f %g [expr {$divider_squares / 2}]] squares of rhigh at [choice rhigh_width] um, each in $half_segments segments of [f %.3f $divider_segment] um. The limit is 5 uA." ""
set rows {}
foreach corner $corners {
    set parts [bias_parts $corner]
    set value [expr {[total $parts] * 1e6}]
    set budget [analysis::budget $value 5 max]
    if {$corner in $locked && ![dict get $budget ok]} {miss supply_current $corner [f %.2f $value] 5}
    lappend rows [list $corner {*}[lmap part [dict values $parts] {ua $part}] [f %.2f $value] [f %.2f [dict get $budget margin]]]
}
lappend doc [table {corner "core (uA)" "cascode leg (uA)" "divider (uA)" "total (uA)" "margin (uA)"} $rows] ""

# HAND-OVER (R3, R4)
lappend doc "## Loops in the hand-over (R3, R4)" ""
lappend doc "Each X node has the DC resistance R_X ([choice rx_kind] at [choice [choice rx_kind]_width] um, [dict get $rx p squares] squares or [f %.0f [expr {[choice rx_p] / 1e3}]] kOhm at tt in the P half, [dict get $rx n squares] squares or [f %.0f [expr {[choice rx_n] / 1e3}]] kOhm in the N half) in series with the hold diode's 1/gm, to the hold level. A loop then turns an OUT error into output current with g = gmb R_X gm_FB. With setpoints 30 mV apart, the two loops exchange 30 mV gP gN / (gP + gN), which must stay under I_B. While a half is off, its feedback device is cut by a series switch. Its current is then the switch's subthreshold leakage, estimated as I_FB exp(-V_GS gm/I) from the feedback device's own operating point." ""
set rows {}
foreach corner $corners {
    set value [exchange $corner]
    set limit [fig $corner p ib]
    set budget [analysis::budget $value $limit max]
    if {$corner in $locked && ![dict get $budget ok]} {miss hand_over_exchange $corner [ua $value] [ua $limit]}
    set leak [expr {[fig $corner p ifb] * exp(-[op $corner p_feedback vgs] * [op $corner p_feedback gm] / [op $corner p_feedback ids])}]
    lappend rows [list $corner [f %.1f [expr {[fig $corner p g_dc] * 1e6}]] [f %.1f [expr {[fig $corner n g_dc] * 1e6}]] [ua $value] [ua $limit] [ua [dict get $budget margin]] [f %.3f [expr {$leak * 1e9}]]]
}
lappend doc [table {corner "gP (uS)" "gN (uS)" "exchange (uA)" "I_B (uA)" "margin (uA)" "off-half leakage (nA)"} $rows] ""

# PEAK CURRENT (R5)
proc at_least {current above} {
    if {$above} {
        return ">= [ua $current]"
    }
    return [ua $current]
}
lappend doc "## Peak output current (R5)" ""
lappend doc "On a large step the X node swings from its quiescent level (the feedback device's V_GS) to the rail, and C_BAT passes that swing to the QFG gate with the coupling C_BAT / (C_BAT + C_Q). The peak is the QFG device's current at its quiescent V_GS plus that kick, read from a ladder of its operating points up to 64 I_Q; above its top the table gives the top rung as a lower bound (marked >=), which is all the budgets need. A half that turns on in mid-step starts from its standby level instead, the standby step below its bias. Slew at 10 pF needs 50 uA and the THD row at 47 pF needs 29.5 uA (2 Vpp at 100 kHz)." ""
set rows {}
foreach corner $corners {
    foreach side {p n} {
        set peak [fig $corner $side peak]
        set standby [fig $corner $side peak_standby]
        set slew [analysis::budget [expr {$standby * 1e6}] 50 min]
        set thd [analysis::budget [expr {$peak * 1e6}] 29.5 min]
        if {$corner in $locked && ![dict get $slew ok]} {miss "peak_current_$side (slew)" $corner [ua $standby] 50}
        if {$corner in $locked && ![dict get $thd ok]} {miss "peak_current_$side (thd)" $corner [ua $peak] 29.5}
        lappend rows [list $corner [string toupper $side] [ua [fig $corner $side iq]] [mv [fig $corner $side swing]] \
            [f %.3f [fig $corner $side coupling]] [ff [fig $corner $side c_q]] [at_least $peak [fig $corner $side peak_above]] [mv [fig $corner $side standby_step]] [at_least $standby [fig $corner $side peak_standby_above]] \
            [f %.1f [dict get $slew margin]] [f %.1f [dict get $thd margin]]]
    }
}
lappend doc [table {corner half "I_Q (uA)" "X swing (mV)" coupling "C_Q (fF)" "peak (uA)" "standby step (mV)" "peak from standby (uA)" "slew margin (uA)" "THD margin (uA)"} $rows] ""

# BANDWIDTH (R6)
lappend doc "## Bandwidth and peaking (R6)" ""
lappend doc "Each half's loop is two integrators, X and OUT. The closed loop is gmb Z_X gm_out / (s C_L + gmb Z_X gm_out), with Z_X the X node's R_X in parallel with C_X, and gm_out the feedback device's gm plus the QFG device's gm through the C_BAT coupling. The bound sqrt(gmb gm_out / (C_X C_L)) of the review is the pair's natural frequency f0, and the plan's budget asks gmb gm_out of at least 5e-10 S2 at C_X = 150 fF, scaled here to the counted C_X. The -3 dB frequency and peaking come from the closed loop above on a grid of frequencies. Limits: 4 MHz at 10 pF, 3 dB of peaking at 10 pF and 47 pF. C_BAT's NWell sits on the P QFG node, which stays above VSS; in the N half it sits on X_N, because on a rising step X_N falls some 2.4 V and would drive a well on the N QFG node below VSS, where its junction to the substrate clamps it and leaves C_BAT's charge wrong (review of the changed plan, C3). The well then loads X_N directly, in the column 'cbat well'." ""
set rows {}
foreach corner $corners {
    foreach side {p n} {
        set low [fig $corner $side low]
        set high [fig $corner $side high]
        set needed [expr {[choice bandwidth_bound] * [fig $corner $side c_x] / 150e-15}]
        set bandwidth [analysis::budget [expr {[dict get $low f3db] / 1e6}] 4 min]
        set peak_low [analysis::budget [dict get $low peaking_db] 3 max]
        set peak_high [analysis::budget [dict get $high peaking_db] 3 max]
        if {$corner in $locked} {
            if {![dict get $bandwidth ok]} {miss "bandwidth_$side" $corner [f %.2f [dict get $bandwidth value]] 4}
            if {![dict get $peak_low ok]} {miss "peaking_${side} 10p" $corner [f %.2f [dict get $peak_low value]] 3}
            if {![dict get $peak_high ok]} {miss "peaking_${side} 47p" $corner [f %.2f [dict get $peak_high value]] 3}
        }
        lappend rows [list $corner [string toupper $side] [f %.1f [expr {[fig $corner $side gmb] * 1e6}]] [f %.1f [expr {[fig $corner $side gm_out] * 1e6}]] \
            [f %.2f [expr {[fig $corner $side product] * 1e10}]] [f %.2f [expr {$needed * 1e10}]] [ff [fig $corner $side c_x]] \
            [f %.0f [expr {[fig $corner $side r_x] / 1e3}]] [f %.2f [expr {[dict get $low f0] / 1e6}]] [f %.2f [dict get $low q]] \
            [f %.2f [dict get $bandwidth value]] [f %.2f [dict get $low peaking_db]] [f %.2f [expr {[dict get $high f3db] / 1e6}]] [f %.2f [dict get $high peaking_db]]]
    }
}
lappend doc [table {corner half "gmb (uS)" "gm_out (uS)" "gmb gm_out (1e-10 S2)" "needed (1e-10 S2)" "C_X (fF)" "R_X (kOhm)" "f0 10p (MHz)" "Q 10p" "f3dB 10p (MHz)" "peaking 10p (dB)" "f3dB 47p (MHz)" "peaking 47p (dB)"} $rows] ""
lappend doc "C_X part by part at tt (fF):" ""
set rows {}
foreach side {p n} {
    set parts [fig tt $side c_x_parts]
    lappend rows [list [string toupper $side] {*}[lmap value [dict values $parts] {ff $value}] [ff [fig tt $side c_x]]]
}
lappend doc [table [list half {*}[lmap key [dict keys [fig tt p c_x_parts]] {string map {_ " "} $key}] total] $rows] ""

# OFFSET (R2)
lappend doc "## Offset (R2)" ""
lappend doc "The random part combines the pair's threshold, current-factor and drawn-size mismatch (referred to the bulk by gm/gmb and I/gmb), the sink pair at [f %.2f [expr {[choice sink_sigma] * 100}]] % sigma, the X node's quiescent level (hold diode against feedback device, and the QFG device against its bias leg, through R_X gmb), and the switch's branches scaling within 0.5 %. The systematic part is the drain-voltage term at the rail where each half works: 3.1 V for P, 0.2 V for N, with the follower's gds taken at the replica's V_DS, midway and its own V_DS and averaged by Simpson's rule. The N replica's drain sits on a copy of X, so its term is three sigma of that copy's mismatch; the column 'unfixed' shows what it would be with the replica diode-connected. A second systematic term comes from the idle half: its QFG device carries the standby fraction of I_Q into OUT and its followers, scaled to the same fraction, take 2 I_B of that back, so a net fraction of I_FB enters OUT. The working half's feedback device then carries that much less than I_FB, and X moves by ln(I_FB / (I_FB - I_idle)) / (gm/I), read at the input over R_X gmb. Near the rails the idle followers have no headroom to take that current back, so a device on OUT mirrored from the standby leg returns it; the random column 'return' is the mismatch of the two copies of the leg. The third systematic term is the feedback device's own drain voltage: the hold diode sits at V_DS = V_GS and the feedback device's drain on OUT, so its gds adds current that X takes back. A cascode in the series switch holds the feedback device at the hold diode's V_DS; the column 'feedback drain' is the term divided by the cascode's gain (the feedback device's own gm/gds), and 'uncascoded' is the term without it. The systematic terms are added in magnitude (their signs are not worked out here). The limit is 25 mV on mean + 3 sigma." ""
set rows {}
foreach corner $corners {
    foreach side {p n} {
        set random [fig $corner $side random]
        set budget [fig $corner $side offset]
        if {$corner in $locked && ![dict get $budget ok]} {miss "offset_$side" $corner [mv [dict get $budget value]] 25}
        lappend rows [list $corner [string toupper $side] [mv [dict get $random vt]] [mv [dict get $random beta]] [mv [dict get $random size]] [mv [dict get $random sink]] \
            [mv [fig $corner $side x_term]] [mv [fig $corner $side switch_term]] [mv [fig $corner $side return_term]] [mv [fig $corner $side sigma]] \
            [mv [fig $corner $side drain]] [mv [fig $corner $side drain_unfixed]] [mv [fig $corner $side idle_term]] \
            [mv [fig $corner $side feedback_term]] [mv [fig $corner $side feedback_unfixed]] [mv [dict get $budget value]] [mv [dict get $budget margin]]]
    }
}
lappend doc [table {corner half "V_T" beta size sink "X level" switch return "sigma" "drain term" "unfixed" "idle QFG" "feedback drain" "uncascoded" "mean + 3 sigma" margin} $rows] ""
lappend doc "All in mV." ""

# INPUT CAPACITANCE (R1)
lappend doc "## Input capacitance (R1)" ""
set sizes [cin_sizes tt $n_index]
lappend doc "Every part on IN for a 10 ns step through 100 kOhm, with OUT, X and the supplies held. The input drives the followers' bulks, so each follower gives its bulk charge's own capacitances (C_bg with the gate-bulk overlap, and C_bs + C_bd, the bulk's coupling to the channel) and its source and drain junctions. The N follower's p-well ([f %.1f [dict get $sizes pwell_area]] um2) sees its isolation ([f %.1f [dict get $sizes isolation_area]] um2), which hangs on VDD through the off-biased pseudo-resistor, so within the step the two junctions are in series. The P follower's NWell ([f %.1f [dict get $sizes nwell_area]] um2) goes to the substrate through the kit's deep-NWell model, which is the nearest the kit has to a plain NWell. The limit is 100 fF and the plan's budget 80 fF at tt and 90 fF at the worst corner." ""
set rows {}
foreach corner $corners {
    foreach vin {0.3 1.65 3.0} {
        set parts [analysis::cin_parts [cin_sizes $corner $n_index $vin] $corner $vin [file join $run_dir cin_final $corner-$vin]]
        set total [dict get $parts total]
        set budget [analysis::budget [expr {$total * 1e15}] 100 max]
        if {$corner in $locked && ![dict get $budget ok]} {miss "input_capacitance at $vin V" $corner [ff $total] 100}
        set names [lsearch -all -inline -not [dict keys $parts] total]
        lappend rows [list $corner $vin {*}[lmap name $names {ff [dict get $parts $name]}] [ff $total] [f %.1f [dict get $budget margin]]]
    }
}
lappend doc [table [list corner "IN (V)" {*}[lmap name $names {string map {_ " "} $name}] "total (fF)" "margin (fF)"] $rows] ""
lappend doc "The kit's isolbox model leaks enough at 125 C that a 1 GOhm pseudo-resistor lets the isolation sag 0.2 V below VDD. The pseudo-resistor must therefore stay below about 100 MOhm at 125 C, and its time constant with the isolation's own capacitance then still lasts microseconds." ""

# R_LARGE C_BAT
lappend doc "## R_LARGE and C_BAT" ""
lappend doc "R_LARGE is [dict get $rlarge squares] squares of rhigh at [choice rhigh_width] um ([f %.1f [expr {[choice rlarge] / 1e6}]] MOhm at tt), and C_BAT a [f %.2f [expr {[choice cbat] * 1e12}]] pF PMOS capacitor of [f %.0f [dict get $cbat_cap gate_um2]] um2 of gate, with its NWell on the QFG node in the P half and on X_N in the N half (see Bandwidth and peaking). A full-swing slew lasts [us $slew_time] us. C_BAT is [f %.0f [expr {[choice cbat] / [op tt p_qfg_1 cgg]}]] times the P QFG device's C_gg at tt, against at least five." ""
set rows {}
foreach corner $corners {
    set filter [qfg_filter $corner]
    if {$corner in $locked} {
        if {![dict get $filter duration ok]} {miss "R_LARGE C_BAT against slew" $corner [us [dict get $filter tau]] [us [expr {10 * $slew_time}]]}
        if {![dict get $filter tone ok]} {miss "R_LARGE C_BAT at 100 kHz" $corner [f %.3f [dict get $filter tone value]] 0.95}
    }
    lappend rows [list $corner [f %.2f [expr {[fig $corner p rlarge_ohms] / 1e6}]] [us [dict get $filter tau]] [f %.1f [expr {[dict get $filter corner_hz] / 1e3}]] \
        [us [dict get $filter duration margin]] [f %.3f [dict get $filter tone value]]]
}
lappend doc [table {corner "R_LARGE (MOhm)" "tau (us)" "corner (kHz)" "margin over 10 slews (us)" "pass at 100 kHz"} $rows] ""

# HEADROOM
lappend doc "## Headroom" ""
lappend doc "V_DS less V_DSsat (V) of each device of the working half: P at 3.1 V and 3.2 V (VDD less 0.2 V and 0.1 V) and at its lower hand-over edge V_SW - 0.5 V, N at 0.1 V and 0.2 V and at its upper edge V_SW + 0.5 V, with V_SW = VDD / 2. The sinks and the X-node sources are two gates in series, so they need twice a finger's V_DSsat. V_DSsat is the PSP model's own figure at the device's current, which in weak inversion is some four U_T. A QFG device a little inside it near a rail still carries most of its current, and its loop makes up the rest through the feedback device. The binding offset range ends at 0.2 V and 3.1 V; 0.1 V and 3.2 V are the levels of the stretch rows offset_low_rail and offset_high_rail and of the static current sweep." ""
set headers [list device OUT]
set table_rows [dict create]
foreach corner $corners {
    lappend headers $corner
    foreach row [headroom $corner] {
        lassign $row out name vds vdsat
        set key "$name|$out"
        dict lappend table_rows $key [f %.3f [expr {$vds - $vdsat}]]
        if {$corner in $locked && $vds - $vdsat < 0} {
            # 0.1 V and 3.2 V are the stretch rows' levels (offset_low_rail,
            # offset_high_rail); the binding range ends at 0.2 V and 3.1 V.
            set range [expr {$out in {"0.1 V" "VDD - 0.1 V"} ? "stretch" : "binding"}]
            miss "headroom of $name at $out ($range range)" $corner [f %.3f [expr {$vds - $vdsat}]] 0
        }
    }
}
set rows {}
dict for {key values} $table_rows {
    lassign [split $key |] name out
    lappend rows [list $name $out {*}$values]
}
lappend doc [table [lreplace $headers 1 1 level] $rows] ""

# DRAIN FIX
lappend doc "## Drain voltage of the N follower" ""
lappend doc "The highest OUT at which the N follower keeps V_DSsat, for each way of matching its V_DS to the replica's, against the hand-over edge V_SW + 0.5 V." ""
set rows {}
foreach corner $corners {
    set fix [drain_fix $corner]
    lappend rows [list $corner [f %.3f [dict get $fix cascode]] [f %.3f [dict get $fix copy]] [f %.3f [dict get $fix need]]]
}
lappend doc [table {corner "cascode (V)" "X copy (V)" "needed (V)"} $rows] ""
set fix [drain_fix ss_cold]
set chosen_fix [expr {[dict get $fix cascode] >= [dict get $fix need] ? "cascode" : "copy"}]
set nf n_follower_$n_index
set c_p [expr {[op tt $nf cgdol] * 2 + 2e-15}]
set gain_ratio [expr {[op tt $nf gm] / [op tt $nf gmb]}]
set cc [expr {$gain_ratio / 0.01 * $c_p}]
set scaling_shift [dict create]
foreach corner {tt ss_cold} {
    dict set scaling_shift $corner [expr {log(1.0 / [choice standby_fraction]) / ([op $corner $nf gm] / [op $corner $nf ids]) * [op $corner $nf gm] / [op $corner $nf gmb]}]
}
# Cost of leaving the N follower and replica at full current while the P
# half works: they push 2 I_B into OUT, the P QFG device's DC current is held
# by its gate bias, so the P feedback device must sink I_Q instead of I_FB.
# Its V_GS, and with it XP, rises by ln(I_Q / I_FB) / (gm/I), which the P
# loop reads as an input error of that rise over R_X gmb.
set unscaled [dict create]
foreach corner $locked {
    set rise [expr {log([fig $corner p iq] / [fig $corner p ifb]) / ([op $corner p_feedback gm] / [op $corner p_feedback ids])}]
    dict set unscaled $corner [dict create rise $rise offset [expr {$rise / ([fig $corner p r_x] * [fig $corner p gmb])}] \
        static [expr {[total [static_parts $corner]] + 2 * [fig $corner p ib] * (1 - [choice standby_fraction])}]]
}
lassign [analysis::greatest [dict map {corner value} $unscaled {dict get $value offset}]] unscaled_offset_corner unscaled_offset
lassign [analysis::greatest [dict map {corner value} $unscaled {dict get $value static}]] unscaled_static_corner unscaled_static
if {$chosen_fix eq "copy"} {
    lappend doc "At the slow cold crossing the cascode leaves the N follower without V_DSsat below the edge, so the replica's drain goes on a copy of the X node and the shared gate is set by a slow auxiliary loop. With a slow auxiliary loop the gate must be coupled to OUT by a capacitor C_C much larger than its capacitance C_P to nodes that do not follow OUT (the two drain overlaps and about 2 fF of the loop's output, [ff $c_p] fF at tt). A gain error of 1 % needs C_C of (gm / gmb) / 0.01 times C_P, that is [f %.2f [expr {$cc * 1e12}]] pF, with its well side on OUT." ""
    lappend doc "The slow loop also holds V_GS while the switch scales the half's currents. A drop to the standby fraction [f %.4f [choice standby_fraction]] then moves the setpoint by ln(1 / fraction) / (gm/I) times gm / gmb, [mv [dict get $scaling_shift tt]] mV at tt and [mv [dict get $scaling_shift ss_cold]] mV at ss_cold. That is far beyond the offset and THD budgets, so this fix works only if the switch leaves the N follower's and replica's currents unscaled, or if the auxiliary loop follows the switch." ""
    lappend doc "Leaving them unscaled fails too. While the P half works, the two N branches push 2 I_B into OUT. The P QFG device's DC current is held by its gate bias, so the P feedback device must sink I_Q in place of I_FB: its V_GS, and XP with it, rises by ln(I_Q / I_FB) / (gm/I), which the P loop reads as an input error of that rise over R_X gmb. That error reaches [mv $unscaled_offset] mV ($unscaled_offset_corner), against the 25 mV offset row that the random part already nearly fills, and the static current reaches [f %.2f [expr {$unscaled_static * 1e6}]] uA ($unscaled_static_corner) against 20 uA. What is left is an auxiliary loop that follows the switch: the replica's gate driven from its own drain through a level shift, as a diode connection that holds the drain at the X copy, settling within the hand-over's share of a 100 kHz period. The diode connection then makes the gate follow OUT by itself, so C_C goes: on a diode connection it would make the gate lag OUT by some 50 mV at each crossing (review of the changed plan, C4). That loop is not designed here, and the point stays open in the design review." ""
} else {
    lappend doc "The cascode keeps V_DSsat up to the edge at the slow cold crossing, so the follower is cascoded from a diode-connected device stacked on the replica." ""
}

# CURRENT SWITCH
# A PMOS pair compares OUT with V_SW and steers the tail current I_REF
# between the two halves' bias mirrors, which add the standby share to each.
# Each source has a degeneration resistor R in rppd, so the input difference
# for shares x and 1 - x is (2x - 1) I R + n U_T ln(x / (1 - x)); I R tracks
# U_T ln K over the corners because the core's current is set by rppd too.
set switch_r [expr {[choice switch_degeneration] / [choice iref]}]
set switch_res [resistor rppd $switch_r [choice switch_segments]]
proc switch_span {corner share} {
    global switch_r design ratio
    set itail [expr {[choice iref] * [dict get $ratio $corner]}]
    set r [expr {$switch_r * [sheet $corner rppd] / [sheet tt rppd]}]
    set gm_over_i [expr {[op $corner switch_pair gm] / [op $corner switch_pair ids]}]
    return [analysis::pair_span $share $itail $r $gm_over_i]
}
lappend doc "## Current switch" ""
lappend doc "A PMOS pair of [dict get [choice switch_pair] w] / [dict get [choice switch_pair] l] um compares OUT with V_SW and steers the tail current I_REF between the two halves' bias mirrors; each mirror adds the standby share, so an idle half keeps [f %.4f [choice standby_fraction]] of its currents. Every branch of a half (follower, replica, X-node bias, QFG bias) takes its current from that half's mirror, so all scale alike. Each source of the pair has a degeneration resistor of rppd, [dict get $switch_res squares] squares at [choice rppd_width] um ([f %.0f [expr {$switch_r / 1e3}]] kOhm at tt), and the input difference for shares x and 1 - x is (2x - 1) I_REF R + ln(x / (1 - x)) / (gm/I). The hand-over must be complete within V_SW +- [choice switch_edge] V, where both followers keep their headroom. Outside V_SW +- 0.5 V one device of the pair carries the whole tail: at OUT = 0.1 V the conducting device may leave saturation, which a fully steered pair tolerates because its partner is cut off by some 1.5 V and the tail source keeps about 2.5 V. The hand-over is sharpest at the cold corners (+-0.16 V from 10 % to 90 %), which the THD bench will show. The series switch that cuts each feedback device is a device of the feedback device's own size with its gate on a rail, which adds little to V_DS where the feedback device has volts to spare." ""
set rows {}
foreach corner $corners {
    set itail [expr {[choice iref] * [dict get $ratio $corner]}]
    set r [expr {$switch_r * [sheet $corner rppd] / [sheet tt rppd]}]
    set span90 [switch_span $corner 0.9]
    set span99 [switch_span $corner 0.99]
    set budget [analysis::budget $span99 [choice switch_edge] max]
    if {$corner in $locked && ![dict get $budget ok]} {miss "hand-over at 99 %" $corner [f %.3f $span99] [choice switch_edge]}
    lappend rows [list $corner [ua $itail] [f %.0f [expr {$r / 1e3}]] [f %.3f [expr {$itail * $r}]] [f %.1f [expr {[op $corner switch_pair gm] / [op $corner switch_pair ids]}]] [f %.3f $span90] [f %.3f $span99] [f %.3f [dict get $budget margin]]]
}
lappend doc [table {corner "I_REF (uA)" "R (kOhm)" "I_REF R (V)" "gm/I" "10 % to 90 % (+- V)" "1 % to 99 % (+- V)" "margin (V)"} $rows] ""

# AREA
set area [area_parts]
lappend doc "## Area" ""
lappend doc "An estimate from gate areas (three times for diffusion, dummies and wiring), resistors at twice their body, C_BAT's wells and the isolation, with a quarter added for guard rings. The stretch limit is 20000 um2 and the plan's budget 12000 um2." ""
lappend doc [table [list {*}[lmap key [dict keys $area] {string map {_ " "} $key}] "total (um2)"] [list [list {*}[lmap value [dict values $area] {f %.0f $value}] [f %.0f [total $area]]]]] ""

# SIZES
set sizing [dict create \
    iref [choice iref] \
    follower_current [choice follower_current] \
    feedback_current [choice feedback_current] \
    qfg_current [expr {2 * [choice follower_current] + [choice feedback_current]}] \
    standby_fraction [choice standby_fraction] \
    p_follower [choice p_follower] \
    n_follower $n_follower \
    drain_fix $chosen_fix \
    drain_fix_loop open \
    sink [choice sink] \
    x_source [choice sink] \
    p_feedback [choice p_feedback] \
    n_feedback [choice n_feedback] \
    p_hold [dict create w [expr {[dict get [choice p_feedback] w] / [choice hold_ratio]}] l [dict get [choice p_feedback] l]] \
    n_hold [dict create w [expr {[dict get [choice n_feedback] w] / [choice hold_ratio]}] l [dict get [choice n_feedback] l]] \
    p_qfg [choice p_qfg] \
    n_qfg [choice n_qfg] \
    qfg_bias_ratio [choice qfg_bias_ratio] \
    cbat [dict create capacitance [choice cbat] gate_um2 [f %.1f [dict get $cbat_cap gate_um2]]] \
    rlarge [dict create ohms [choice rlarge] squares [dict get $rlarge squares] segments [choice rlarge_segments] width [choice rhigh_width]] \
    rx_p [dict create kind [choice rx_kind] ohms [choice rx_p] squares [dict get $rx p squares] segments [choice rx_segments] width [choice [choice rx_kind]_width]] \
    rx_n [dict create kind [choice rx_kind] ohms [choice rx_n] squares [dict get $rx n squares] segments [choice rx_segments] width [choice [choice rx_kind]_width]] \
    core $core \
    core_current [choice core_current] \
    vsw_divider [dict create squares $divider_squares segments $divider_segments width [choice rhigh_width]] \
    x_compensation none \
    switch_pair [choice switch_pair] \
    switch_degeneration [dict create kind rppd ohms [f %.0f $switch_r] squares [dict get $switch_res squares] segments [choice switch_segments] width [choice rppd_width]] \
    p_feedback_switch [choice p_feedback] \
    n_feedback_switch [choice n_feedback]]
lappend doc "## Sizes" ""
lappend doc "Written to \`analysis/sizing.tcl\`. Sizes in um, currents in A at tt." ""
set rows {}
dict for {key value} $sizing {
    lappend rows [list [string map {_ " "} $key] $value]
}
lappend doc [table {item value} $rows] ""

# MISSES
# SIZING ATTEMPTS
lappend doc "## Sizing attempts" ""
lappend doc "The N side pulls three ways: offset wants a large R_X gmb and large QFG and follower areas, bandwidth and peaking want a small R_X C_X, and the input capacitance a small N follower and p-well. The attempts that led to this design, each a study of this script with its choices changed on the command line, are in doc/sizing_attempts.md, which \`make attempts\` (analysis/attempts.tcl) writes from those runs. The design here meets offset, slew current, bandwidth and peaking at every locked corner, and no attempt closed the input capacitance at 0.3 V at the hot corners." ""

lappend doc "## Misses at the locked corners" ""
if {[llength $misses] == 0} {
    lappend doc "Every budget above has a margin at every locked corner." ""
} else {
    lappend doc "These budgets have no margin at a locked corner. Each stands in signoff/pending until the circuit that answers it is built and passes." ""
    lappend doc [table {figure corner value limit} $misses] ""
}

# WRITE
set out [open [file join [expr {$study ? $run_dir : [file join $root analysis]}] sizing.tcl] w]
puts $out "# Generated by analysis/size.tcl (make analysis); edit the generator, not this file."
puts $out "set sizing {"
dict for {key value} $sizing {
    puts $out "    $key [list $value]"
}
puts $out "}"
close $out

set out [open [file join [expr {$study ? $run_dir : [file join $root doc]}] hand_analysis.md] w]
puts -nonewline $out [join $doc \n]
close $out

puts "analysis: N follower [dict get $n_follower w] / [dict get $n_follower l] um, drain fix $chosen_fix, [llength $misses] misses at the locked corners"
foreach row $misses {
    puts "  miss: [join $row {, }]"
}
