# case NAME GENERATOR OVERRIDES EXPECT
# EXPECT is "ok" or the start of the error message.

# MOS ARRAY: DEFAULTS AND SIZES
case mos_defaults mos {} ok
case nmos_w_least mos {w 0.3} ok
case nmos_w_below mos {w 0.295} "w: 0.295 um a finger is outside"
case nmos_w_most mos {w 10.0} ok
case nmos_w_above mos {w 10.005} "w: 10.005 um a finger is outside"
case nmos_l_least mos {l 0.45} ok
case nmos_l_below mos {l 0.445} "l: 0.445 um is outside the hv_nmos model range"
case nmos_l_most mos {l 10.0} ok
case nmos_l_above mos {l 10.005} "l: 10.005 um is outside"
case pmos_l_least mos {device hv_pmos l 0.40} ok
case pmos_l_below mos {device hv_pmos l 0.395} "l: 0.395 um is outside the hv_pmos model range"
case pmos_w_least mos {device hv_pmos w 0.3} ok
case pmos_w_above mos {device hv_pmos w 10.005} "w: 10.005 um a finger is outside"
case nmos_l_in_pmos_gap mos {l 0.42} "l: 0.42 um is outside the hv_nmos model range"
case w_off_grid mos {w 1.002} "w: 1.002 um is off the 0.005 um grid"
case w_not_number mos {w wide} "w: 'wide' is not a number"
case device_unknown mos {device nokit_nmos} "device: 'nokit_nmos' is not hv_nmos or hv_pmos"
case fingers_zero mos {fingers 0} "fingers: '0' is not a whole number"
case multiplier_zero mos {multiplier 0} "multiplier: '0' is not a whole number"
case stack_two mos {stack 2 l 10.0} ok
case stack_zero mos {stack 0} "stack: '0' is not a whole number"
case stack_half mos {stack 1.5} "stack: '1.5' is not a whole number"

# MOS ARRAY: DRAIN BUS GAP
case bus_gap_least mos {bus_gap 0.30} ok
case bus_gap_wide mos {bus_gap 2.0} ok
case bus_gap_below mos {bus_gap 0.295} "bus_gap: 0.295 um is under the 0.30 um the drain buses are drawn for"
case bus_gap_off_grid mos {bus_gap 0.303} "bus_gap: 0.303 um is off the 0.005 um grid"
case bus_gap_not_number mos {bus_gap wide} "bus_gap: 'wide' is not a number"
# the mirror generator's arrays carry no bus_gap
case bus_gap_absent mos {-unset bus_gap} ok

# MOS ARRAY: PATTERNS
case unknown_letter mos {pattern "DAxAD"} "pattern: unknown letter 'x'"
case unknown_digit mos {pattern "DA1AD"} "pattern: unknown letter '1'"
case abba mos {pattern "ABBA" drains {A DA B DB}} ok
case abba_dummies mos {pattern "DABBAD" drains {A DA B DB}} ok
case abab mos {pattern "ABAB" drains {A DA B DB}} "pattern: A and B do not share a centroid"
case aabb mos {pattern "AABB" drains {A DA B DB}} "pattern: A and B do not share a centroid"
case two_rows mos {pattern "ABBA/BAAB" fingers 4 drains {A DA B DB}} ok
case two_rows_skewed mos {pattern "ABBA/AABB" fingers 4 drains {A DA B DB}} "pattern: A and B do not share a centroid"
case rows_repeated mos {pattern "ABBA" multiplier 2 fingers 4 drains {A DA B DB}} ok
case odd_fingers mos {pattern "BAB" fingers 1 drains {A DA B DB}} "pattern: the fingers of A do not split evenly"
case one_orientation mos {pattern "ADA"} "pattern: the fingers of A do not split evenly between the two source-drain orientations in any placement"
case broken_diffusion mos {device hv_pmos pattern "DBD DAAD DBD" source OUT wells {A IN B OUT} drains {A DA B DB}} ok
case shared_drain mos {pattern "ABAABA" fingers 4 drains {A DA B DB}} "pattern: A and B would share a drain strip"
case fingers_disagree mos {pattern "ABBA" fingers 4 drains {A DA B DB}} "fingers: the pattern gives A 2 fingers, fingers is 4"
case drain_missing mos {pattern "ABBA" drains {A DA}} "drains: no drain net for B"
case drain_on_source mos {drains {A VSS}} "drains: A drains into VSS"
case nmos_with_well mos {wells {A IN}} "wells: hv_nmos sits in the substrate"
case wells_mixed mos {device hv_pmos pattern "DABBAD" wells {A IN B OUT} drains {A DA B DB} source OUT} "wells: \"DABBAD\" mixes the wells"
case ring_unknown mos {ring nwell} "ring: 'nwell' is not ptap, ntap or none"
case key_missing mos {-unset gate} "gate: missing"

