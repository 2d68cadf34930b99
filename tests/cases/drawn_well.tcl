# DRAWN NWELL
# The cases are written by tests/cases/drawn_well/make_cases.py into the
# scratch folder, and benches/buffer/drawn_well.py runs once for each.

set drawn_well_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set drawn_well_cases [file join $scratch drawn_well]

# Runs the script on files and returns its exit status and its lines
proc drawn_well_run {args} {
    global drawn_well_python root
    set status [catch {exec $drawn_well_python [file join $root benches buffer drawn_well.py] {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 [split $output \n]]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "drawn_well.py did not run: $output"
    }
    regsub {\n?child process exited abnormally$} $output "" output
    return [list [lindex $code 2] [split $output \n]]
}

# The script must print the hand area and perimeter, to 1e-6 relative
proc drawn_well_gives {path area perimeter} {
    lassign [drawn_well_run $path] status lines
    assert {$status == 0 && [llength $lines] == 1} "$path: status $status, [join $lines { | }]"
    assert {[regexp {^nwell (\S+) (\S+)$} [lindex $lines 0] -> got_area got_perimeter]} "$path: '[lindex $lines 0]'"
    assert {abs($got_area / $area - 1) < 1e-6} "$path: area $got_area um2, hand figure $area"
    assert {abs($got_perimeter / $perimeter - 1) < 1e-6} "$path: perimeter $got_perimeter um, hand figure $perimeter"
}

# The script must fail with exactly one line
proc drawn_well_fails {path message} {
    lassign [drawn_well_run $path] status lines
    assert {$status == 1} "$path: status $status, [join $lines { | }]"
    assert {[llength $lines] == 1 && [string first "drawn_well.py: $path: $message" [lindex $lines 0]] == 0} \
        "$path: [join $lines { | }]"
}

proc drawn_well_case {name} {
    return [file join $::drawn_well_cases $name.gds]
}

test drawn_well_make_cases {
    exec $drawn_well_python [file join $root tests cases drawn_well make_cases.py] $drawn_well_cases 2>@1
    assert {[llength [glob -directory $drawn_well_cases *.gds]] == 10}
}

# ONE NWELL
# 12.5 x 4.2 um foot and 3.1 x 5.5 um leg on its left end:
# 52.5 + 17.05 = 69.55 um2, and the outline of an L runs as far as its
# 12.5 x 9.7 um box, 2 * (12.5 + 9.7) = 44.4 um
test drawn_well_l_shape {
    drawn_well_gives [drawn_well_case l_shape] 69.55 44.4
}

# 8 x 5 um and 8 x 7 um boxes sharing a 2 x 2 um corner:
# 40 + 56 - 4 = 92 um2, and 26 + 30 - 8 = 48 um once the overlap's own
# outline is taken off both
test drawn_well_overlap {
    drawn_well_gives [drawn_well_case overlap] 92 48
}

test drawn_well_placed_part {
    drawn_well_gives [drawn_well_case placed] 92 48
}

# 20 x 24.5 um: 490 um2, 89 um
test drawn_well_rectangle {
    drawn_well_gives [drawn_well_case rectangle] 490 89
}

# The drawn cap_bat's NWell runs from (-0.62, -2.52) to (24.72, 26.10) um:
# 25.34 x 28.62 um, 725.2308 um2 and 2 * (25.34 + 28.62) = 107.92 um
test drawn_well_cap_bat {
    set width [expr {24.72 - -0.62}]
    set height [expr {26.10 - -2.52}]
    assert {abs($width * $height - 725.2308) < 1e-9 && abs(2 * ($width + $height) - 107.92) < 1e-9}
    drawn_well_gives [file join $root build gds cap_bat.gds] 725.2308 107.92
}

# NOT ONE NWELL
test drawn_well_separate {
    drawn_well_fails [drawn_well_case separate] "has 2 NWell polygons, not one"
}

test drawn_well_none {
    drawn_well_fails [drawn_well_case no_nwell] "has 0 NWell polygons, not one"
}

test drawn_well_ring {
    drawn_well_fails [drawn_well_case ring] "has an NWell with 1 hole"
}

test drawn_well_two_tops {
    drawn_well_fails [drawn_well_case two_tops] "has 2 top cells, not one"
}

# UNREADABLE FILES
test drawn_well_missing {
    drawn_well_fails [drawn_well_case nofile] "no such file"
}

test drawn_well_garbled {
    drawn_well_fails [drawn_well_case garbled] ""
}

test drawn_well_truncated {
    drawn_well_fails [drawn_well_case truncated] ""
}

test drawn_well_usage {
    foreach arguments [list {} [list [drawn_well_case rectangle] [drawn_well_case l_shape]]] {
        lassign [drawn_well_run {*}$arguments] status lines
        assert {$status == 2 && $lines eq [list "drawn_well.py: usage: python3 benches/buffer/drawn_well.py CELL.gds"]} \
            "[llength $arguments] files: status $status, [join $lines { | }]"
    }
}
