source [file join $root analysis sizing.tcl]
set core [dict get $sizing core]
set divider [dict get $sizing vsw_divider]

set blocks {}
set alias {RS_GROUND VSS VSS_DIVIDER VSS VPC_GATE VPC}

# Labels on a subcell's pins name its nets when the subcell is checked alone.
# A pin that the routing joins to another net (alias) gets no label, because
# the kit's KLayout deck names a net after all its labels and would then find
# no port VSS.
proc bias_labels {pins} {
    global alias
    foreach pin $pins {
        lassign $pin net layer x0 y0 x1 y1
        if {[dict exists $alias $net]} {
            continue
        }
        box values [achlay::snap $x0]um [achlay::snap $y0]um [achlay::snap $x1]um [achlay::snap $y1]um
        label $net c $layer
    }
}

proc bias_block {name generator params} {
    global blocks
    set cell bias_$name
    load $cell
    achlay::reset_extent
    set pins [achlay::${generator}_draw $params]
    bias_labels $pins
    dict set blocks $name [dict create cell $cell pins $pins extent $achlay::extent params $params]
}

# CORE NMOS
# MN1 (A), the eight units of MN2 (B) and the two of MS3 (C), each unit two
# fingers of half its width. MN2 has its source on RS in islands of its own.
set half_w [expr {[dict get $core w] / 2.0}]
bias_block core_nmos split_array [dict merge [achlay::split_array_defaults] [dict create \
    w $half_w l [dict get $core l] \
    pattern "DBBBBBBBBD DCCAACCD DBBBBBBBBD" \
    gate NA drains {A NA B D2 C VSU} sources {A VSS B RS C VSS} ring ptap ring_net VSS]]

# NMOS cascodes MNC1 (A) and MNC2 (B) with MBN2 (C), the upper diode of the
# VNC stack, four fingers of a quarter width each
bias_block core_cascode split_array [dict merge [achlay::split_array_defaults] [dict create \
    w [expr {[dict get $core w] / 4.0}] l [dict get $core l] \
    pattern "DAAD DCCD DBBD/DBBD DCCD DAAD" \
    gate VNC drains {A N1 B VPG C VNC} sources {A NA B D2 C VNB} ring ptap ring_net VSS]]

# VNB diode MBN3 (A) and the VPC sink MBP1 (B)
bias_block cascode_bias split_array [dict merge [achlay::split_array_defaults] {
    w 0.5 l 10.0 pattern "DAABBD/DBBAAD"
    gate VNB drains {A VNB B VPC} sources {A VSS B VSS} ring ptap ring_net VSS
}]

# Start-up injector MS1
bias_block startup_nmos split_array [dict merge [achlay::split_array_defaults] {
    w 0.5 l 1.0 pattern "DAAD"
    gate VSU drains {A VPG} sources {A VSS} ring ptap ring_net VSS
}]

# CORE RESISTOR
# The ring is on VSS, so the grounded end gets a name of its own and is
# joined to VSS in the routing.
bias_block core_resistor resistor [dict merge [achlay::resistor_defaults] [dict create \
    kind rppd width [dict get $core width] squares [dict get $core squares] segments [dict get $core segments] \
    dummies 1 dummy_tie ring ends {RS RS_GROUND} ring ptap ring_net VSS]]

# V_SW DIVIDER
# Each half in two quarters placed ABBA, so the halves share a centroid.
# Neighbouring quarters share one side of their rings.
set quarter_squares [expr {[dict get $divider squares] / 4.0}]
set quarter_segments [expr {[dict get $divider segments] / 4}]
set quarter [dict merge [achlay::resistor_defaults] [dict create \
    kind rhigh width [dict get $divider width] squares $quarter_squares segments $quarter_segments \
    dummies 1 dummy_tie ring ring ptap ring_net VSS]]
set quarter_width [expr {($quarter_segments + 2) * ([dict get $divider width] + $achlay::resistor_space) - $achlay::resistor_space}]
load bias_divider
achlay::reset_extent
set pins {}
set x 0.0
foreach ends {{VDD VSW_UPPER} {VSW VSW_LOWER} {VSW_LOWER VSS_DIVIDER} {VSW_UPPER VSW}} {
    lappend pins {*}[achlay::resistor_draw [dict merge $quarter [dict create ends $ends origin [list $x 0]]]]
    set x [expr {$x + $quarter_width + 2.6}]
}
bias_labels $pins
dict set blocks divider [dict create cell bias_divider pins $pins extent $achlay::extent]

