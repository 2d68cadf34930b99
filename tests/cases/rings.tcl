# GUARD-RING CHECK
# The cases are written by tests/cases/rings/make_cases.py into the scratch
# folder, and checks/rings.py runs once for each.

set rings_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set rings_cases [file join $scratch rings]

# Runs the check on files and returns its exit status and its lines
proc rings_run {args} {
    global rings_python root
    set status [catch {exec $rings_python [file join $root checks rings.py] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 [split $output \n]]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "checks/rings.py did not run: $output"
    }
    # exec adds its own line to the output of a failed child
    regsub {\n?child process exited abnormally$} $output "" output
    return [list [lindex $code 2] [split $output \n]]
}

proc rings_case {name} {
    return [rings_run [file join $::rings_cases $name.gds]]
}

proc rings_passes {name} {
    lassign [rings_case $name] status lines
    assert {$status == 0 && [llength $lines] == 1 && [string match "rings: PASS, *" [lindex $lines 0]]} \
        "$name: status $status, [join $lines { | }]"
}

# The check must fail with exactly the findings given (glob patterns) and a verdict
proc rings_fails {name findings} {
    lassign [rings_case $name] status lines
    assert {$status == 1} "$name: status $status, [join $lines { | }]"
    assert {[string match "rings: FAIL, *" [lindex $lines end]]} "$name: verdict [lindex $lines end]"
    set found [lrange $lines 0 end-1]
    assert {[llength $found] == [llength $findings]} "$name: [llength $found] findings: [join $found { | }]"
    foreach line $found pattern $findings {
        assert {[string match $pattern $line]} "$name: '$line' is not '$pattern'"
    }
    return $found
}

# Place (x, y) in a finding, within one grid step of the one wanted
proc rings_near {line x y} {
    assert {[regexp {at \((-?[0-9.]+), (-?[0-9.]+)\) um} $line -> got_x got_y]} "no place in '$line'"
    assert {abs($got_x - $x) <= 0.005 && abs($got_y - $y) <= 0.005} "place ($got_x, $got_y) is not ($x, $y)"
}

test rings_make_cases {
    exec $rings_python [file join $root tests cases rings make_cases.py] $rings_cases 2>@1
    assert {[llength [glob -directory $rings_cases *.gds]] == 28}
}

# CLEAN RINGS
test rings_clean_ptap_nmos {rings_passes clean_ptap_nmos}
test rings_clean_ntap_pmos {rings_passes clean_ntap_pmos}
test rings_clean_ptap_pmos {rings_passes clean_ptap_pmos}
test rings_clean_double {rings_passes clean_double}
test rings_clean_isolated {rings_passes clean_isolated}
test rings_clean_isolation_in_ptap {rings_passes clean_isolation_in_ptap}
test rings_clean_resistor {rings_passes clean_resistor}

# OPEN RINGS, ONE GRID STEP
test rings_tap_gap {
    lassign [rings_fails tap_gap {
        "tap_gap: ring (-0.600 -0.600 10.600 10.600) um is open: gap in its tap at *"
        "tap_gap: gate at (5.000, 4.500) um lies in no closed guard ring"
    }] gap
    rings_near $gap -0.300 5.0025
}

test rings_metal_gap {
    lassign [rings_fails metal_gap {
        "metal_gap: ring (-0.600 -0.600 10.600 10.600) um is open: gap in its Metal1 at *"
        "metal_gap: gate at (5.000, 4.500) um lies in no closed guard ring"
    }] gap
    rings_near $gap 5.0025 -0.300
}

test rings_implant_gap {
    rings_fails implant_gap {
        "implant_gap: ring (-0.600 -0.600 10.600 10.600) um is no tap ring: p-tap with pSD missing or NWell under it at (10.000 7.000 10.600 7.005) um"
    }
}

test rings_side_missing {
    rings_fails side_missing {"side_missing: gate at (5.000, 4.500) um lies in no closed guard ring"}
}

# WRONG TAP TYPE, BOTH ORDERS OF A DOUBLE RING
test rings_wrong_type {
    rings_fails wrong_type {
        "wrong_type: n-tap ring (-1.000 -1.000 11.000 11.000) um is the innermost ring of 1 device in the p-substrate, which needs a p-tap ring (first at (5.000, 4.500) um)"
    }
}

test rings_ptap_in_nwell {
    rings_fails ptap_in_nwell {
        "ptap_in_nwell: ring (-0.600 -0.600 10.600 10.600) um is no tap ring: p-tap with pSD missing or NWell under it at (-0.600 -0.600 10.600 10.600) um"
    }
}

