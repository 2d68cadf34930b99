# SETUP
set buffer_wells_script [file join $root benches buffer wells.tcl]
set buffer_wells_dir [file join $scratch wells]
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

# PLANNED OUTLINES
# Hand figures of the design's sizes:
# - N follower 14/2 um: p-well 15 x 6 um (90 um2, 42 um), isolbox 2.1 um
#   larger each way, 17.1 x 8.1 um (138.51 um2, 50.4 um)
# - P follower 8/1 um: NWell 9 x 6 um (54 um2, 30 um)
# - C_BAT 453 um2 of gate: a square with 1 um of NWell around it
test buffer_wells_planned_outlines {
    set sizing [file join $buffer_wells_dir design_sizing.tcl]
    set handle [open $sizing w]
    puts $handle "set sizing {\n    n_follower {w 14 l 2}\n    p_follower {w 8 l 1}\n    cbat {capacitance 2e-12 gate_um2 453.0}\n}"
    close $handle
    set include [file join $buffer_wells_dir planned.sp]
    buffer_wells_run $include $sizing

    set side [expr {sqrt(453.0) + 2}]
    set isolated [list aw [expr {15 * 6}] pw [expr {2 * (15 + 6)}] \
        ab [expr {17.1 * 8.1}] pb [expr {2 * (17.1 + 8.1)}]]
    set follower [list ab [expr {9 * 6}] pb [expr {2 * (9 + 6)}]]
    set capacitor [list ab [expr {$side * $side}] pb [expr {4 * $side}]]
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
    assert {[string first "* Generated by benches/buffer/wells.tcl from" $text] == 0} [lindex [split $text \n] 0]
    assert {[string first "sizes: N follower 14/2 um, P follower 8/1 um, C_BAT 453 um2 of gate" $text] > 0} \
        "no line of sizes in $include"
}

test buffer_wells_default_sizing {
    set include [file join $buffer_wells_dir default.sp]
    buffer_wells_run $include
    assert {[dict size [buffer_wells_instances $include]] == 6}
    assert {[string first "from analysis/sizing.tcl;" [buffer_wells_text $include]] > 0} "source not named"
}

# BAD SIZING
# Every failed run must leave no include behind.
test buffer_wells_missing_key {
    set include [file join $buffer_wells_dir missing.sp]
    fails "wells.tcl: sizing has no n_follower" {
        buffer_wells_run $include [buffer_wells_sizing_copy missing n_follower {}]
    }
    assert {![file exists $include]} "$include written"
}

test buffer_wells_garbled_value {
    set include [file join $buffer_wells_dir garbled.sp]
    fails "wells.tcl: sizing p_follower l is 'one', not a positive number" {
        buffer_wells_run $include [buffer_wells_sizing_copy garbled_number p_follower {\1p_follower {w 8 l one}}]
    }
    fails "wells.tcl: sizing n_follower w is 'nan', not a positive number" {
        buffer_wells_run $include [buffer_wells_sizing_copy garbled_nan n_follower {\1n_follower {w nan l 2}}]
    }
    fails "wells.tcl: sizing cbat is 'capacitance 2e-12 gate_um2', not a list of gate_um2" {
        buffer_wells_run $include [buffer_wells_sizing_copy garbled_list cbat {\1cbat {capacitance 2e-12 gate_um2}}]
    }
    fails "wells.tcl: sizing cbat has no gate_um2" {
        buffer_wells_run $include [buffer_wells_sizing_copy garbled_field cbat {\1cbat {capacitance 2e-12 gate 453.0}}]
    }
    assert {![file exists $include]} "$include written"
}

test buffer_wells_no_sizing_file {
    fails "wells.tcl: no sizing file at" {
        buffer_wells_run [file join $buffer_wells_dir none.sp] [file join $buffer_wells_dir nokit_sizing.tcl]
    }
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
        buffer_wells_run [file join $buffer_wells_dir missing_folder wells.sp]
    }
    fails "wells.tcl: can't write $buffer_wells_dir: it is a directory" {buffer_wells_run $buffer_wells_dir}
    assert {[glob -nocomplain -directory $buffer_wells_dir *.tmp] eq ""} "temporary files left in $buffer_wells_dir"
}

test buffer_wells_usage {
    fails "wells.tcl: usage: tclsh benches/buffer/wells.tcl OUTFILE ?SIZING?" {buffer_wells_run}
    fails "wells.tcl: usage:" {buffer_wells_run a.sp b.tcl c}
}

# SECOND SIMULATION
# C_BAT's NWell in the N half sits on X_N, near 2.7 V at tt. Its instance
# from the include, alone on a source at that level, must give what the
# junction tables give for the hand outline of the design's C_BAT.
test buffer_wells_cbat_n_against_tables {
    set include [file join $buffer_wells_dir second.sp]
    buffer_wells_run $include
    set line [lsearch -inline -glob [split [buffer_wells_text $include] \n] "xwell_cbat_n *"]
    set words [regexp -all -inline {\S+} $line]
    assert {[lindex $words 1] eq "xdut.xn"} "C_BAT N well line '$line'"

    set gate [dict get [apply {{path} {source $path; return $sizing}} [file join $root analysis sizing.tcl]] cbat gate_um2]
    set side [expr {sqrt($gate) + 2}]
    set frequency $analysis::junction_frequency
    set caps [analysis::junction_caps {tt} {2.7} [file join $buffer_wells_dir tables] {nwell_substrate}]
    set hand [analysis::well_cap $caps tt nwell_substrate 2.7 [expr {$side * $side}] [expr {4 * $side}]]

    set deck [join [list "* C_BAT N well from the include" [analysis::corner_header tt] \
        "vxn xn 0 dc 2.7 ac 1" [join [lreplace $words 1 1 xn]] \
        ".control" "set numdgt=9" "ac lin 1 $frequency $frequency" \
        "let cwell = -imag(i(vxn)) / (2 * pi * $frequency)" "print cwell" ".endc" ".end"] \n]
    set log [analysis::spice_run [file join $buffer_wells_dir cbat_n] $deck]
    set cap [dict get [analysis::log_values $log cwell] cwell]
    assert {abs($cap / $hand - 1) < 0.05} \
        "include [format %.2f [expr {$cap * 1e15}]] fF, tables [format %.2f [expr {$hand * 1e15}]] fF"
}
