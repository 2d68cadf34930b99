# The buffer's generated views and its testbenches' wells

source [file join $root benches buffer check_wells.tcl]

proc buffer_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc buffer_write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# GENERATED FILES
test buffer_schematic_fresh {
    set copy [file join $scratch buffer_views buffer.sch]
    file mkdir [file dirname $copy]
    exec tclsh [file join $root cells buffer schematic.tcl] $copy
    assert {[buffer_file $copy] eq [buffer_file [file join $root cells buffer buffer.sch]]} \
        "cells/buffer/buffer.sch differs from what cells/buffer/schematic.tcl writes"
}

test buffer_nodeset_fresh {
    set copy [file join $scratch buffer_views nodeset.sp]
    exec tclsh [file join $root benches buffer nodeset.tcl] $copy
    assert {[buffer_file $copy] eq [buffer_file [file join $root benches buffer nodeset.sp]]} \
        "benches/buffer/nodeset.sp differs from what benches/buffer/nodeset.tcl writes"
}

# WELLS IN EVERY DECK
set buffer_config [file join $root signoff buffer.toml]
set buffer_entry build/buffer/wells_schematic.sp
set buffer_wells [file join $root $buffer_entry]
set buffer_netlist [file join $root build netlists buffer.spice]
# every deck that the config lists
set buffer_decks [lmap {line deck} [regexp -all -inline -line {^deck\s*=\s*"([^"]+)"} [buffer_file $buffer_config]] {file join $root $deck}]

test buffer_decks_load_wells {
    assert {[llength $buffer_decks] == 11} "[llength $buffer_decks] decks in $buffer_config, not 11"
    set count [buffer_check_wells $buffer_config $buffer_entry $buffer_wells $buffer_netlist $buffer_decks]
    assert {$count == 6} "$count junctions checked, not 6"
}

test buffer_config_without_wells {
    set copy [file join $scratch buffer_views no_wells.toml]
    set text [buffer_file $buffer_config]
    buffer_write $copy [string map [list ", \"$buffer_entry\"" "" "\"$buffer_entry\", " ""] $text]
    assert {[buffer_file $copy] ne $text} "$buffer_entry not taken out of the copy"
    fails "check_wells: $copy does not include $buffer_entry" {buffer_check_wells $copy $buffer_entry $buffer_wells $buffer_netlist $buffer_decks}
}

test buffer_wells_unknown_net {
    set copy [file join $scratch buffer_views wells_unknown.sp]
    buffer_write $copy "[buffer_file $buffer_wells]xwell_extra xdut.nosuchnet 0 ddnwpsub ab=10p pb=13u\n"
    fails "check_wells: $copy names xdut.nosuchnet" {buffer_check_wells $buffer_config $buffer_entry $copy $buffer_netlist $buffer_decks}
}

test buffer_deck_renames_dut {
    set copy [file join $scratch buffer_views renamed.sp]
    buffer_write $copy [string map {"xdut in out" "xbuf in out"} [buffer_file [lindex $buffer_decks 0]]]
    fails "check_wells: $copy does not place the buffer" {buffer_check_wells $buffer_config $buffer_entry $buffer_wells $buffer_netlist [list $copy]}
}

# ac_drawn places the drawn-parts view, whose top is the buffer's schematic
test buffer_deck_drawn_parts {
    set deck [file join $root benches buffer ac_drawn.sp]
    assert {$deck in $buffer_decks} "$buffer_config lists no $deck"
    set count [buffer_check_wells $buffer_config $buffer_entry $buffer_wells $buffer_netlist [list $deck]]
    assert {$count == 6} "$count junctions checked, not 6"
}

test buffer_deck_other_dut {
    set copy [file join $scratch buffer_views other_dut.sp]
    set text [buffer_file [file join $root benches buffer ac_drawn.sp]]
    assert {[regsub -line {^(xdut .*) buffer_drawn$} $text {\1 buffer_other} text] == 1}
    buffer_write $copy $text
    fails "check_wells: $copy does not place the buffer" {buffer_check_wells $buffer_config $buffer_entry $buffer_wells $buffer_netlist [list $copy]}
}

test buffer_wells_garbled_line {
    set copy [file join $scratch buffer_views wells_garbled.sp]
    buffer_write $copy "[buffer_file $buffer_wells]xwell_extra xdut.xn\n"
    fails "check_wells: can't read" {buffer_check_wells $buffer_config $buffer_entry $copy $buffer_netlist $buffer_decks}
}

test buffer_wells_missing_netlist {
    fails "check_wells: [file join $scratch nothing.spice] is missing" {buffer_check_wells $buffer_config $buffer_entry $buffer_wells [file join $scratch nothing.spice] $buffer_decks}
}

# STARTING GUESSES IN EVERY DECK
# A deck on the schematic loads nodeset.sp, one on the drawn parts the
# guesses kept for their views. Both guess in terms of vstart.
proc buffer_check_guesses {deck} {
    set text [buffer_read $deck]
    if {![regexp -line {^xdut in out iref vsw vdd 0 (buffer|buffer_drawn)\s*$} $text -> cell]} {
        error "guesses: $deck places no buffer as xdut"
    }
    set wanted [expr {$cell eq "buffer" ? "nodeset.sp" : "../../build/buffer/nodeset_drawn.sp"}]
    if {![regexp -line "^\\.include\\s+[string map {. \\.} $wanted]\\s*\$" $text]} {
        error "guesses: $deck places $cell but does not include $wanted"
    }
    if {![regexp -line {^\.param\s+vstart\s*=} $text]} {
        error "guesses: $deck sets no vstart, which the guesses are written in"
    }
    if {![file isfile [file join [file dirname $deck] $wanted]]} {
        error "guesses: [file join [file dirname $deck] $wanted] is missing"
    }
    return $wanted
}

test buffer_decks_load_guesses {
    set loaded {}
    foreach deck $buffer_decks {
        lappend loaded [file tail $deck] [buffer_check_guesses $deck]
    }
    assert {[llength $loaded] == 22} "[expr {[llength $loaded] / 2}] decks checked, not 11"
    foreach deck {ac_drawn.sp slew_drawn.sp} {
        assert {[dict get $loaded $deck] eq "../../build/buffer/nodeset_drawn.sp"} "$deck loads [dict get $loaded $deck]"
    }
}

test buffer_deck_without_guesses {
    set text [buffer_file [file join $root benches buffer static.sp]]
    assert {[regsub -line {^\.include nodeset\.sp\n} $text {} text] == 1}
    set copy [file join $scratch buffer_views no_guesses.sp]
    buffer_write $copy $text
    fails "guesses: $copy places buffer but does not include nodeset.sp" {buffer_check_guesses $copy}
}

# The drawn parts lack most inner nets of the schematic, which the full
# guesses would stop ngspice on.
test buffer_drawn_deck_full_guesses {
    set text [buffer_file [file join $root benches buffer ac_drawn.sp]]
    assert {[regsub -line {^\.include \.\./\.\./build/buffer/nodeset_drawn\.sp$} $text {.include nodeset.sp} text] == 1}
    set copy [file join $scratch buffer_views full_guesses.sp]
    buffer_write $copy $text
    fails "guesses: $copy places buffer_drawn but does not include ../../build/buffer/nodeset_drawn.sp" {buffer_check_guesses $copy}
}