# GUARD RING
case ring_defaults ring {} ok
case ring_ntap ring {type ntap} ok
case ring_type_unknown ring {type deep} "type: 'deep' is not ptap or ntap"
case ring_box_short ring {box {0 0 10}} "box: '0 0 10' is not four numbers"
case ring_box_text ring {box {0 0 ten 10}} "box: 'ten' is not a number"
case ring_box_small ring {box {0 0 0.9 10}} "box: the inner box must be at least 1 um"
case ring_ntap_narrow ring {type ntap width 0.995} "width: a ntap ring needs at least 1.0 um"
case ring_ntap_least ring {type ntap width 1.0} ok
case ring_ptap_narrow ring {width 0.595} "width: a ptap ring needs at least 0.6 um"

# MISSPELT KEYS AND EMPTY NETS
case mos_key_misspelt mos {fingrs 4} "fingrs: not a parameter of mos_array"
case mos_gate_empty mos {gate ""} "gate: the net name is empty"
case mos_source_blank mos {source " "} "source: the net name is empty"
case mos_drain_empty mos {drains {A ""}} "drains: the net of A is empty"
case mos_well_empty mos {device hv_pmos wells {A ""}} "wells: the net of A is empty"
case mos_ring_net_empty mos {ring_net ""} "ring_net: the net name is empty"
test mos_odd_list {
    fails "mos_array: the parameters are not key and value pairs" {achlay::mos_array_check [list {*}[achlay::mos_array_defaults] w]}
}
case ring_key_misspelt ring {widht 1.0} "widht: not a parameter of guard_ring"
case ring_net_empty ring {net ""} "net: the net name is empty"
case mos_no_ring_no_net mos {ring none ring_net ""} "ring_net: the net name is empty"

# MOS ARRAY: DRAWN BUS GAP
# A two-drain array is drawn in Magic for each gap, and its metal2 buses are
# measured on a line up through the array at x = 1 um, left of every column.
set bus_gap_script {
set root ROOT
foreach file [lsort [glob [file join $root primitives *.tcl]]] {
    if {[file tail $file] ni {make_cell.tcl draw.tcl}} {
        source $file
    }
}

# bounding box of what the box selects, in um
proc bus_gap_select {how x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select $how metal2
    return [select bbox]
}

set status [catch {
    drc off
    snap internal
    set index 0
    foreach gap {GAPS} {
        load bus_gap_[incr index] -force
        achlay::reset_extent
        achlay::mos_array_draw [dict merge [achlay::mos_array_defaults] \
            [list pattern DABBAD drains {A DA B DB} ring none bus_gap $gap]]
        lassign [bus_gap_select area 1 -10 1.005 20] left low right high
        lassign [bus_gap_select chunk 1 $low 1.005 [expr {$low + 0.005}]] left bottom_first right top_first
        lassign [bus_gap_select chunk 1 [expr {$high - 0.005}] 1.005 $high] left bottom_second right top_second
        bus_gap_select area 1 $top_first 1.005 $bottom_second
        puts "buses $gap: $bottom_first $top_first $bottom_second $top_second, between {[lindex [what -list] 0]}"
    }
} message]
if {$status} {
    puts "error: $message"
    exit 1
}
quit -noprompt
}

proc bus_gap_buses {gaps} {
    global root scratch
    set script [file join $scratch generators bus_gap.tcl]
    file mkdir [file dirname $script]
    set handle [open $script w]
    puts $handle [string map [list ROOT [list $root] GAPS $gaps] $::bus_gap_script]
    close $handle
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {[catch {exec env PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $rcfile $script << "" 2>@1} output]} {
        error "magic: $output"
    }
    set buses [dict create]
    foreach line [split $output \n] {
        if {[regexp {^buses (\S+): (\S+) (\S+) (\S+) (\S+), between \{(.*)\}$} $line -> gap first_bottom first_top second_bottom second_top between]} {
            dict set buses $gap [list $first_bottom $first_top $second_bottom $second_top $between]
        }
    }
    if {[dict size $buses] != [llength $gaps]} {
        error "magic: buses measured for [dict keys $buses] of $gaps:\n$output"
    }
    return $buses
}

test bus_gap_drawn {
    dict for {gap buses} [bus_gap_buses {0.30 2.0}] {
        lassign $buses first_bottom first_top second_bottom second_top between
        assert {abs($second_bottom - $first_top - $gap) < 1e-6} "gap $gap: buses $first_bottom-$first_top and $second_bottom-$second_top um"
        assert {abs($first_top - $first_bottom - 0.30) < 1e-6 && abs($second_top - $second_bottom - 0.30) < 1e-6} \
            "gap $gap: buses $first_bottom-$first_top and $second_bottom-$second_top um, not 0.30 um wide"
        assert {$between eq ""} "gap $gap: $between between the buses"
    }
}
