namespace eval analysis {
    # Well junctions of diodes.lib. Area and perimeter follow the subcircuit's
    # own parameters: for dpwdnw the p-well inside the isolation (isolbox's aw
    # and pw), for ddnwpsub the outer edge of the NWell and nBuLay (ab and pb).
    # The kit has no model of a plain NWell to substrate. ddnwpsub, the
    # isolation of isolbox to substrate, is the closest, so nwell_substrate is
    # that model too. Its area part is the deep nBuLay bottom, not the bottom
    # of a shallow NWell.
    variable junction_kinds {
        pwell_isolation     {subckt dpwdnw   pins {0 node} area aw perimeter pw}
        isolation_substrate {subckt ddnwpsub pins {node 0} area ab perimeter pb}
        nwell_substrate     {subckt ddnwpsub pins {node 0} area ab perimeter pb}
    }

    # Every junction has a fixed part besides area and perimeter (dpwdnw takes
    # 3 um off its perimeter, ddnwpsub adds 14.4 um of corner), so each is
    # solved from three shapes of {area um2, perimeter um}.
    variable junction_shapes {{100 40} {200 40} {100 80}}
    variable junction_frequency 100e3

    variable resistor_kinds {rhigh rppd}
    variable resistor_widths {0.5 1.0}
    variable resistor_lengths {10 30}
    variable resistor_bias 0.1

    variable cin_keys {
        nmos_w nmos_l nmos_ng pmos_w pmos_l pmos_ng
        pwell_area pwell_perimeter isolation_area isolation_perimeter
        nwell_area nwell_perimeter current nmos_drain pmos_drain
    }
    variable routing_cap 5e-15
    variable source_resistance 100e3
    # Stands for the off-biased pseudo-resistor. At 125 C the junction
    # leakage through 1 GOhm pulls the isolation 0.2 V below VDD. 100 MOhm
    # keeps it within 25 mV, and its time constant of some microseconds is
    # still far above the step's.
    variable pseudo_resistance 100e6
    variable step_size 0.1
    variable step_delay 1e-9
}

# JUNCTIONS

# spice_values passes Inf as a number and stops on NaN without naming the
# value, so every value asked for is screened here first.
proc analysis::log_values {log names} {
    set asked [string tolower $names]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string tolower $name] in $asked
                && [regexp -nocase {nan|inf} $value]} {
            error "ngspice: $name is '$value', not a finite number"
        }
    }
    return [spice_values $log $names]
}

proc analysis::bias_key {bias} {
    return [format %.6g $bias]
}

proc analysis::junction_check {corners biases kinds} {
    variable junction_kinds
    foreach corner $corners {
        corner $corner
    }
    foreach kind $kinds {
        if {![dict exists $junction_kinds $kind]} {
            error "junction: kind '$kind' is not one of [join [dict keys $junction_kinds] {, }]"
        }
    }
    foreach bias $biases {
        if {![string is double -strict $bias] || $bias < 0} {
            error "junction: bias '$bias' is not a reverse voltage"
        }
    }
}

# One entry a junction instance: kind, bias key and shape index.
proc analysis::junction_cases {biases kinds} {
    variable junction_shapes
    set cases {}
    foreach kind $kinds {
        foreach bias [lsort -unique -real [lmap bias $biases {bias_key $bias}]] {
            for {set shape 0} {$shape < [llength $junction_shapes]} {incr shape} {
                lappend cases [list $kind $bias $shape]
            }
        }
    }
    return $cases
}

proc analysis::junction_deck {corner biases kinds} {
    variable junction_kinds
    variable junction_shapes
    variable junction_frequency
    set lines [list "* well junctions at $corner" [corner_header $corner]]
    set names {}
    set index 0
    foreach case [junction_cases $biases $kinds] {
        incr index
        lassign $case kind bias shape
        set model [dict get $junction_kinds $kind]
        lassign [lindex $junction_shapes $shape] area perimeter
        set pins [string map [list node n$index] [dict get $model pins]]
        lappend lines \
            "vj$index n$index 0 dc $bias ac 1" \
            "xj$index $pins [dict get $model subckt] [dict get $model area]=${area}p [dict get $model perimeter]=${perimeter}u"
        lappend names c$index
    }

    lappend lines ".control" "set numdgt=9" \
        "ac lin 1 $junction_frequency $junction_frequency"
    set index 0
    foreach name $names {
        incr index
        lappend lines "let $name = -imag(i(vj$index)) / (2 * pi * $junction_frequency)"
    }
    lappend lines "print [join $names { }]" ".endc" ".end"
    return [join $lines \n]
}