# PMOS MIRROR
# MP2 (A, the diode leg on VPG), MP1 (B) and the four I_REF legs of three
# units each. A unit is four fingers of a quarter of W 2 um, so that every
# letter has one pair in each row, mirrored between the rows. The cascode
# row has dummies only at its ends: a dummy beside a drain strip would be
# a device of its own in LVS.
bias_block pmos_mirror mirror_array [dict merge [achlay::mirror_array_defaults] {
    device hv_pmos
    w 0.5
    l 5.0
    fingers 4
    pattern "DAABBEEFFGGHHIIJJKKLLMMNNOOPPD/DPPOONNMMLLKKJJIIHHGGFFEEBBAAD"
    cascode_w 0.5
    cascode_l 2.0
    cascode_pattern "DDBB EEFFGG HHIIJJ KKLLMM NNOOPP AAAA PPOONN MMLLKK JJIIHH GGFFEE BBDD"
    legs {A VPG B N1 E IREF1 F IREF1 G IREF1 H IREF2 I IREF2 J IREF2 K IREF3 L IREF3 M IREF3 N IREF4 O IREF4 P IREF4}
    input VPG
    source VDD
    cascode_gate VPC
    ring ntap
    ring_net VDD
}]

# VNC leg MBN1 and VPC diode MBP2, single fingers, since neither is matched.
# The diode's gate gets a name of its own, joined to its drain in the routing.
bias_block vnc_leg stack [dict merge [achlay::stack_defaults] {
    device hv_pmos w 2.0 l 5.0 stack 1 rows 1
    source VDD drain VNC gate VPG ring ptap ring_net VSS
}]
bias_block vpc_diode stack [dict merge [achlay::stack_defaults] {
    device hv_pmos w 0.8 l 10.0 stack 1 rows 1
    source VDD drain VPC gate VPC_GATE ring ptap ring_net VSS
}]

# Start-up pull-up MS2, eight gates in series
bias_block startup_pmos stack [dict merge [achlay::stack_defaults] {
    device hv_pmos w 0.3 l 10.0 stack 8 rows 4
    source VDD drain VSU gate VNC ring ptap ring_net VSS
}]

# PLACEMENT
# The subcells sit in two rows around a routing channel that holds one
# Metal5 track a net, so no route crosses the generators' Metal1 to Metal3.
# Each row is a list of columns, and each column lists its blocks upwards.
load $cell
set columns {
    bottom {{core_nmos cascode_bias} {core_cascode startup_nmos core_resistor} {divider}}
    top {{pmos_mirror} {startup_pmos vpc_diode vnc_leg}}
}
set gap 3.0

# Two Metal4 lines closer than a pitch short or break the spacing rule,
# unless they are one line of one net.
proc bias_clash {net_a x_a net_b x_b} {
    set apart [expr {abs($x_a - $x_b)}]
    return [expr {$apart < 0.8 && ($net_a ne $net_b || $apart > 0.001)}]
}

# Where a pin is met: a ring at its left corner, any other pin at its middle
proc bias_pin_x {pin} {
    lassign $pin net layer x0 y0 x1 y1
    if {$layer eq "m1"} {
        return [expr {$x0 + ($y1 - $y0) / 2.0}]
    }
    return [expr {($x0 + $x1) / 2.0}]
}

