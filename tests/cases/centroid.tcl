# CENTROID CHECK
# The planted layouts are drawn and patched in Magic under $scratch/centroid.

set centroid_inputs [file join $root tests cases centroid]
set centroid_out [file join $scratch centroid]
file mkdir $centroid_out

# Runs a Magic script with extra environment; returns its exit code and output.
proc centroid_magic {script settings} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set saved [dict create]
    foreach {name value} [concat {PDK ihp-sg13g2} $settings] {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        set ::env($name) $value
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script << "" 2>@1} output options]
    dict for {name value} $saved {
        if {[llength $value]} {
            set ::env($name) [lindex $value 0]
        } else {
            unset ::env($name)
        }
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc centroid_check {cells {matched ""}} {
    global root centroid_out centroid_inputs
    if {$matched eq ""} {
        set matched [file join $centroid_inputs matched.tcl]
    }
    return [centroid_magic [file join $root checks centroid.tcl] [list \
        CENTROID_CELLS $cells CENTROID_MATCHED $matched CENTROID_GDS $centroid_out \
        CENTROID_MAG $centroid_out CENTROID_WORK [file join $centroid_out work]]]
}

proc centroid_expect {result code lines} {
    lassign $result got output
    foreach line $lines {
        assert {[string first $line $output] >= 0} "no line '$line' in:\n$output"
    }
    assert {$got == $code} "exit code $got, wanted $code:\n$output"
}

# PLANTED LAYOUTS
# island boxes in um: the first island of the top row (a finger of A) and of
# the bottom row (a finger of B), with the height of the gate's middle
set centroid_island_a {{0 3.26 4.6 6.5} 4.24}
set centroid_island_b {{0 -0.48 4.6 2.76} 0.5}
set centroid_plants {
    centroid_right_a_20 move a {right 20}
    centroid_right_a_15 move a {right 15}
    centroid_right_b_20 move b {right 20}
    centroid_up_a_20 move a {up 20}
    centroid_up_a_15 move a {up 15}
    centroid_up_b_20 move b {up 20}
    centroid_flip_a flip a {}
    centroid_flip_b flip b {}
}

test centroid_planted_layouts {
    set result [centroid_magic [file join $centroid_inputs draw.tcl] [list PLANT_OUT $centroid_out]]
    assert {[lindex $result 0] == 0} "draw.tcl: [lindex $result 1]"
    set clean [file join $centroid_out centroid_clean.gds]
    foreach {cell script island step} $centroid_plants {
        lassign [set centroid_island_$island] box gate_y
        set result [centroid_magic [file join $centroid_inputs $script.tcl] [list PLANT_OUT $centroid_out \
            PLANT_SOURCE $clean PLANT_CELL $cell PLANT_BOX $box PLANT_GATE_Y $gate_y PLANT_STEP $step]]
        assert {[lindex $result 0] == 0} "$script.tcl for $cell: [lindex $result 1]"
    }

    # not GDS at all, and a stream cut after 1000 bytes
    set handle [open [file join $centroid_out centroid_garbled.gds] wb]
    puts -nonewline $handle "not a layout\n"
    close $handle
    set handle [open $clean rb]
    set head [read $handle 1000]
    close $handle
    set handle [open [file join $centroid_out centroid_cut.gds] wb]
    puts -nonewline $handle $head
    close $handle
}

# CLEAN AND JUST INSIDE
test centroid_clean {
    centroid_expect [centroid_check centroid_clean] 0 {
        "centroid_clean DA: 4 fingers, 2 with the source on the left and 2 on the right"
        "centroid_clean DB: 4 fingers, 2 with the source on the left and 2 on the right, centroid off DA by 0.00 nm in x and 0.00 nm in y"
        "centroid_clean: pass"
    }
}

test centroid_inside_x {
    centroid_expect [centroid_check centroid_right_a_15] 0 {
        "centroid off DA by -3.75 nm in x and 0.00 nm in y"
        "centroid_right_a_15: pass"
    }
}

test centroid_inside_y {
    centroid_expect [centroid_check centroid_up_a_15] 0 {
        "centroid off DA by 0.00 nm in x and -3.75 nm in y"
        "centroid_up_a_15: pass"
    }
}

# ONE GRID STEP OFF, EACH DEVICE MOVED
test centroid_off_x_reference {
    centroid_expect [centroid_check centroid_right_a_20] 1 {
        "finding: centroid_right_a_20 DB: centroid off DA by -5.00 nm in x and 0.00 nm in y"
        "centroid_right_a_20: 1 findings"
    }
}

test centroid_off_x_partner {
    centroid_expect [centroid_check centroid_right_b_20] 1 {
        "finding: centroid_right_b_20 DB: centroid off DA by 5.00 nm in x and 0.00 nm in y"
    }
}

test centroid_off_y_reference {
    centroid_expect [centroid_check centroid_up_a_20] 1 {
        "finding: centroid_up_a_20 DB: centroid off DA by 0.00 nm in x and -5.00 nm in y"
    }
}

test centroid_off_y_partner {
    centroid_expect [centroid_check centroid_up_b_20] 1 {
        "finding: centroid_up_b_20 DB: centroid off DA by 0.00 nm in x and 5.00 nm in y"
    }
}

# ONE FINGER FLIPPED
test centroid_flipped_reference {
    centroid_expect [centroid_check centroid_flip_a] 1 {
        "finding: centroid_flip_a DA: the source is on the left in 1 and on the right in 3 of 4 fingers"
        "centroid off DA by 0.00 nm in x and 0.00 nm in y"
        "centroid_flip_a: 1 findings"
    }
}

test centroid_flipped_partner {
    lassign [centroid_check centroid_flip_b] code output
    assert {[regexp {finding: centroid_flip_b DB: the source is on the left in (1 and on the right in 3|3 and on the right in 1) of 4 fingers} $output]} $output
    assert {$code == 1} "exit code $code:\n$output"
}

# INPUTS THAT MUST FAIL
test centroid_missing_layout {
    centroid_expect [centroid_check centroid_missing] 1 {
        "finding: centroid_missing cannot be checked: no layout at"
    }
}

test centroid_garbled_layout {
    centroid_expect [centroid_check centroid_garbled] 1 {
        "finding: centroid_garbled cannot be checked:"
        "centroid_garbled.gds is not GDS"
    }
}

test centroid_cut_layout {
    centroid_expect [centroid_check centroid_cut] 1 {
        "centroid_cut.gds is cut short"
    }
}

test centroid_unlisted_cell {
    centroid_expect [centroid_check centroid_unlisted] 1 {
        "finding: centroid_unlisted has no matched set listed"
    }
}

test centroid_absent_net {
    centroid_expect [centroid_check centroid_clean [file join $centroid_inputs matched_absent.tcl]] 1 {
        "finding: centroid_clean DX: no finger of the set drains into it"
    }
}

test centroid_one_net_set {
    centroid_expect [centroid_check centroid_clean [file join $centroid_inputs matched_short.tcl]] 2 {
        "centroid: cannot run: matched"
        "a set needs two drain nets or more"
    }
}

test centroid_no_matched_file {
    centroid_expect [centroid_check centroid_clean [file join $centroid_inputs nomatched.tcl]] 2 {
        "centroid: cannot run: matched: cannot read"
    }
}

# MARKED SETS
# The marked layout carries its sets in properties: units (mid_IN, mid_OUT on
# gate IN), cascodes (IN, OUT on gate VC, their sources mid_IN and mid_OUT)
# and, in its subcell, core (NA, diode-connected, and D2 on gate NA). Its
# mirror rows are drawn as the clean layout's, so they have its island boxes.
# The core's top island box reaches down over A's source bus, so that a
# mirrored island stays on it.
set centroid_island_core_a {{0 3.71 4.6 7.72} 5.46}
set centroid_island_core_b {{0 -0.48 4.6 2.76} 0.5}
set centroid_marked_plants {
    centroid_marked_right_a_20 move a {right 20} centroid_marked
    centroid_marked_right_a_15 move a {right 15} centroid_marked
    centroid_marked_right_b_20 move b {right 20} centroid_marked
    centroid_marked_flip_a flip a {} centroid_marked
    centroid_marked_core_up_a_20 move core_a {up 20} centroid_marked_core
    centroid_marked_core_up_b_20 move core_b {up 20} centroid_marked_core
    centroid_marked_core_flip_a flip core_a {} centroid_marked_core
}
# The last two keep their sets as drawn; their .mag is taken away or cut below.
set centroid_marked_properties {
    centroid_marked_unmarked matched_core ""
    centroid_marked_garbled matched_units "gate IN devices {mid_IN VSS}"
    centroid_marked_absent matched_core "gate NA devices {NA SA DX SB}"
    centroid_marked_wrong_source matched_core "gate NA devices {NA VSS D2 SB}"
    centroid_marked_extra matched_spare "gate VC devices {IN mid_IN OUT mid_OUT}"
    centroid_marked_nomag matched_units "gate IN devices {mid_IN VSS mid_OUT VSS}"
    centroid_marked_cutmag matched_units "gate IN devices {mid_IN VSS mid_OUT VSS}"
}

test centroid_marked_layouts {
    set result [centroid_magic [file join $centroid_inputs draw_marked.tcl] [list PLANT_OUT $centroid_out]]
    assert {[lindex $result 0] == 0} "draw_marked.tcl: [lindex $result 1]"
    set clean [file join $centroid_out centroid_marked.mag]
    foreach {cell script island step edit} $centroid_marked_plants {
        lassign [set centroid_island_$island] box gate_y
        set result [centroid_magic [file join $centroid_inputs $script.tcl] [list PLANT_OUT $centroid_out \
            PLANT_SOURCE $clean PLANT_TOP centroid_marked PLANT_EDIT $edit PLANT_CELL $cell \
            PLANT_BOX $box PLANT_GATE_Y $gate_y PLANT_STEP $step]]
        assert {[lindex $result 0] == 0} "$script.tcl for $cell: [lindex $result 1]"
    }
    foreach {cell property value} $centroid_marked_properties {
        set result [centroid_magic [file join $centroid_inputs mark.tcl] [list PLANT_OUT $centroid_out \
            PLANT_SOURCE $clean PLANT_TOP centroid_marked PLANT_CELL $cell \
            PLANT_PROPERTY $property PLANT_VALUE $value]]
        assert {[lindex $result 0] == 0} "mark.tcl for $cell: [lindex $result 1]"
    }

    # no .mag beside the GDS, and a .mag cut before its end
    file delete [file join $centroid_out centroid_marked_nomag.mag]
    set path [file join $centroid_out centroid_marked_cutmag.mag]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [expr {[string first "<< end >>" $text] - 1}]]
    close $handle
}

