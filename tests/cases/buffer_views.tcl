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
    assert {[llength $buffer_decks] == 8} "[llength $buffer_decks] decks in $buffer_config, not 8"
    set count [buffer_check_wells $buffer_config $buffer_entry $buffer_wells $buffer_netlist $buffer_decks]
    assert {$count == 6} "$count junctions checked, not 6"
}

test buffer_config_without_wells {
    set copy [file join $scratch buffer_views no_wells.toml]
    buffer_write $copy [string map [list "\"$buffer_entry\", " ""] [buffer_file $buffer_config]]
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

test buffer_wells_garbled_line {
    set copy [file join $scratch buffer_views wells_garbled.sp]
    buffer_write $copy "[buffer_file $buffer_wells]xwell_extra xdut.xn\n"
    fails "check_wells: can't read" {buffer_check_wells $buffer_config $buffer_entry $copy $buffer_netlist $buffer_decks}
}

test buffer_wells_missing_netlist {
    fails "check_wells: [file join $scratch nothing.spice] is missing" {buffer_check_wells $buffer_config $buffer_entry $buffer_wells [file join $scratch nothing.spice] $buffer_decks}
}
