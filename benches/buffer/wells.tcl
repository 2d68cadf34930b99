# Writes the buffer's well junctions as an ngspice include for its schematic testbenches:
#     tclsh benches/buffer/wells.tcl OUTFILE CAP_BAT_GDS ?SIZING?
# SIZING is analysis/sizing.tcl unless given. C_BAT's well is read from the
# drawn cap_bat; the followers' wells come from the sizing until the buffer
# is drawn.

namespace eval buffer_wells {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable script benches/buffer/wells.tcl
    variable well_script benches/buffer/drawn_well.py
}
source [file join $buffer_wells::root analysis junctions.tcl]

# SIZING
proc buffer_wells::positive {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value] && $value > 0}]
}

proc buffer_wells::read_sizing {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "wells.tcl: no sizing file at $path"
    }
    if {[catch {source $path} message]} {
        error "wells.tcl: $path does not load: $message"
    }
    if {![info exists sizing] || [catch {dict size $sizing}]} {
        error "wells.tcl: $path sets no sizing dict"
    }
    return $sizing
}

# The fields of one sizing entry, each a positive number
proc buffer_wells::entry {sizing key fields} {
    if {![dict exists $sizing $key]} {
        error "wells.tcl: sizing has no $key"
    }
    set value [dict get $sizing $key]
    if {[catch {dict size $value}]} {
        error "wells.tcl: sizing $key is '$value', not a list of [join $fields {, }]"
    }
    set result [dict create]
    foreach field $fields {
        if {![dict exists $value $field]} {
            error "wells.tcl: sizing $key has no $field"
        }
        set number [dict get $value $field]
        if {![positive $number]} {
            error "wells.tcl: sizing $key $field is '$number', not a positive number"
        }
        dict set result $field $number
    }
    return $result
}

# DRAWN WELL
# Area and perimeter of the one NWell of a built GDS, from drawn_well.py
proc buffer_wells::drawn_well {gds} {
    variable root
    variable well_script
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    if {[catch {exec $python [file join $root $well_script] $gds 2>@1} output]} {
        error "wells.tcl: [lindex [split $output \n] 0]"
    }
    if {![regexp {^nwell (\S+) (\S+)$} [string trim $output] -> area perimeter]
            || ![positive $area] || ![positive $perimeter]} {
        error "wells.tcl: can't read '$output' from $well_script"
    }
    return [dict create area $area perimeter $perimeter]
}

# OUTLINES
# The followers' outlines are those the hand analysis plans in cin_sizes of
# analysis/size.tcl. That script runs the whole analysis when sourced, so its
# outline rules are repeated here and must be changed with it.
proc buffer_wells::rectangle {width length} {
    return [dict create width $width length $length \
        area [expr {$width * $length}] perimeter [expr {2.0 * ($width + $length)}]]
}

proc buffer_wells::outlines {sizing} {
    set nmos [entry $sizing n_follower {w l}]
    set pmos [entry $sizing p_follower {w l}]

    # p-well 1 um wider and 4 um longer than the gate, inside its isolbox
    set pwell [rectangle [expr {[dict get $nmos w] + 1.0}] [expr {[dict get $nmos l] + 4.0}]]
    set box [analysis::isolbox_size [dict get $pwell area] [dict get $pwell perimeter]]
    set sides [lsort -real [list [dict get $box w] [dict get $box l]]]
    if {[dict get $pwell width] > [dict get $pwell length]} {
        set sides [lreverse $sides]
    }
    set isolation [rectangle {*}$sides]

    # NWell 1 um wider and 5 um longer than the gate
    set nwell [rectangle [expr {[dict get $pmos w] + 1.0}] [expr {[dict get $pmos l] + 5.0}]]

    return [dict create nmos $nmos pmos $pmos pwell $pwell isolation $isolation nwell $nwell]
}

# LINES
# Junctions go in {kind area perimeter} triples, in um2 and um, and take
# their parameter names from analysis::junction_kinds.
proc buffer_wells::instance {name nodes subckt junctions} {
    set params {}
    foreach {kind area perimeter} $junctions {
        set model [dict get $analysis::junction_kinds $kind]
        foreach {size value unit} [list area $area p perimeter $perimeter u] {
            if {![positive $value]} {
                error "wells.tcl: $name $kind $size is '$value', not a positive number"
            }
            lappend params "[dict get $model $size]=[format %.6g $value]$unit"
        }
    }
    return "$name $nodes $subckt [join $params]"
}

proc buffer_wells::figure {value} {
    return [format %.4g $value]
}

proc buffer_wells::outline_text {outline} {
    return "[figure [dict get $outline width]] x [figure [dict get $outline length]] um\
        ([figure [dict get $outline area]] um2, [figure [dict get $outline perimeter]] um)"
}

proc buffer_wells::lines {sizing source cbat_well cbat_source} {
    variable script
    set outlines [outlines $sizing]
    dict with outlines {}
    set isolated [list \
        pwell_isolation [dict get $pwell area] [dict get $pwell perimeter] \
        isolation_substrate [dict get $isolation area] [dict get $isolation perimeter]]

    # The kit has no model of a plain NWell to substrate. The hand analysis
    # takes ddnwpsub, the deep isolation's model, for it, and so do we.
    set nwell_model [dict get $analysis::junction_kinds nwell_substrate subckt]
    set follower_nwell [list nwell_substrate [dict get $nwell area] [dict get $nwell perimeter]]
    set capacitor_nwell [list nwell_substrate [dict get $cbat_well area] [dict get $cbat_well perimeter]]

    return [list \
        "* Generated by $script from $source and $cbat_source; edit the generator, not this file." \
        "* $script sizes: N follower [figure [dict get $nmos w]]/[figure [dict get $nmos l]] um,\
            P follower [figure [dict get $pmos w]]/[figure [dict get $pmos l]] um" \
        "* N follower and N replica: p-well [outline_text $pwell], isolbox [outline_text $isolation]" \
        [instance xwell_n_follower "in xdut.iso 0" isolbox $isolated] \
        [instance xwell_n_replica "out vdd 0" isolbox $isolated] \
        "* P follower and P replica: NWell [outline_text $nwell]" \
        [instance xwell_p_follower "in 0" $nwell_model $follower_nwell] \
        [instance xwell_p_replica "out 0" $nwell_model $follower_nwell] \
        "* C_BAT of each half: NWell as drawn ([figure [dict get $cbat_well area]] um2,\
            [figure [dict get $cbat_well perimeter]] um)" \
        [instance xwell_cbat_p "xdut.qp 0" $nwell_model $capacitor_nwell] \
        [instance xwell_cbat_n "xdut.xn 0" $nwell_model $capacitor_nwell]]
}

# OUTPUT
# The lines go to a file beside the target, which is then renamed, so a
# failed run leaves no partial include behind.
proc buffer_wells::write {path lines} {
    if {[file isdirectory $path]} {
        error "wells.tcl: can't write $path: it is a directory"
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
        error "wells.tcl: can't write $path: $message"
    }
}

proc buffer_wells::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        set path [string range $path [string length $root/] end]
    }
    return $path
}

proc buffer_wells::main {arguments} {
    variable root
    variable script
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "wells.tcl: usage: tclsh $script OUTFILE CAP_BAT_GDS ?SIZING?"
    }
    lassign $arguments path gds sizing_path
    if {$sizing_path eq ""} {
        set sizing_path [file join $root analysis sizing.tcl]
    }
    set sizing [read_sizing $sizing_path]
    set cbat_well [drawn_well $gds]
    write $path [lines $sizing [relative $sizing_path] $cbat_well [relative $gds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {buffer_wells::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