test centroid_marked_clean {
    centroid_expect [centroid_check centroid_marked] 0 {
        "centroid_marked units mid_IN: 4 fingers, 2 with the source on the left and 2 on the right"
        "centroid_marked units mid_OUT: 4 fingers, 2 with the source on the left and 2 on the right, centroid off mid_IN by 0.00 nm in x and 0.00 nm in y"
        "centroid_marked cascodes IN: 4 fingers, 2 with the source on the left and 2 on the right"
        "centroid_marked cascodes OUT: 4 fingers, 2 with the source on the left and 2 on the right, centroid off IN by 0.00 nm in x and 0.00 nm in y"
        "centroid_marked core NA: 4 fingers, 2 with the source on the left and 2 on the right"
        "centroid_marked core D2: 4 fingers, 2 with the source on the left and 2 on the right, centroid off NA by 0.00 nm in x and 0.00 nm in y"
        "centroid_marked: pass"
    }
}

# A moved or mirrored unit must not touch the cascodes, which share its drain node.
test centroid_marked_unit_inside {
    centroid_expect [centroid_check centroid_marked_right_a_15] 0 {
        "units mid_OUT: 4 fingers, 2 with the source on the left and 2 on the right, centroid off mid_IN by -3.75 nm in x and 0.00 nm in y"
        "centroid_marked_right_a_15: pass"
    }
}

