# Every buffer testbench must see the kit's well junctions: the config loads the
# wells include for all decks, every deck names the buffer (or its drawn-parts
# view buffer_drawn, whose top is the same schematic) xdut on the nets the
# include uses, and every inner net the include names exists in the buffer.

proc buffer_read {path} {
    if {![file readable $path]} {
        error "check_wells: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Returns the number of junction instances checked; raises on the first fault.
# entry is the wells include as the config names it.
proc buffer_check_wells {config entry wells netlist decks} {
    set text [buffer_read $config]
    if {![regexp {\[spice\][^\[]*?include\s*=\s*\[([^\]]*)\]} $text -> includes]} {
        error "check_wells: $config has no \[spice\] include list"
    }
    if {"\"$entry\"" ni [regexp -all -inline {"[^"]+"} $includes]} {
        error "check_wells: $config does not include $entry"
    }

    foreach deck $decks {
        if {![regexp -line {^xdut in out iref vsw vdd 0 buffer(_drawn)?\s*$} [buffer_read $deck]]} {
            error "check_wells: $deck does not place the buffer as 'xdut in out iref vsw vdd 0 buffer' or buffer_drawn"
        }
    }

    set body [buffer_read $netlist]
    if {![regexp -nocase {\.subckt buffer ([^\n]*)\n(.*?)\n\.ends} $body -> ports devices]} {
        error "check_wells: no .subckt buffer in $netlist"
    }
    set nets {}
    foreach line [split $devices \n] {
        if {[regexp {^[Xx]} $line]} {
            foreach word [lrange $line 1 end] {
                if {[string first = $word] < 0} {
                    dict set nets [string tolower $word] 1
                }
            }
        }
    }

    set count 0
    foreach line [split [buffer_read $wells] \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {![regexp {^x\S+\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s+(isolbox|ddnwpsub)\s} $line -> first second third model]} {
            error "check_wells: can't read '$line' in $wells"
        }
        foreach net [list $first $second $third] {
            if {[string match xdut.* $net] && ![dict exists $nets [string tolower [string range $net 5 end]]]} {
                error "check_wells: $wells names $net, which the buffer has no net for"
            }
        }
        incr count
    }
    if {$count == 0} {
        error "check_wells: $wells holds no junction"
    }
    return $count
}
