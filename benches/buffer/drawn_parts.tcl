# The buffer's schematic over the extracted views of its drawn sub-cells, the
# extracted bias block, and the starting guesses that such a circuit keeps:
#     tclsh benches/buffer/drawn_parts.tcl netlist OUTFILE NETLIST CELL EXTRACTED_DIR
#     tclsh benches/buffer/drawn_parts.tcl whole OUTFILE NETLIST CELL EXTRACTED_DIR
#     tclsh benches/buffer/drawn_parts.tcl nodeset OUTFILE NODESET INSTANCE NETLIST CELL ...
# netlist keeps CELL's schematic from NETLIST and takes every other subcircuit
# that NETLIST defines from its extracted view in EXTRACTED_DIR, which must
# keep the schematic's ports in their order, so no drawn part stays schematic
# unnoticed; whole takes CELL's own extracted view. Both name every cell they
# write NAME_drawn, so the schematic's cells can stand beside them. nodeset keeps the guesses of NODESET on the nets that exist in the
# given instances of cells (the deck's own nets always), and drops the rest,
# because ngspice stops on a guess written as an expression for a net it
# doesn't have (a plain number there only warns).

namespace eval drawn_parts {
    variable script benches/buffer/drawn_parts.tcl
    variable suffix _drawn
}

# READING
proc drawn_parts::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "drawn_parts.tcl: no file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Subcircuits of a netlist in their order: name -> {ports {...} body {lines}},
# names in lower case. Continuation lines, nested or unclosed subcircuits fail.
proc drawn_parts::subcircuits {path} {
    set result [dict create]
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            error "drawn_parts.tcl: $path line $number continues a card, which is not read"
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "drawn_parts.tcl: $path line $number opens a subcircuit inside $current"
            }
            if {[llength $words] < 3} {
                error "drawn_parts.tcl: $path line $number: '$line' names no ports"
            }
            set current [string tolower [lindex $words 1]]
            if {[dict exists $result $current]} {
                error "drawn_parts.tcl: $path defines $current twice"
            }
            dict set result $current [dict create ports [lrange $words 2 end] body {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "drawn_parts.tcl: $path line $number closes no subcircuit"
            }
            set current ""
        } elseif {$current ne ""} {
            dict with result $current {
                lappend body $line
            }
        } elseif {![regexp {^\s*(\*|$|\.end\s*$)} $line]} {
            error "drawn_parts.tcl: $path line $number: '$line' stands outside every subcircuit"
        }
    }
    if {$current ne ""} {
        error "drawn_parts.tcl: $path leaves $current open"
    }
    return $result
}

# The one subcircuit of an extracted view
proc drawn_parts::one {path name} {
    set cells [subcircuits $path]
    if {![dict exists $cells $name]} {
        error "drawn_parts.tcl: $path defines no $name"
    }
    if {[dict size $cells] != 1} {
        error "drawn_parts.tcl: $path defines [join [dict keys $cells] {, }], not $name alone"
    }
    return [dict get $cells $name]
}

# An instance card: its name, its nodes and the subcircuit it names, which
# stands last before any parameters.
proc drawn_parts::card {line} {
    set words [regexp -all -inline {\S+} $line]
    set last [llength $words]
    while {$last > 1 && [string first = [lindex $words $last-1]] >= 0} {
        incr last -1
    }
    return [list [lindex $words 0] [lrange $words 1 $last-2] [lindex $words $last-1]]
}

# NETLIST
proc drawn_parts::block {name ports body} {
    return [list ".subckt $name [join $ports]" {*}$body ".ends $name"]
}