test rings_ntap_without_nwell {
    rings_fails ntap_without_nwell {
        "ntap_without_nwell: ring (-1.000 -1.000 11.000 11.000) um is no tap ring: n-tap with pSD on it or no NWell under it at (-1.000 -1.000 11.000 11.000) um"
    }
}

test rings_double_reversed {
    rings_fails double_reversed {
        "double_reversed: n-tap ring (-1.000 -1.000 11.000 11.000) um is the innermost ring of 1 device in the p-substrate, which needs a p-tap ring (first at (5.000, 4.500) um)"
    }
}

test rings_isolated_reversed {
    rings_fails isolated_reversed {
        "isolated_reversed: n-tap ring (-1.000 -1.000 11.000 11.000) um is the innermost ring of 1 device in an isolated p-well, which needs a p-tap ring (first at (5.000, 4.500) um)"
    }
}

# UNTIED RINGS, ONE GRID STEP EITHER SIDE OF 12 UM BARE
test rings_no_contacts {
    rings_fails no_contacts {
        "no_contacts: ring (-0.600 -0.600 10.600 10.600) um is untied: no contact under Metal1 on its tap"
        "no_contacts: gate at (5.000, 4.500) um lies in no closed guard ring"
    }
}

test rings_contacts_off_metal {
    rings_fails contacts_off_metal {
        "contacts_off_metal: ring (-0.600 -0.600 10.600 10.600) um is untied: no contact under Metal1 on its tap"
        "contacts_off_metal: gate at (5.000, 4.500) um lies in no closed guard ring"
    }
}

test rings_contacts_one_side {
    rings_fails contacts_one_side {
        "contacts_one_side: ring (-0.600 -0.600 10.600 10.600) um is tied only in part: its tap lies more than 6.000 um from a contact under Metal1 at (-0.600 5.780 10.600 10.600) um"
        "contacts_one_side: gate at (5.000, 4.500) um lies in no closed guard ring"
    }
}

test rings_contact_gap_inside {rings_passes contact_gap_inside}

test rings_contact_gap_past {
    rings_fails contact_gap_past {
        "contact_gap_past: ring (-0.600 -0.600 20.600 10.600) um is tied only in part: its tap lies more than 6.000 um from a contact under Metal1 at (10.000 -0.600 10.005 0.000) um"
        "contact_gap_past: gate at (10.000, 4.500) um lies in no closed guard ring"
    }
}

test rings_ntap_contact_gap_inside {rings_passes ntap_contact_gap_inside}

test rings_ntap_contact_gap_past {
    rings_fails ntap_contact_gap_past {
        "ntap_contact_gap_past: ring (-1.000 -1.000 21.000 11.000) um is tied only in part: its tap lies more than 6.000 um from a contact under Metal1 at (10.000 -1.000 10.005 0.000) um"
        "ntap_contact_gap_past: gate at (10.000, 5.500) um lies in no closed guard ring"
    }
}

# DEVICES OUTSIDE
test rings_outside {
    rings_fails outside {"outside: gate at (15.000, 4.500) um lies in no closed guard ring"}
}

test rings_resistor_outside {
    rings_fails resistor_outside {"resistor_outside: resistor at (14.250, 5.000) um lies in no closed guard ring"}
}

test rings_no_device {
    rings_fails no_device {"no_device: no device (gate or poly resistor) in *"}
}

# UNREADABLE INPUT
test rings_missing {
    rings_fails nofile {"*nofile.gds: unreadable: no such file"}
}

test rings_garbled {
    rings_fails garbled {"*garbled.gds: unreadable: *"}
}

test rings_truncated {
    rings_fails truncated {"*truncated.gds: unreadable: *"}
}

test rings_no_argument {
    lassign [rings_run] status lines
    assert {$status == 1 && $lines eq [list "rings: FAIL, no GDS file given"]} "status $status, [join $lines { | }]"
}

test rings_one_bad_of_two {
    lassign [rings_run [file join $rings_cases clean_ptap_nmos.gds] [file join $rings_cases outside.gds]] status lines
    assert {$status == 1 && [lindex $lines end] eq "rings: FAIL, 1 finding in 2 files"} "status $status, [join $lines { | }]"
}

# BUILT CELLS
# These need make gds first, as CI runs it before the tests.
test rings_built_cells {
    set files {}
    foreach cell {pair_pmos_follower pair_nmos_sink} {
        lappend files [file join $root build gds $cell.gds]
    }
    lassign [rings_run {*}$files] status lines
    assert {$status == 0} "status $status, [join $lines { | }]"
}