# Returns kind -> bias -> {area F/um2 perimeter F/um fixed F}.
proc analysis::junction_results {log biases kinds} {
    variable junction_shapes
    set cases [junction_cases $biases $kinds]
    set names {}
    for {set index 1} {$index <= [llength $cases]} {incr index} {
        lappend names c$index
    }
    set values [log_values $log $names]

    set caps [dict create]
    foreach case $cases name $names {
        set cap [dict get $values $name]
        lassign $case kind bias shape
        if {$cap <= 0} {
            error "junction: $kind at $bias V gives $cap F"
        }
        dict set caps $kind $bias $shape $cap
    }

    set results [dict create]
    lassign $junction_shapes first wider longer
    dict for {kind levels} $caps {
        dict for {bias shapes} $levels {
            set base [dict get $shapes 0]
            set large [dict get $shapes 1]
            set long [dict get $shapes 2]
            set area [expr {($large - $base) / ([lindex $wider 0] - [lindex $first 0])}]
            set perimeter [expr {($long - $base) / ([lindex $longer 1] - [lindex $first 1])}]
            set fixed [expr {$base - $area * [lindex $first 0] - $perimeter * [lindex $first 1]}]
            if {$area <= 0 || $perimeter <= 0} {
                error "junction: $kind at $bias V solves to $area F/um2 and $perimeter F/um"
            }
            dict set results $kind $bias [dict create area $area perimeter $perimeter fixed $fixed]
        }
    }
    return $results
}

# Returns corner -> kind -> bias (reverse, V) -> {area perimeter fixed}.
proc analysis::junction_caps {corners biases dir {kinds ""}} {
    variable junction_kinds
    if {$kinds eq ""} {
        set kinds [dict keys $junction_kinds]
    }
    junction_check $corners $biases $kinds
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [file join $dir $corner] [junction_deck $corner $biases $kinds]]
    }
    set results [dict create]
    foreach corner $corners log [spice_run_all $jobs] {
        dict set results $corner [junction_results $log $biases $kinds]
    }
    return $results
}

# Capacitance in F of one junction of the given area (um2) and perimeter (um).
proc analysis::well_cap {caps corner kind bias area perimeter} {
    variable junction_kinds
    if {![dict exists $junction_kinds $kind]} {
        error "well_cap: kind '$kind' is not one of [join [dict keys $junction_kinds] {, }]"
    }
    if {![dict exists $caps $corner]} {
        error "well_cap: no figures at corner '$corner'"
    }
    set key [bias_key $bias]
    if {![dict exists $caps $corner $kind $key]} {
        error "well_cap: no figures for $kind at $key V at $corner"
    }
    foreach {name value} [list area $area perimeter $perimeter] {
        if {![string is double -strict $value] || $value < 0} {
            error "well_cap: $name '$value' is not a size"
        }
    }
    set figures [dict get $caps $corner $kind $key]
    return [expr {$area * [dict get $figures area] + $perimeter * [dict get $figures perimeter]
        + [dict get $figures fixed]}]
}

# Drawn isolbox (w, l in um) around a rectangular p-well of the given area
# and perimeter, with the isolation's own area and perimeter. isolbox's
# p-well is 2.1 um shorter each way than the box.
proc analysis::isolbox_size {area perimeter} {
    set half [expr {$perimeter / 4.0}]
    set discriminant [expr {$half * $half - $area}]
    if {$area <= 0 || $discriminant < 0} {
        error "isolbox: no rectangle has $area um2 inside $perimeter um"
    }
    set long [expr {$half + sqrt($discriminant)}]
    set short [expr {$half - sqrt($discriminant)}]
    set w [expr {$short + 2.1}]
    set l [expr {$long + 2.1}]
    return [dict create w $w l $l isolation_area [expr {$w * $l}] \
        isolation_perimeter [expr {2 * ($w + $l)}]]
}

# RESISTORS