# Instances of the named subcircuits take the suffix
proc drawn_parts::renamed {body names} {
    variable suffix
    set lines {}
    foreach line $body {
        if {[regexp {^[Xx]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set index [expr {[llength [lindex [card $line] 1]] + 1}]
            if {[string tolower [lindex $words $index]] in $names} {
                set line [join [lreplace $words $index $index [lindex $words $index]$suffix]]
            }
        }
        lappend lines $line
    }
    return $lines
}

# The extracted view of PART, which must keep the schematic's ports in order
proc drawn_parts::view {folder part ports} {
    set extracted [one [file join $folder $part.spice] $part]
    set wanted [string tolower $ports]
    set got [string tolower [dict get $extracted ports]]
    if {$wanted ne $got} {
        error "drawn_parts.tcl: extracted $part has ports '$got', the schematic '$wanted'"
    }
    return $extracted
}

proc drawn_parts::netlist {path cell folder} {
    variable script
    set schematic [subcircuits $path]
    if {![dict exists $schematic $cell]} {
        error "drawn_parts.tcl: $path defines no $cell"
    }
    set parts [lsearch -all -inline -not -exact [dict keys $schematic] $cell]
    if {$parts eq ""} {
        error "drawn_parts.tcl: $path defines no sub-cell of $cell"
    }

    variable suffix
    set top [dict get $schematic $cell]
    set result [list \
        "* Generated by $script from $path and the extracted views in $folder;\
            edit the generator, not this file." \
        "* The schematic of $cell over the extracted [join [lsort $parts] {, }]" \
        {*}[block $cell$suffix [dict get $top ports] [renamed [dict get $top body] $parts]]]
    foreach part $parts {
        set extracted [view $folder $part [dict get $schematic $part ports]]
        lappend result {*}[block $part$suffix [dict get $extracted ports] [dict get $extracted body]]
    }
    return $result
}

proc drawn_parts::whole {path cell folder} {
    variable script
    variable suffix
    set schematic [subcircuits $path]
    if {![dict exists $schematic $cell]} {
        error "drawn_parts.tcl: $path defines no $cell"
    }
    set extracted [view $folder $cell [dict get $schematic $cell ports]]
    return [list \
        "* Generated by $script from $path and the extracted view in $folder;\
            edit the generator, not this file." \
        "* The extracted $cell" \
        {*}[block $cell$suffix [dict get $extracted ports] [dict get $extracted body]]]
}

# NODESET
# Nets and instances of every subcircuit of a netlist, in lower case: cell ->
# {nets {net 1 ...} instances {name model ...}}
proc drawn_parts::scopes {path} {
    set cells [subcircuits $path]
    set result [dict create]
    dict for {cell content} $cells {
        set nets [dict create]
        set instances [dict create]
        foreach port [dict get $content ports] {
            dict set nets [string tolower $port] 1
        }
        foreach line [dict get $content body] {
            if {![regexp {^[A-Za-z]} $line]} {
                continue
            }
            lassign [card $line] name nodes model
            foreach node $nodes {
                dict set nets [string tolower $node] 1
            }
            dict set instances [string tolower $name] [string tolower $model]
        }
        dict set result $cell [dict create nets $nets instances $instances]
    }
    return $result
}

# Whether the path of names (nets and instances below the deck's level) exists
# in CELL. Past an instance of another subcircuit the path goes on inside it;
# past a kit device it is that device's inner node, which every view has.
proc drawn_parts::exists {scopes cell parts} {
    set scope [dict get $scopes $cell]
    set first [lindex $parts 0]
    if {[llength $parts] == 1} {
        return [dict exists $scope nets $first]
    }
    if {![dict exists $scope instances $first]} {
        return 0
    }
    set model [dict get $scope instances $first]
    if {[dict exists $scopes $model]} {
        return [exists $scopes $model [lrange $parts 1 end]]
    }
    return 1
}

proc drawn_parts::kept {node views} {
    set parts [split [string tolower $node] .]
    if {[llength $parts] == 1} {
        return 1
    }
    set instance [lindex $parts 0]
    if {![dict exists $views $instance]} {
        return 0
    }
    lassign [dict get $views $instance] scopes cell
    return [exists $scopes $cell [lrange $parts 1 end]]
}

proc drawn_parts::nodeset {path views} {
    variable script
    if {[llength $views] == 0 || [llength $views] % 3 != 0} {
        error "drawn_parts.tcl: nodeset takes INSTANCE NETLIST CELL triples"
    }
    set places [dict create]
    set named {}
    foreach {instance netlist cell} $views {
        set cell [string tolower $cell]
        set scopes [scopes $netlist]
        if {![dict exists $scopes $cell]} {
            error "drawn_parts.tcl: $netlist defines no $cell"
        }
        dict set places [string tolower $instance] [list $scopes $cell]
        lappend named "$instance ($cell of $netlist)"
    }

    set kept {}
    set dropped 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {![regexp -nocase {^\.nodeset\s+v\(([^()\s]+)\)\s*=\s*\S} $line -> node]} {
            error "drawn_parts.tcl: can't read $path line $number: '$line'"
        }
        if {[regexp -all -nocase {\mv\(} $line] != 1} {
            error "drawn_parts.tcl: $path line $number holds more than one guess: '$line'"
        }
        if {[kept $node $places]} {
            lappend kept $line
        } else {
            incr dropped
        }
    }
    if {$kept eq ""} {
        error "drawn_parts.tcl: no guess of $path is on a net of [join $named {, }]"
    }
    return [list \
        "* Generated by $script from $path; edit the generator, not this file." \
        "* The guesses on nets of [join $named {, }]; $dropped guesses on nets they lack are left out." \
        {*}$kept]
}

# OUTPUT
# A failed run leaves no partial file behind.
proc drawn_parts::write {path lines} {
    if {[file isdirectory $path]} {
        error "drawn_parts.tcl: can't write $path: it is a directory"
    }
    set temporary "$path.[pid].tmp"
    if {[catch {
        set handle [open $temporary w]
        puts $handle [join $lines \n]
        close $handle
        unset handle
        file rename -force $temporary $path
    } message]} {
        if {[info exists handle]} {
            catch {close $handle}
        }
        file delete -force $temporary
        error "drawn_parts.tcl: can't write $path: $message"
    }
}

proc drawn_parts::main {arguments} {
    variable script
    set usage "drawn_parts.tcl: usage: tclsh $script netlist|whole OUTFILE NETLIST CELL EXTRACTED_DIR\
        | nodeset OUTFILE NODESET INSTANCE NETLIST CELL ..."
    lassign $arguments mode path
    if {$mode in {netlist whole} && [llength $arguments] == 5} {
        lassign $arguments mode path netlist cell folder
        write $path [$mode $netlist [string tolower $cell] $folder]
    } elseif {$mode eq "nodeset" && [llength $arguments] >= 6} {
        write $path [nodeset [lindex $arguments 2] [lrange $arguments 3 end]]
    } else {
        error $usage
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drawn_parts::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
