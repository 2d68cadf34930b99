# Draws the planted layout of the marked-set cases with the generators: a
# cascoded NMOS mirror in the top cell, whose units drain into the sources of
# its cascodes, and in a subcell a split array whose A is diode-connected.
# Their sets go into properties of the top cell, as the cells' layout scripts
# leave them.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
foreach file [lsort [glob [file join $root primitives *.tcl]]] {
    if {[file tail $file] ni {make_cell.tcl draw.tcl}} {
        source $file
    }
}

# Single-finger islands can be moved and mirrored whole by the plant scripts.
set mirror [dict merge [achlay::mirror_array_defaults] {
    device hv_nmos
    w 1.0
    l 1.0
    fingers 4
    pattern "DAD DBBD DAD/DBD DAAD DBD"
    cascode_w 1.0
    cascode_l 1.0
    cascode_pattern "DAAD DBBBBD DAAD"
    legs {A IN B OUT}
    input IN
    source VSS
    cascode_gate VC
    ring ptap
    ring_net VSS
}]

set core [dict merge [achlay::split_array_defaults] {
    w 1.0
    l 1.0
    pattern "DAD DBBD DAD/DBD DAAD DBD"
    gate NA
    drains {A NA B D2}
    sources {A SA B SB}
    ring ptap
    ring_net VSS
}]

set status [catch {
    drc off
    snap internal
    cd $::env(PLANT_OUT)

    # CORE SUBCELL
    # Its pins are labelled but are no ports, and the ring stays unlabelled,
    # since nothing joins it to the mirror's VSS.
    load centroid_marked_core -force
    achlay::reset_extent
    set pins [achlay::split_array_draw $core]
    set top 0.0
    foreach pin $pins {
        lassign $pin net layer x0 y0 x1 y1
        if {$layer eq "m1"} {
            continue
        }
        box values [achlay::snap $x0]um [achlay::snap $y0]um [achlay::snap $x1]um [achlay::snap $y1]um
        label $net c $layer
        dict set boxes $net,$layer [list $x0 $y0 $x1 $y1]
        set top [expr {max($top, $y1 + 1.0)}]
    }

    # A's drain column over to the gate column
    lassign [dict get $boxes NA,m3] dx0 dy0 dx1 dy1
    lassign [dict get $boxes NA,m2] gx0 gy0 gx1 gy1
    achlay::rect m3 $dx0 $dy1 $dx1 [expr {$top + 0.15}]
    achlay::rect m3 $gx0 [expr {$top - 0.15}] $dx1 [expr {$top + 0.15}]
    achlay::rect m2 $gx0 $gy1 $gx1 [expr {$top + 0.15}]
    achlay::via via2 [expr {($gx0 + $gx1) / 2.0}] $top
    save centroid_marked_core

    # TOP CELL
    load centroid_marked -force
    achlay::reset_extent
    achlay::reset_pins
    foreach pin [achlay::mirror_array_draw $mirror] {
        achlay::pin {*}$pin
    }
    set x [achlay::snap [expr {[lindex $achlay::extent 2] + 5.0}]]
    box values 0 0 0 0
    getcell centroid_marked_core child 0 0 parent ${x}um 0

    property matched_units {gate IN devices {mid_IN VSS mid_OUT VSS}}
    property matched_cascodes {gate VC devices {IN mid_IN OUT mid_OUT}}
    property matched_core {gate NA devices {NA SA D2 SB}}
    save centroid_marked
    select top cell
    gds write centroid_marked.gds
} message]
if {$status} {
    puts "error: $message"
    exit 1
}
quit -noprompt