proc analysis::resistor_cases {} {
    variable resistor_kinds
    variable resistor_widths
    variable resistor_lengths
    set cases {}
    foreach kind $resistor_kinds {
        foreach width $resistor_widths {
            foreach length $resistor_lengths {
                lappend cases [list $kind $width $length]
            }
        }
    }
    return $cases
}

proc analysis::resistor_deck {corner} {
    variable resistor_bias
    set lines [list "* resistor sheets at $corner" [corner_header $corner]]
    set lets {}
    set names {}
    set index 0
    foreach case [resistor_cases] {
        incr index
        lassign $case kind width length
        lappend lines "vr$index a$index 0 $resistor_bias" \
            "xr$index a$index 0 0 $kind w=${width}u l=${length}u"
        lappend lets "let r$index = -$resistor_bias / i(vr$index)"
        lappend names r$index
    }
    lappend lines ".control" "set numdgt=9" "op" {*}$lets "print [join $names { }]" ".endc" ".end"
    return [join $lines \n]
}

# Returns kind -> width -> {sheet Ohm/sq end Ohm}, squares counted on the
# drawn width.
proc analysis::resistor_results {log} {
    variable resistor_lengths
    set cases [resistor_cases]
    set names {}
    for {set index 1} {$index <= [llength $cases]} {incr index} {
        lappend names r$index
    }
    set values [log_values $log $names]

    set ohms [dict create]
    foreach case $cases name $names {
        lassign $case kind width length
        dict set ohms $kind $width $length [dict get $values $name]
    }
    set results [dict create]
    lassign $resistor_lengths short long
    dict for {kind widths} $ohms {
        dict for {width lengths} $widths {
            set sheet [expr {$width * ([dict get $lengths $long] - [dict get $lengths $short])
                / ($long - $short)}]
            set end [expr {[dict get $lengths $short] - $sheet * $short / $width}]
            if {$sheet <= 0 || $end < 0} {
                error "resistor: $kind $width um wide solves to $sheet Ohm/sq and $end Ohm"
            }
            dict set results $kind $width [dict create sheet $sheet end $end]
        }
    }
    return $results
}

# Returns corner -> kind -> width -> {sheet end}.
proc analysis::resistor_sheets {corners dir} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [list [file join $dir $corner] [resistor_deck $corner]]
    }
    set results [dict create]
    foreach corner $corners log [spice_run_all $jobs] {
        dict set results $corner [resistor_results $log]
    }
    return $results
}

# Squares of a resistor drawn as segments in series that comes to ohms, each
# segment with its two contact heads (end Ohm from resistor_results). The
# segment length is rounded to the 0.005 um grid, so the squares need not be
# whole.
proc analysis::resistor_segments {sheet end width ohms segments} {
    foreach {name value} [list sheet $sheet end $end width $width ohms $ohms] {
        if {![string is double -strict $value] || $value < 0} {
            error "resistor: $name '$value' is not a positive number"
        }
    }
    if {$sheet == 0 || $width == 0} {
        error "resistor: sheet $sheet Ohm/sq at $width um gives no resistor"
    }
    if {![string is integer -strict $segments] || $segments < 1} {
        error "resistor: segments '$segments' is not a whole number of at least 1"
    }
    set body [expr {double($ohms) - $segments * $end}]
    set length [expr {round($body / $sheet * $width / $segments / 0.005) * 0.005}]
    if {$length < 0.5} {
        error [format "resistor: %d segments of %.3f um for %g Ohm are below the 0.5 um minimum body length" \
            $segments $length $ohms]
    }
    set squares [expr {double(round($length * 1000) * $segments) / round($width * 1000)}]
    return [dict create squares $squares segments $segments \
        segment_length [expr {round($length * 1000) / 1000.0}] \
        ohms [expr {$squares * $sheet + $segments * $end}]]
}

# INPUT CAPACITANCE

proc analysis::cin_check {sizes corner vin} {
    variable cin_keys
    set vdd [dict get [corner $corner] vdd]
    foreach key $cin_keys {
        if {![dict exists $sizes $key]} {
            error "sizes: $key missing"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $key is '$value', not a positive number"
        }
    }
    if {![string is double -strict $vin] || $vin < 0 || $vin > $vdd} {
        error "cin: input '$vin' is outside 0 V to $vdd V"
    }
    if {[dict get $sizes nmos_drain] <= $vin} {
        error "sizes: nmos_drain at [dict get $sizes nmos_drain] V is not above the input at $vin V"
    }
    if {[dict get $sizes pmos_drain] >= $vin} {
        error "sizes: pmos_drain at [dict get $sizes pmos_drain] V is not below the input at $vin V"
    }
}