proc bias_size {name} {
    global blocks
    lassign [dict get $blocks $name extent] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# column widths and heights
set row_size [dict create]
foreach row {bottom top} {
    set width 0.0
    set height 0.0
    foreach column [dict get $columns $row] {
        set column_width 0.0
        set column_height [expr {-$gap}]
        foreach name $column {
            lassign [bias_size $name] w h
            set column_width [expr {max($column_width, $w)}]
            set column_height [expr {$column_height + $h + $gap}]
        }
        set width [expr {$width + $column_width + $gap}]
        set height [expr {max($height, $column_height)}]
    }
    dict set row_size $row [list [expr {$width - $gap}] $height]
}

# nets and their tracks
set nets {}
foreach name [dict keys $blocks] {
    foreach pin [dict get $blocks $name pins] {
        set net [achlay::getdef $alias [lindex $pin 0] [lindex $pin 0]]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
set track_pitch 0.8
set channel_bottom [expr {[lindex [dict get $row_size bottom] 1] + 2.0}]
set track_y [dict create]
set index 0
foreach net $nets {
    dict set track_y $net [expr {$channel_bottom + $index * $track_pitch}]
    incr index
}
set top_bottom [expr {$channel_bottom + ([llength $nets] - 1) * $track_pitch + 2.0}]

set placed {}
set row_of {}
set widest [expr {max([lindex [dict get $row_size bottom] 0], [lindex [dict get $row_size top] 0])}]
foreach {row base} [list bottom 0.0 top $top_bottom] {
    set x [expr {($widest - [lindex [dict get $row_size $row] 0]) / 2.0}]
    foreach column [dict get $columns $row] {
        set column_width 0.0
        foreach name $column {
            set column_width [expr {max($column_width, [lindex [bias_size $name] 0])}]
        }
        # Blocks alternate between the left and right edge of their column
        # and move inwards until no pin shares a Metal4 column with a pin
        # of another net in the blocks placed before.
        set y $base
        set side 0
        set taken {}
        set right [expr {$x + $column_width}]
        foreach name $column {
            lassign [dict get $blocks $name extent] x0 y0 x1 y1
            set slack [expr {$column_width - ($x1 - $x0)}]
            for {set step 0} {$step < 60} {incr step} {
                set shift [expr {$step * 0.45}]
                set left [expr {$side ? $x + $slack - $shift : $x + $shift}]
                if {$left < $x} {
                    set left [expr {$x + $shift - $slack}]
                }
                set clear 1
                foreach pin [dict get $blocks $name pins] {
                    set net [achlay::getdef $alias [lindex $pin 0] [lindex $pin 0]]
                    set px [expr {[bias_pin_x $pin] - $x0 + $left}]
                    foreach {other ox} $taken {
                        if {[bias_clash $net $px $other $ox]} {
                            set clear 0
                        }
                    }
                }
                if {$clear} {
                    break
                }
            }
            foreach pin [dict get $blocks $name pins] {
                lappend taken [achlay::getdef $alias [lindex $pin 0] [lindex $pin 0]] [expr {[bias_pin_x $pin] - $x0 + $left}]
            }
            dict set placed $name [list [expr {$left - $x0}] [expr {$y - $y0}]]
            dict set row_of $name $row
            set y [expr {$y + $y1 - $y0 + $gap}]
            set side [expr {!$side}]
            set right [expr {max($right, $left + $x1 - $x0)}]
        }
        set x [expr {$right + $gap}]
    }
}

# ROUTING
# Each pin is met at the end that faces the channel: a stack of vias up to
# Metal4, a Metal4 line to its net's track and a Via4 onto the Metal5 track.
proc bias_via {cut lower upper xc yc {width 0.5}} {
    achlay::rect $lower [expr {$xc - $width / 2.0}] [expr {$yc - 0.15}] [expr {$xc + $width / 2.0}] [expr {$yc + 0.15}]
    achlay::rect $upper [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]
    achlay::rect $cut [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
}

# Access point of every pin: net, layer, x, y and pad width
proc bias_accesses {top_shift} {
    global blocks placed row_of alias
    set result {}
    foreach name [dict keys $blocks] {
        lassign [dict get $placed $name] dx dy
        set row [dict get $row_of $name]
        if {$row eq "top"} {
            set dx [expr {$dx + $top_shift}]
        }
        lassign [dict get $blocks $name extent] ex0 ey0 ex1 ey1
        foreach pin [dict get $blocks $name pins] {
            lassign $pin net layer px0 py0 px1 py1
            set net [achlay::getdef $alias $net $net]
            set xa [expr {[bias_pin_x $pin] + $dx}]
            if {$layer eq "m1"} {
                # a ring's bottom side: met on the side that faces the channel
                set ring_width [expr {$py1 - $py0}]
                if {$row eq "top"} {
                    set ya [expr {$py0 + $dy + $ring_width / 2.0}]
                } else {
                    set ya [expr {$ey1 + $dy - $ring_width / 2.0}]
                }
            } else {
                set ya [expr {$row eq "top" ? $py0 + $dy + 0.15 : $py1 + $dy - 0.15}]
            }
            # A pad no wider than its column leaves no notch beside the
            # generator's own pads.
            lappend result [list $net $layer $xa $ya [expr {min(0.5, $px1 - $px0)}]]
        }
    }
    return $result
}

# The top row moves right until no two Metal4 lines clash.
for {set step 0} {$step < 100} {incr step} {
    set top_shift [expr {$step * 0.45}]
    set accesses [bias_accesses $top_shift]
    set clashes 0
    foreach a $accesses {
        foreach b $accesses {
            lassign $a net_a - x_a y_a
            lassign $b net_b - x_b y_b
            set low_a [expr {min($y_a, [dict get $track_y $net_a])}]
            set high_a [expr {max($y_a, [dict get $track_y $net_a])}]
            set low_b [expr {min($y_b, [dict get $track_y $net_b])}]
            set high_b [expr {max($y_b, [dict get $track_y $net_b])}]
            if {[bias_clash $net_a $x_a $net_b $x_b] && $low_a < $high_b + 0.6 && $low_b < $high_a + 0.6} {
                incr clashes
            }
        }
    }
    if {$clashes == 0} {
        break
    }
}
if {$clashes} {
    error "routing: Metal4 lines still clash with the top row moved by $top_shift um"
}

foreach name [dict keys $blocks] {
    lassign [dict get $placed $name] dx dy
    if {[dict get $row_of $name] eq "top"} {
        set dx [expr {$dx + $top_shift}]
    }
    box values 0 0 0 0
    getcell [dict get $blocks $name cell] child 0 0 parent [achlay::snap $dx]um [achlay::snap $dy]um
}

set track_span [dict create]
foreach access $accesses {
    lassign $access net layer xa ya width
    switch -- $layer {
        m1 {
            bias_via via1 m1 m2 $xa $ya
            bias_via via2 m2 m3 $xa $ya
            bias_via via3 m3 m4 $xa $ya
        }
        m2 {
            bias_via via2 m2 m3 $xa $ya $width
            bias_via via3 m3 m4 $xa $ya
        }
        m3 {
            bias_via via3 m3 m4 $xa $ya $width
        }
    }
    set yt [dict get $track_y $net]
    bias_via via4 m4 m5 $xa $yt
    achlay::rect m4 [expr {$xa - 0.15}] [expr {min($ya, $yt) - 0.15}] [expr {$xa + 0.15}] [expr {max($ya, $yt) + 0.15}]
    set span [achlay::getdef $track_span $net {}]
    dict set track_span $net [list [expr {[llength $span] ? min([lindex $span 0], $xa) : $xa}] \
        [expr {[llength $span] ? max([lindex $span 1], $xa) : $xa}]]
}

dict for {net span} $track_span {
    lassign $span left right
    set yt [dict get $track_y $net]
    achlay::rect m5 [expr {$left - 0.25}] [expr {$yt - 0.15}] [expr {$right + 0.25}] [expr {$yt + 0.15}]
}

# PORTS
foreach net {VDD VSS IREF1 IREF2 IREF3 IREF4 VSW} {
    lassign [dict get $track_span $net] left right
    set yt [dict get $track_y $net]
    set use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
    achlay::pin $net m5 [expr {$left - 0.25}] [expr {$yt - 0.15}] [expr {$right + 0.25}] [expr {$yt + 0.15}] $use
}

# MATCHED SETS
# checks/centroid.tcl reads each set from a property of the cell: the gate
# its devices share and the drain and source of each device, in the nets of
# the top cell.
proc bias_net {net} {
    global alias
    return [achlay::getdef $alias $net $net]
}

proc bias_split_set {name} {
    global blocks
    set params [dict get $blocks $name params]
    set devices {}
    foreach letter [lsort -unique [split [string map {D "" " " "" / ""} [dict get $params pattern]] ""]] {
        dict set devices [bias_net [dict get $params drains $letter]] [bias_net [dict get $params sources $letter]]
    }
    return [list gate [bias_net [dict get $params gate]] devices $devices]
}

foreach name {core_nmos core_cascode cascode_bias} {
    property matched_$name [bias_split_set $name]
}

set mirror [dict get $blocks pmos_mirror params]
set units {}
set cascodes {}
foreach leg [achlay::mirror_array_legs $mirror] {
    set mid [achlay::mirror_array_mid $leg]
    dict set units $mid [bias_net [dict get $mirror source]]
    dict set cascodes [bias_net $leg] $mid
}
property matched_mirror_units [list gate [bias_net [dict get $mirror input]] devices $units]
property matched_mirror_cascodes [list gate [bias_net [dict get $mirror cascode_gate]] devices $cascodes]
