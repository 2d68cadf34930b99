# CIN BENCH
# The stand-in's OUT follows IN through an ideal VCVS, so the 10 pF load
# draws nothing from IN.
proc cin_standin {lines} {
    return [buffer_standin [list {*}$lines "eout out vss in vss 1"]]
}

proc cin_run {name lines vin} {
    return [buffer_run cin $name [cin_standin $lines] {cin_ff step_mv start_level} [list vin $vin]]
}

# The figure is C alone, at each of the row's levels.
foreach {name capacitance vin} {
    80f_low 80 0.3
    80f_mid 80 1.65
    80f_high 80 3.0
} {
    test buffer_cin_$name [list apply {{name capacitance vin} {
        set figures [cin_run $name [list "cinput in vss ${capacitance}f"] $vin]
        buffer_near $figures [list cin_ff $capacitance step_mv 100] 0.01
    }} $name $capacitance $vin]
}

# One femtofarad either side of the 100 fF limit must land on its own side.
foreach {name capacitance} {
    99f 99
    101f 101
} {
    test buffer_cin_$name [list apply {{name capacitance} {
        set figure [dict get [cin_run $name [list "cinput in vss ${capacitance}f"] 1.65] cin_ff]
        assert {abs($figure - $capacitance) < 0.2} "cin_ff $figure, wanted $capacitance"
        assert {($figure < 100) == ($capacitance < 100)} "cin_ff $figure on the wrong side of 100"
    }} $name $capacitance]
}

# A 0.5 uA sink on IN moves both levels 50 mV below the source's, and the
# time constant stays 100 kOhm x 80 fF: cin_ff 80, step_mv 100, start_level 0.25.
test buffer_cin_dc_sink {
    set figures [cin_run dc_sink {"cinput in vss 80f" "isink in vss 0.5u"} 0.3]
    buffer_near $figures {cin_ff 80 step_mv 100 start_level 0.25} 0.01
}

# 1 MOhm from IN to VSS divides the step to 100 mV x 1/1.1 and shortens the
# time constant to 80 fF x (100 kOhm || 1 MOhm): cin_ff 72.73, step_mv 90.91.
test buffer_cin_dc_leak {
    set figures [cin_run dc_leak {"cinput in vss 80f" "rleak in vss 1meg"} 1.65]
    buffer_near $figures {cin_ff 72.727 step_mv 90.909} 0.01
}

# FAILED MEASURES
# None of these may print a figure, and reading one must fail.
proc cin_no_figure {log} {
    assert {![regexp -line {^\s*cin_ff\s*=\s*\S*\d} $log]} "cin_ff printed"
    fails "ngspice:" {analysis::spice_values $log cin_ff}
}

# IN held by a source never crosses its 63.2 % point.
test buffer_cin_held_input {
    cin_no_figure [buffer_log cin held [cin_standin {"vhold in vss 1.65"}] {vin 1.65}]
}

# 10 pF on IN (1 us) is still 14 mV short of its final level at the end of
# the run and moves 9 mV over its last 500 ns.
test buffer_cin_unsettled {
    set log [buffer_log cin unsettled [cin_standin {"cinput in vss 10p"}] {vin 1.65}]
    cin_no_figure $log
    assert {[string first "no settled step" $log] >= 0} "no word of the unsettled step"
}

# The deck with the crossing's measure garbled or left out, on an 80 fF
# stand-in that the deck itself reads
proc cin_edited_log {name pattern replacement} {
    global root scratch buffer_bias
    set handle [open [file join $root benches buffer cin.sp]]
    set text [read $handle]
    close $handle
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "cin.sp: '$pattern' not found once"
    }
    set lines [split $text \n]
    # nodeset.sp would be looked for in the scratch folder
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\.include\s+nodeset\.sp\s*$}]
    set deck [join [list [lindex $lines 0] [analysis::corner_header tt] ".param vin=1.65" \
        $buffer_bias [cin_standin {"cinput in vss 80f"}] {*}$body] \n]
    return [analysis::spice_run [file join $scratch buffer cin $name] $deck]
}

foreach {name pattern replacement} {
    garbled_measure {^meas tran crossing when v\(in\)=} {meas tran crossing when v(inx)=}
    missing_measure {^meas tran crossing .*$} {}
} {
    test buffer_cin_$name [list apply {{name pattern replacement} {
        cin_no_figure [cin_edited_log $name $pattern $replacement]
    }} $name $pattern $replacement]
}