# The two followers at the input level. Source and bulk both sit at VIN.
# A follower's current: nmos_current or pmos_current where given, so an idle
# half can run at its residual, and current otherwise
proc analysis::cin_current {sizes side} {
    if {[dict exists $sizes ${side}_current]} {
        return [dict get $sizes ${side}_current]
    }
    return [dict get $sizes current]
}

proc analysis::follower_points {sizes vin} {
    return [list \
        [dict create device hv_nmos w [dict get $sizes nmos_w] l [dict get $sizes nmos_l] \
            ng [dict get $sizes nmos_ng] id [cin_current $sizes nmos] \
            vds [expr {[dict get $sizes nmos_drain] - $vin}] vsb 0] \
        [dict create device hv_pmos w [dict get $sizes pmos_w] l [dict get $sizes pmos_l] \
            ng [dict get $sizes pmos_ng] id [cin_current $sizes pmos] \
            vds [expr {$vin - [dict get $sizes pmos_drain]}] vsb 0]]
}

# Both followers with their bulks on IN and every other pin on a source.
proc analysis::follower_lines {sizes vin operating} {
    lassign $operating nmos pmos
    return [list \
        "xfn n_drain n_gate out in sg13_hv_nmos w=[dict get $sizes nmos_w]u l=[dict get $sizes nmos_l]u ng=[dict get $sizes nmos_ng]" \
        "vfnd n_drain 0 [dict get $sizes nmos_drain]" \
        "vfng n_gate 0 [expr {$vin + [dict get $nmos vgs]}]" \
        "xfp p_drain p_gate out in sg13_hv_pmos w=[dict get $sizes pmos_w]u l=[dict get $sizes pmos_l]u ng=[dict get $sizes pmos_ng]" \
        "vfpd p_drain 0 [dict get $sizes pmos_drain]" \
        "vfpg p_gate 0 [expr {$vin - [dict get $pmos vgs]}]" \
        "vout out 0 $vin"]
}

proc analysis::follower_names {} {
    set names {}
    foreach {tag device} {xfn hv_nmos xfp hv_pmos} {
        foreach name {ids cbg cbs cbd lp_cgbov} {
            lappend names "@n.$tag.nsg13_$device\[$name\]"
        }
    }
    return $names
}

proc analysis::bulk_deck {sizes corner vin operating} {
    return [join [list "* follower bulk row at $corner" [corner_header $corner] \
        {*}[follower_lines $sizes $vin $operating] "vin in 0 $vin" \
        ".control" "set numdgt=9" "op" "print [join [follower_names] { }]" ".endc" ".end"] \n]
}