test centroid_marked_unit_off_reference {
    centroid_expect [centroid_check centroid_marked_right_a_20] 1 {
        "finding: centroid_marked_right_a_20 units mid_OUT: centroid off mid_IN by -5.00 nm in x and 0.00 nm in y"
        "cascodes OUT: 4 fingers, 2 with the source on the left and 2 on the right, centroid off IN by 0.00 nm in x and 0.00 nm in y"
        "centroid_marked_right_a_20: 1 findings"
    }
}

test centroid_marked_unit_off_partner {
    centroid_expect [centroid_check centroid_marked_right_b_20] 1 {
        "finding: centroid_marked_right_b_20 units mid_OUT: centroid off mid_IN by 5.00 nm in x and 0.00 nm in y"
        "centroid_marked_right_b_20: 1 findings"
    }
}

test centroid_marked_unit_flipped {
    centroid_expect [centroid_check centroid_marked_flip_a] 1 {
        "finding: centroid_marked_flip_a units mid_IN: the source is on the left in 1 and on the right in 3 of 4 fingers"
        "cascodes IN: 4 fingers, 2 with the source on the left and 2 on the right"
        "centroid_marked_flip_a: 1 findings"
    }
}

# The diode-connected NA counts as a device, not as a dummy.
test centroid_marked_diode_off {
    centroid_expect [centroid_check centroid_marked_core_up_a_20] 1 {
        "finding: centroid_marked_core_up_a_20 core D2: centroid off NA by 0.00 nm in x and -5.00 nm in y"
        "centroid_marked_core_up_a_20: 1 findings"
    }
}