# WELL JUNCTIONS AGAINST A HAND SUM
# The junctions on IN in build/buffer/wells_schematic.sp, at tt (27 C, the
# models' tnom, so no temperature terms). The hand sum for a reverse bias V
# is cj A (1 + V/vj)^-mj + cjsw P (1 + V/php)^-mjsw a diode, with A in um2
# and P in um, from these diodes.lib models (ddnwpsub at xd = 0):
# - dpwdnw, p-well to isolation: dincaparea_mod on aw and pw - 3 um,
#   cj 967.2e-18, cjsw 436e-18, mj 0.3436, mjsw 0.3234, vj 0.7312, php 0.7036
# - ddnwpsub, NWell to substrate: doutcaparea_mod on ab and pb, cj 70.13e-18,
#   mj 0.3874, vj 0.3357, cjsw 471.3008e-18, mjsw 0.2842892, php 0.6372219,
#   with doutcapcorner_mod on a fixed 14.4 um, cjsw 389.8354e-18,
#   mjsw 0.3029153, php 0.51
set cin_diodes {
    dincaparea_mod {cj 967.2e-18 cjsw 436e-18 mj 0.3436 mjsw 0.3234 vj 0.7312 php 0.7036}
    doutcaparea_mod {cj 70.13e-18 cjsw 471.3008e-18 mj 0.3874 mjsw 0.2842892 vj 0.3357 php 0.6372219}
    doutcapcorner_mod {cjsw 389.8354e-18 mjsw 0.3029153 php 0.51}
}

