# SETUP
set buffer_wells_script [file join $root benches buffer wells.tcl]
set buffer_wells_dir [file join $scratch wells]
set buffer_wells_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set buffer_wells_gds [file join $buffer_wells_dir gds]
set buffer_wells_cap_bat [file join $root build gds cap_bat.gds]
file mkdir $buffer_wells_dir
source $buffer_wells_script

# Runs wells.tcl as make does. A non-zero exit raises the script's first line.
proc buffer_wells_run {args} {
    global buffer_wells_script
    if {[catch {exec tclsh $buffer_wells_script {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "wells.tcl did not run: $output"
        }
        error [lindex [split $output \n] 0]
    }
    return $output
}

proc buffer_wells_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Instance lines of an include: name -> {nodes subckt params}, with params
# as name -> {number suffix}. Any other line that is not a comment fails.
proc buffer_wells_instances {path} {
    set instances [dict create]
    foreach line [split [buffer_wells_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $words *=*]
        if {![string match x* [lindex $words 0]] || $first < 3} {
            error "unparsed line '$line'"
        }
        set params [dict create]
        foreach word [lrange $words $first end] {
            if {![regexp {^(\w+)=([-+0-9.eE]+)([pu])$} $word -> name number suffix]
                    || ![string is double -strict $number]} {
                error "unparsed parameter '$word' in '$line'"
            }
            dict set params $name [list $number $suffix]
        }
        set name [lindex $words 0]
        if {[dict exists $instances $name]} {
            error "$name appears twice"
        }
        dict set instances $name [dict create nodes [lrange $words 1 [expr {$first - 2}]] \
            subckt [lindex $words [expr {$first - 1}]] params $params]
    }
    return $instances
}

# A copy of analysis/sizing.tcl with one entry's line replaced
proc buffer_wells_sizing_copy {name key replacement} {
    global root buffer_wells_dir
    set text [buffer_wells_text [file join $root analysis sizing.tcl]]
    set count [regsub -line "^(\\s*)$key \[^\\n\]*\$" $text $replacement text]
    if {$count != 1} {
        error "sizing copy: $key found $count times in analysis/sizing.tcl"
    }
    set path [file join $buffer_wells_dir $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# C_BAT's area and perimeter as an include gives them: {area perimeter}
proc buffer_wells_cbat {path} {
    set instances [buffer_wells_instances $path]
    set figures {}
    foreach name {xwell_cbat_p xwell_cbat_n} {
        set params [dict get $instances $name params]
        set figure [list [lindex [dict get $params ab] 0] [lindex [dict get $params pb] 0]]
        if {$figures ne "" && $figure ne $figures} {
            error "$name has ab and pb $figure, xwell_cbat_p $figures"
        }
        set figures $figure
    }
    return $figures
}

# GDS cases of tests/cases/drawn_well/make_cases.py, among them a 20 x 24.5 um
# NWell (490 um2, 89 um) in rectangle.gds
test buffer_wells_make_gds {
    exec $buffer_wells_python [file join $root tests cases drawn_well make_cases.py] $buffer_wells_gds 2>@1
    assert {[file exists [file join $buffer_wells_gds rectangle.gds]]}
}

# PLANNED OUTLINES
# Hand figures of the design's sizes:
# - N follower 14/2 um: p-well 15 x 6 um (90 um2, 42 um), isolbox 2.1 um
#   larger each way, 17.1 x 8.1 um (138.51 um2, 50.4 um)
# - P follower 8/1 um: NWell 9 x 6 um (54 um2, 30 um)
# - C_BAT as drawn in rectangle.gds: 20 x 24.5 um (490 um2, 89 um)
# The sizing holds no cbat, because C_BAT's well is no longer read from it.
test buffer_wells_planned_outlines {
    set sizing [file join $buffer_wells_dir design_sizing.tcl]
    set handle [open $sizing w]
    puts $handle "set sizing {\n    n_follower {w 14 l 2}\n    p_follower {w 8 l 1}\n}"
    close $handle
    set include [file join $buffer_wells_dir planned.sp]
    buffer_wells_run $include [file join $buffer_wells_gds rectangle.gds] $sizing

    set isolated [list aw [expr {15 * 6}] pw [expr {2 * (15 + 6)}] \
        ab [expr {17.1 * 8.1}] pb [expr {2 * (17.1 + 8.1)}]]
    set follower [list ab [expr {9 * 6}] pb [expr {2 * (9 + 6)}]]
    set capacitor [list ab [expr {20 * 24.5}] pb [expr {2 * (20 + 24.5)}]]
    set expected [list \
        xwell_n_follower {in xdut.iso 0} isolbox $isolated \
        xwell_n_replica {out vdd 0} isolbox $isolated \
        xwell_p_follower {in 0} ddnwpsub $follower \
        xwell_p_replica {out 0} ddnwpsub $follower \
        xwell_cbat_p {xdut.qp 0} ddnwpsub $capacitor \
        xwell_cbat_n {xdut.xn 0} ddnwpsub $capacitor]

    set instances [buffer_wells_instances $include]
    assert {[dict size $instances] == 6} "instances: [dict keys $instances]"
    foreach {name nodes subckt params} $expected {
        assert {[dict exists $instances $name]} "no $name in $include"
        set instance [dict get $instances $name]
        assert {[dict get $instance nodes] eq $nodes} "$name on [dict get $instance nodes], not $nodes"
        assert {[dict get $instance subckt] eq $subckt} "$name is [dict get $instance subckt], not $subckt"
        assert {[lsort [dict keys [dict get $instance params]]] eq [lsort [dict keys $params]]} \
            "$name takes [dict keys [dict get $instance params]]"
        foreach {param value} $params {
            lassign [dict get $instance params $param] number suffix
            set unit [expr {[string match a* $param] ? "p" : "u"}]
            assert {$suffix eq $unit} "$name $param in '$suffix', not '$unit'"
            assert {abs($number / $value - 1) < 1e-5} "$name $param=$number, hand figure $value"
        }
    }

    set text [buffer_wells_text $include]
    set sources [lmap path [list $sizing [file join $buffer_wells_gds rectangle.gds]] {
        expr {[string first $root/ $path] == 0 ? [string range $path [string length $root/] end] : $path}
    }]
    assert {[string first "* Generated by benches/buffer/wells.tcl from [join $sources { and }];" $text] == 0} \
        [lindex [split $text \n] 0]
    assert {[string first "sizes: N follower 14/2 um, P follower 8/1 um\n" $text] > 0} \
        "no line of sizes in $include"
    assert {[string first "* C_BAT of each half: NWell as drawn (490 um2, 89 um)\n" $text] > 0} \
        "no line of C_BAT's outline in $include"
}

# The drawn cap_bat's NWell, 25.34 x 28.62 um: 725.2308 um2 and 107.92 um
test buffer_wells_default_sizing {
    set include [file join $buffer_wells_dir default.sp]
    buffer_wells_run $include $buffer_wells_cap_bat
    assert {[dict size [buffer_wells_instances $include]] == 6}
    assert {[string first "from analysis/sizing.tcl and build/gds/cap_bat.gds;" [buffer_wells_text $include]] > 0} \
        "sources not named"
    lassign [buffer_wells_cbat $include] area perimeter
    assert {abs($area / 725.2308 - 1) < 1e-5 && abs($perimeter / 107.92 - 1) < 1e-5} \
        "C_BAT well $area um2, $perimeter um"
}

# BAD SIZING
# Every failed run must leave no include behind.
test buffer_wells_missing_key {
    set include [file join $buffer_wells_dir missing.sp]
    fails "wells.tcl: sizing has no n_follower" {
        buffer_wells_run $include $buffer_wells_cap_bat [buffer_wells_sizing_copy missing n_follower {}]
    }
    assert {![file exists $include]} "$include written"
}

test buffer_wells_garbled_value {
    set include [file join $buffer_wells_dir garbled.sp]
    fails "wells.tcl: sizing p_follower l is 'one', not a positive number" {
        buffer_wells_run $include $buffer_wells_cap_bat [buffer_wells_sizing_copy garbled_number p_follower {\1p_follower {w 8 l one}}]
    }
    fails "wells.tcl: sizing n_follower w is 'nan', not a positive number" {
        buffer_wells_run $include $buffer_wells_cap_bat [buffer_wells_sizing_copy garbled_nan n_follower {\1n_follower {w nan l 2}}]
    }
    assert {![file exists $include]} "$include written"
}

# The sizing's cbat is not read, so a garbled or missing one still gives
# C_BAT's well as drawn.
test buffer_wells_cbat_not_sized {
    set gds [file join $buffer_wells_gds rectangle.gds]
    foreach {name replacement} {
        cbat_list {\1cbat {capacitance 2e-12 gate_um2}}
        cbat_field {\1cbat {capacitance 2e-12 gate 453.0}}
        cbat_missing {}
    } {
        set include [file join $buffer_wells_dir $name.sp]
        buffer_wells_run $include $gds [buffer_wells_sizing_copy $name cbat $replacement]
        lassign [buffer_wells_cbat $include] area perimeter
        assert {abs($area / 490 - 1) < 1e-5 && abs($perimeter / 89 - 1) < 1e-5} \
            "$name: C_BAT well $area um2, $perimeter um, not 490 um2, 89 um"
    }
}

test buffer_wells_no_sizing_file {
    fails "wells.tcl: no sizing file at" {
        buffer_wells_run [file join $buffer_wells_dir none.sp] $buffer_wells_cap_bat [file join $buffer_wells_dir nokit_sizing.tcl]
    }
}

# BAD GDS
test buffer_wells_gds_without_nwell {
    set include [file join $buffer_wells_dir no_nwell.sp]
    set gds [file join $buffer_wells_gds no_nwell.gds]
    fails "wells.tcl: drawn_well.py: $gds: has 0 NWell polygons, not one" {buffer_wells_run $include $gds}
    assert {![file exists $include]} "$include written"
}

test buffer_wells_missing_gds {
    set include [file join $buffer_wells_dir no_gds.sp]
    set gds [file join $buffer_wells_gds nofile.gds]
    fails "wells.tcl: drawn_well.py: $gds: no such file" {buffer_wells_run $include $gds}
    assert {![file exists $include]} "$include written"
}

# AREA AND PERIMETER
test buffer_wells_area_past_zero {
    fails "wells.tcl: xwell_probe nwell_substrate area is '0', not a positive number" {
        buffer_wells::instance xwell_probe "n1 0" ddnwpsub {nwell_substrate 0 30}
    }
    fails "wells.tcl: xwell_probe nwell_substrate area is '-0.001'" {
        buffer_wells::instance xwell_probe "n1 0" ddnwpsub {nwell_substrate -0.001 30}
    }
    fails "wells.tcl: xwell_probe pwell_isolation perimeter is '0.0'" {
        buffer_wells::instance xwell_probe "n1 n2 0" isolbox {pwell_isolation 90 0.0 isolation_substrate 138.51 50.4}
    }
    set line [buffer_wells::instance xwell_probe "n1 0" ddnwpsub {nwell_substrate 0.001 30}]
    assert {$line eq "xwell_probe n1 0 ddnwpsub ab=0.001p pb=30u"} $line
}

# OUTPUT FILE
test buffer_wells_unwritable {
    fails "wells.tcl: can't write [file join $buffer_wells_dir missing_folder wells.sp]" {
        buffer_wells_run [file join $buffer_wells_dir missing_folder wells.sp] $buffer_wells_cap_bat
    }
    fails "wells.tcl: can't write $buffer_wells_dir: it is a directory" {buffer_wells_run $buffer_wells_dir $buffer_wells_cap_bat}
    assert {[glob -nocomplain -directory $buffer_wells_dir *.tmp] eq ""} "temporary files left in $buffer_wells_dir"
}

test buffer_wells_usage {
    fails "wells.tcl: usage: tclsh benches/buffer/wells.tcl OUTFILE CAP_BAT_GDS ?SIZING?" {buffer_wells_run}
    fails "wells.tcl: usage:" {buffer_wells_run a.sp}
    fails "wells.tcl: usage:" {buffer_wells_run a.sp b.gds c.tcl d}
}

# SECOND SIMULATION
# C_BAT's NWell in the N half sits on X_N, near 2.7 V at tt. Its instance
# from the include, alone on a source at that level, must give what the
# junction tables give for the outline that drawn_well.py reads from the
# drawn cap_bat.
test buffer_wells_cbat_n_against_tables {
    set include [file join $buffer_wells_dir second.sp]
    buffer_wells_run $include $buffer_wells_cap_bat
    set line [lsearch -inline -glob [split [buffer_wells_text $include] \n] "xwell_cbat_n *"]
    set words [regexp -all -inline {\S+} $line]
    assert {[lindex $words 1] eq "xdut.xn"} "C_BAT N well line '$line'"

    set drawn [exec $buffer_wells_python [file join $root benches buffer drawn_well.py] $buffer_wells_cap_bat]
    assert {[regexp {^nwell (\S+) (\S+)$} $drawn -> area perimeter]} "drawn_well.py gave '$drawn'"
    lassign [buffer_wells_cbat $include] include_area include_perimeter
    assert {abs($include_area / $area - 1) < 1e-5 && abs($include_perimeter / $perimeter - 1) < 1e-5} \
        "include $include_area um2, $include_perimeter um, drawn $area um2, $perimeter um"

    set frequency $analysis::junction_frequency
    set caps [analysis::junction_caps {tt} {2.7} [file join $buffer_wells_dir tables] {nwell_substrate}]
    set hand [analysis::well_cap $caps tt nwell_substrate 2.7 $area $perimeter]

    set deck [join [list "* C_BAT N well from the include" [analysis::corner_header tt] \
        "vxn xn 0 dc 2.7 ac 1" [join [lreplace $words 1 1 xn]] \
        ".control" "set numdgt=9" "ac lin 1 $frequency $frequency" \
        "let cwell = -imag(i(vxn)) / (2 * pi * $frequency)" "print cwell" ".endc" ".end"] \n]
    set log [analysis::spice_run [file join $buffer_wells_dir cbat_n] $deck]
    set cap [dict get [analysis::log_values $log cwell] cwell]
    assert {abs($cap / $hand - 1) < 0.05} \
        "include [format %.2f [expr {$cap * 1e15}]] fF, tables [format %.2f [expr {$hand * 1e15}]] fF"
}