test centroid_marked_core_partner_off {
    centroid_expect [centroid_check centroid_marked_core_up_b_20] 1 {
        "finding: centroid_marked_core_up_b_20 core D2: centroid off NA by 0.00 nm in x and 5.00 nm in y"
        "centroid_marked_core_up_b_20: 1 findings"
    }
}

test centroid_marked_diode_flipped {
    lassign [centroid_check centroid_marked_core_flip_a] code output
    assert {[regexp {finding: centroid_marked_core_flip_a core NA: the source is on the left in (1 and on the right in 3|3 and on the right in 1) of 4 fingers} $output]} $output
    assert {[string first "centroid_marked_core_flip_a: 1 findings" $output] >= 0} $output
    assert {$code == 1} "exit code $code:\n$output"
}

# MARKERS THAT MUST FAIL
test centroid_marked_missing_set {
    centroid_expect [centroid_check centroid_marked_unmarked] 1 {
        "finding: centroid_marked_unmarked core: the cell carries no property matched_core"
        "centroid_marked_unmarked units mid_OUT: 4 fingers"
        "centroid_marked_unmarked: 1 findings"
    }
}

test centroid_marked_garbled_set {
    centroid_expect [centroid_check centroid_marked_garbled] 1 {
        "finding: centroid_marked_garbled units: the property matched_units is garbled: a set needs two devices or more"
    }
}

test centroid_marked_absent_net {
    centroid_expect [centroid_check centroid_marked_absent] 1 {
        "finding: centroid_marked_absent core: cannot be checked: no node is named DX"
    }
}

test centroid_marked_wrong_source {
    lassign [centroid_check centroid_marked_wrong_source] code output
    assert {[regexp -all {finding: centroid_marked_wrong_source core: the finger at [-0-9.]+ [-0-9.]+ um on the gate NA joins } $output] == 4} $output
    assert {[string first "finding: centroid_marked_wrong_source core NA: no finger of the set drains into it" $output] >= 0} $output
    assert {$code == 1} "exit code $code:\n$output"
}

test centroid_marked_unlisted_set {
    centroid_expect [centroid_check centroid_marked_extra] 1 {
        "finding: centroid_marked_extra carries the matched set spare, which the list of matched sets does not name"
        "centroid_marked_extra: 1 findings"
    }
}

test centroid_marked_no_mag {
    centroid_expect [centroid_check centroid_marked_nomag] 1 {
        "finding: centroid_marked_nomag cannot be checked: no Magic view at"
    }
}

test centroid_marked_cut_mag {
    centroid_expect [centroid_check centroid_marked_cutmag] 1 {
        "finding: centroid_marked_cutmag cannot be checked:"
        "centroid_marked_cutmag.mag is cut short"
    }
}

test centroid_marked_no_set_named {
    centroid_expect [centroid_check centroid_marked [file join $centroid_inputs marked_none.tcl]] 2 {
        "centroid: cannot run: matched"
        "marked centroid_marked: no set named"
    }
}

# BUILT CELLS
# Every cell of checks/matched.tcl, from build/gds (make gds builds them).
test centroid_built_cells {
    set result [centroid_magic [file join $root checks centroid.tcl] \
        [list CENTROID_WORK [file join $centroid_out built]]]
    lassign $result code output
    assert {[regexp {centroid: (\d+) cells, 0 findings} $output -> count] && $count >= 2} $output
    foreach cell {pair_pmos_follower pair_nmos_sink mirror_cascode bias} {
        assert {[string first "$cell: pass" $output] >= 0} $output
    }

    # every set of mirror_cascode and bias compared, each device on the first one's centroid
    foreach {cell group devices} {
        mirror_cascode units {mid_OUT}
        mirror_cascode cascodes {OUT}
        bias core_nmos {D2 VSU}
        bias core_cascode {VPG VNC}
        bias cascode_bias {VPC}
        bias mirror_units {mid_N1 mid_IREF1 mid_IREF2 mid_IREF3 mid_IREF4}
        bias mirror_cascodes {N1 IREF1 IREF2 IREF3 IREF4}
    } {
        foreach device $devices {
            assert {[regexp "\n$cell $group $device: \\d+ fingers, \[^\n\]*, centroid off \\S+ by 0.00 nm in x and 0.00 nm in y" $output]} \
                "no compared $cell $group $device in:\n$output"
        }
    }
    assert {$code == 0} "exit code $code:\n$output"
}