# Parameters of one .model in diodes.lib, each evaluated at xds = 0
proc cin_kit_model {name} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "\n\\.model $name d (\[^\n\]*)((?:\n\[*+\]\[^\n\]*)*)" $text -> first rest]} {
        error "diodes.lib has no model $name"
    }
    set words $first
    foreach line [split $rest \n] {
        if {[string index $line 0] eq "+"} {
            append words " [string range $line 1 end]"
        }
    }
    set params [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $words] {
        set value [string trim $value ']
        if {[regexp {^[-+*/().0-9eE a-z]+$} $value]} {
            set value [string map {xds 0.0 ln( log(} $value]
            if {![catch {expr $value} number]} {
                dict set params [string tolower $key] $number
            }
        }
    }
    return $params
}

proc cin_kit_check {} {
    global cin_diodes
    dict for {model params} $cin_diodes {
        set kit [cin_kit_model $model]
        dict for {key value} $params {
            assert {[dict exists $kit $key]} "diodes.lib $model has no $key"
            set number [dict get $kit $key]
            assert {abs($number - $value) <= 1e-9 * abs($value)} \
                "diodes.lib $model $key is $number, the hand sum takes $value"
        }
    }
}

proc cin_part {model bias area perimeter} {
    global cin_diodes
    set params [dict merge {cj 0 mj 0 vj 1} [dict get $cin_diodes $model]]
    set bottom [expr {[dict get $params cj] * $area * (1 + $bias / [dict get $params vj]) ** -[dict get $params mj]}]
    set side [expr {[dict get $params cjsw] * $perimeter
        * (1 + $bias / [dict get $params php]) ** -[dict get $params mjsw]}]
    return [expr {$bottom + $side}]
}

# The junction of one dpwdnw or ddnwpsub
proc cin_hand {subckt bias area perimeter} {
    switch -- $subckt {
        dpwdnw {return [cin_part dincaparea_mod $bias $area [expr {$perimeter - 3}]]}
        ddnwpsub {
            return [expr {[cin_part doutcaparea_mod $bias $area $perimeter]
                + [cin_part doutcapcorner_mod $bias 0 14.4]}]
        }
    }
    error "cin_hand: no junction '$subckt'"
}

# Instance lines on IN: name -> {subckt params text sizes}, sizes in um2 and um
proc cin_wells_on_input {path} {
    if {![file readable $path]} {
        error "no $path: run make all"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set wells [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {![regexp {^(x\S+)\s+(.+?)\s+(isolbox|ddnwpsub)\s+(.+)$} $line -> name nodes subckt params]} {
            error "can't read '$line' in $path"
        }
        if {[lindex $nodes 0] ne "in"} {
            continue
        }
        set sizes [dict create]
        foreach word $params {
            if {![regexp {^(a[wb])=([0-9.eE+-]+)p$|^(p[wb])=([0-9.eE+-]+)u$} $word -> area_key area perimeter_key perimeter]} {
                error "can't read '$word' in '$line'"
            }
            if {$area_key ne ""} {
                dict set sizes $area_key $area
            } else {
                dict set sizes $perimeter_key $perimeter
            }
        }
        dict set wells $name [dict create subckt $subckt params $params sizes $sizes]
    }
    return $wells
}

# Hand outlines of the sizing's followers, as in analysis/size.tcl: the
# p-well 1 um wider and 4 um longer than the N follower's gate, its isolbox
# 2.1 um larger each way, the NWell 1 um wider and 5 um longer than the P
# follower's gate
proc cin_outlines {path} {
    set sizing [apply {{path} {source $path; return $sizing}} $path]
    set pwell_w [expr {[dict get $sizing n_follower w] + 1.0}]
    set pwell_l [expr {[dict get $sizing n_follower l] + 4.0}]
    set nwell_w [expr {[dict get $sizing p_follower w] + 1.0}]
    set nwell_l [expr {[dict get $sizing p_follower l] + 5.0}]
    return [list \
        xwell_n_follower [dict create aw [expr {$pwell_w * $pwell_l}] pw [expr {2 * ($pwell_w + $pwell_l)}] \
            ab [expr {($pwell_w + 2.1) * ($pwell_l + 2.1)}] pb [expr {2 * ($pwell_w + $pwell_l + 4.2)}]] \
        xwell_p_follower [dict create ab [expr {$nwell_w * $nwell_l}] pb [expr {2 * ($nwell_w + $nwell_l)}]]]
}

# Each junction alone, from the current of the one source that drives it at
# 100 kHz with every other pin held: the isolbox at its p-well and at its
# substrate, the NWell at IN.
proc cin_junction_deck {wells biases} {
    set lines [list "* well junctions on IN" [analysis::corner_header tt]]
    set lets {}
    set names {}
    set index 0
    foreach bias $biases {
        incr index
        set isolbox [dict get $wells xwell_n_follower params]
        set nwell [dict get $wells xwell_p_follower params]
        lappend lines \
            "vpa$index pa$index 0 dc 0 ac 1" "via$index ia$index 0 dc $bias" \
            "xpa$index pa$index ia$index 0 isolbox $isolbox" \
            "vpb$index pb$index 0 dc 0" "vib$index ib$index 0 dc $bias" "vsb$index sb$index 0 dc 0 ac 1" \
            "xpb$index pb$index ib$index sb$index isolbox $isolbox" \
            "vnw$index nw$index 0 dc $bias ac 1" \
            "xnw$index nw$index 0 ddnwpsub $nwell"
        foreach {name source} [list pwell$index vpa$index isolation$index vsb$index nwell$index vnw$index] {
            lappend lets "let $name = -imag(i($source)) / (2 * pi * 100e3)"
            lappend names $name
        }
    }
    return [join [list {*}$lines ".control" "ac lin 1 100e3 100e3" {*}$lets "print [join $names]" ".endc" ".end"] \n]
}

# Zero bias and 1.65 V reverse on every junction, within 0.1 %, which a
# factor of 2 misses by far. The sum with area and perimeter swapped must
# miss by more than 20 %.
test buffer_cin_hand_sum {
    cin_kit_check
    set wells [cin_wells_on_input [file join $root build buffer wells_schematic.sp]]
    assert {[lsort [dict keys $wells]] eq {xwell_n_follower xwell_p_follower}} "wells on IN: [dict keys $wells]"
    assert {[dict get $wells xwell_n_follower subckt] eq "isolbox"}
    assert {[dict get $wells xwell_p_follower subckt] eq "ddnwpsub"}
    dict for {name outline} [cin_outlines [file join $root analysis sizing.tcl]] {
        set sizes [dict get $wells $name sizes]
        assert {[lsort [dict keys $sizes]] eq [lsort [dict keys $outline]]} "$name takes [dict keys $sizes]"
        dict for {key value} $outline {
            assert {abs([dict get $sizes $key] - $value) <= 1e-4 * $value} \
                "$name $key=[dict get $sizes $key], hand outline $value"
        }
    }
    set isolbox [dict get $wells xwell_n_follower sizes]
    set nwell [dict get $wells xwell_p_follower sizes]

    set biases {0 1.65}
    set log [analysis::spice_run [file join $scratch cin_hand_sum] [cin_junction_deck $wells $biases]]
    set index 0
    foreach bias $biases {
        incr index
        set values [analysis::log_values $log [list pwell$index isolation$index nwell$index]]
        foreach {name subckt area perimeter} [list \
            pwell$index dpwdnw [dict get $isolbox aw] [dict get $isolbox pw] \
            isolation$index ddnwpsub [dict get $isolbox ab] [dict get $isolbox pb] \
            nwell$index ddnwpsub [dict get $nwell ab] [dict get $nwell pb]] {
            set kit [dict get $values $name]
            set hand [cin_hand $subckt $bias $area $perimeter]
            set swapped [cin_hand $subckt $bias $perimeter $area]
            set text [format "%s at %s V: ngspice %.3f fF, hand %.3f fF" $name $bias [expr {$kit * 1e15}] [expr {$hand * 1e15}]]
            assert {abs($kit - $hand) <= 0.001 * $hand} $text
            assert {abs($kit - $swapped) > 0.2 * $kit} "$text, swapped [format %.3f [expr {$swapped * 1e15}]] fF"
        }
    }
}