# Parts on IN in F, and their total. IN sees the bulk row of each follower's
# charge model (cbg, cbs, cbd), not cgb. The model is not reciprocal, and the
# bulk's coupling to the channel (cbs) is the largest part. The gate-bulk
# overlap sits outside the bulk row and is given a finger.
proc analysis::cin_parts {sizes corner vin {dir ""}} {
    variable routing_cap
    variable junction_kinds
    variable root
    if {$dir eq ""} {
        set dir [file join $root build cin]
    }
    cin_check $sizes $corner $vin
    set vdd [dict get [corner $corner] vdd]
    set points [follower_points $sizes $vin]
    set operating [dict get [device_points [list $corner] $points [file join $dir points]] $corner]

    set pwell_bias [expr {$vdd - $vin}]
    set biases [list $pwell_bias $vdd $vin]
    lassign [spice_run_all [list \
        [list [file join $dir junctions] [junction_deck $corner $biases [dict keys $junction_kinds]]] \
        [list [file join $dir bulk] [bulk_deck $sizes $corner $vin $operating]]]] junction_log bulk_log
    set caps [dict create $corner [junction_results $junction_log $biases [dict keys $junction_kinds]]]
    set bulk [log_values $bulk_log [follower_names]]

    set parts [dict create]
    foreach {side tag device} {nmos xfn hv_nmos pmos xfp hv_pmos} result $operating {
        set model "@n.$tag.nsg13_$device"
        set ids [expr {abs([dict get $bulk "$model\[ids\]"])}]
        set current [cin_current $sizes $side]
        if {abs($ids - $current) > 0.02 * $current} {
            error "cin: $side follower at $ids A with the gate from its operating point, not $current A"
        }
        dict set parts ${side}_gate [expr {abs([dict get $bulk "$model\[cbg\]"])
            + [dict get $sizes ${side}_ng] * [dict get $bulk "$model\[lp_cgbov\]"]}]
        dict set parts ${side}_channel [expr {abs([dict get $bulk "$model\[cbs\]"])
            + abs([dict get $bulk "$model\[cbd\]"])}]
        dict set parts ${side}_junctions [expr {[dict get $result cjs] + [dict get $result cjd]}]
    }

    # p-well to isolation in series with isolation to substrate
    set pwell [well_cap $caps $corner pwell_isolation $pwell_bias \
        [dict get $sizes pwell_area] [dict get $sizes pwell_perimeter]]
    set isolation [well_cap $caps $corner isolation_substrate $vdd \
        [dict get $sizes isolation_area] [dict get $sizes isolation_perimeter]]
    dict set parts pwell_series [expr {$pwell * $isolation / ($pwell + $isolation)}]
    dict set parts nwell_substrate [well_cap $caps $corner nwell_substrate $vin \
        [dict get $sizes nwell_area] [dict get $sizes nwell_perimeter]]
    dict set parts routing $routing_cap

    set total 0.0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    dict set parts total $total
    return $parts
}

# Time constant of a small step through the source resistance, over that
# resistance, in F. The step goes toward mid-supply.
proc analysis::cin_transient {sizes corner vin dir} {
    variable routing_cap
    variable source_resistance
    variable pseudo_resistance
    variable step_size
    variable step_delay
    cin_check $sizes $corner $vin
    set vdd [dict get [corner $corner] vdd]
    set points [follower_points $sizes $vin]
    set operating [dict get [device_points [list $corner] $points [file join $dir points]] $corner]

    set step [expr {$vin > $vdd / 2.0 ? -$step_size : $step_size}]
    set target [expr {$vin + 0.632 * $step}]

    # The kit's isolbox and ddnwpsub carry the wells. Behind 1 GOhm and with
    # no nodeset the op put the isolation near 11 V, in the dpwdnw breakdown,
    # so a nodeset holds it at VDD and the start of the run is checked.
    set lines [list "* input step at $corner" [corner_header $corner] \
        {*}[follower_lines $sizes $vin $operating] \
        "xisolation in isolation 0 isolbox aw=[dict get $sizes pwell_area]p pw=[dict get $sizes pwell_perimeter]u ab=[dict get $sizes isolation_area]p pb=[dict get $sizes isolation_perimeter]u" \
        "rpseudo isolation supply $pseudo_resistance" \
        "vdd supply 0 $vdd" \
        "xnwell in 0 ddnwpsub ab=[dict get $sizes nwell_area]p pb=[dict get $sizes nwell_perimeter]u" \
        "crouting in 0 $routing_cap" \
        "rsource drive in $source_resistance" \
        "vstep drive 0 pulse($vin [expr {$vin + $step}] $step_delay 10p 10p 1 2)" \
        ".nodeset v(isolation)=$vdd" \
        ".control" "set numdgt=9" \
        "tran 20p 100n 0 20p" \
        "let isolation_start = v(isolation)\[0\]" \
        "let input_start = v(in)\[0\]" \
        "print isolation_start input_start" \
        "meas tran crossing when v(in)=$target cross=1" \
        ".endc" ".end"]
    set log [spice_run [file join $dir step] [join $lines \n]]
    set values [log_values $log {isolation_start input_start crossing}]

    if {abs([dict get $values isolation_start] - $vdd) > 0.05} {
        error "cin: isolation starts at [dict get $values isolation_start] V, not at $vdd V"
    }
    if {abs([dict get $values input_start] - $vin) > 1e-3} {
        error "cin: input starts at [dict get $values input_start] V, not at $vin V"
    }
    return [expr {([dict get $values crossing] - $step_delay) / $source_resistance}]
}
