# KIT NOTES
# The notes' isolated p-well is isolbox at w = 9.1 um and l = 10.1 um. Its
# p-well is then 7 um x 8 um (aw = 56 um2, pw = 30 um), which is the area and
# perimeter passed to dpwdnw here. The isolation sits at 3.3 V.
test junction_kit_notes {
    set geometry [analysis::isolbox_size 56 30]
    assert {abs([dict get $geometry w] - 9.1) < 1e-9 && abs([dict get $geometry l] - 10.1) < 1e-9} \
        "isolbox for 56 um2 and 30 um is $geometry"
    set caps [analysis::junction_caps {tt} {3.0 1.65 0.3} [file join $scratch junction_notes]]
    foreach {well expected} {0.3 37.8e-15 1.65 44e-15 3.0 58.5e-15} {
        set cap [analysis::well_cap $caps tt pwell_isolation [expr {3.3 - $well}] 56 30]
        assert {abs($cap - $expected) < 0.02 * $expected} \
            "p-well at $well V: [format %.2f [expr {$cap * 1e15}]] fF against [expr {$expected * 1e15}] fF"
    }
}

test isolbox_no_rectangle {
    fails "isolbox: no rectangle has 100 um2 inside 30 um" {analysis::isolbox_size 100 30}
}

# GARBLED OUTPUT
set junction_kinds {pwell_isolation isolation_substrate nwell_substrate}

# A log for one bias at every kind, built from 0.1 fF/um2, 0.3 fF/um and 1 fF.
proc junction_log {{changes {}}} {
    set lines {}
    set index 0
    foreach kind $::junction_kinds {
        foreach shape $analysis::junction_shapes {
            incr index
            lassign $shape area perimeter
            lappend lines "c$index = [expr {$area * 1e-16 + $perimeter * 3e-16 + 1e-15}]"
        }
    }
    foreach {index text} $changes {
        set lines [lreplace $lines [expr {$index - 1}] [expr {$index - 1}] {*}$text]
    }
    return [join $lines \n]
}

test junction_log_clean {
    set figures [dict get [analysis::junction_results [junction_log] {1.65} $junction_kinds] nwell_substrate 1.65]
    assert {abs([dict get $figures area] - 1e-16) < 1e-22}
    assert {abs([dict get $figures perimeter] - 3e-16) < 1e-22}
    assert {abs([dict get $figures fixed] - 1e-15) < 1e-20}
}

test junction_log_missing {
    fails "ngspice: no value for c5" {analysis::junction_results [junction_log {5 {}}] {1.65} $junction_kinds}
}

test junction_log_nan {
    fails "ngspice: c5 is 'nan'" {analysis::junction_results [junction_log {5 {{c5 = nan}}}] {1.65} $junction_kinds}
}

test junction_log_inf {
    fails "ngspice: c2 is 'inf'" {analysis::junction_results [junction_log {2 {{c2 = inf}}}] {1.65} $junction_kinds}
}

test junction_log_error {
    fails "ngspice: 'Error: unknown subckt: xj1" {
        analysis::junction_results [junction_log {1 {{Error: unknown subckt: xj1} {c1 = 1e-14}}}] {1.65} $junction_kinds
    }
}

test junction_log_flat {
    fails "junction: pwell_isolation at 1.65 V solves" {
        analysis::junction_results [junction_log {2 {{c2 = 1.32e-14}}}] {1.65} $junction_kinds
    }
}

test resistor_log_nan {
    set lines {}
    for {set index 1} {$index <= 8} {incr index} {
        lappend lines "r$index = [expr {$index == 3 ? "nan" : 1000.0 * $index}]"
    }
    fails "ngspice: r3 is 'nan'" {analysis::resistor_results [join $lines \n]}
}

# NAMES
test junction_bad_corner {
    fails "corner: 'nokit_corner' is not a corner" {
        analysis::junction_caps {tt nokit_corner} {1.0} [file join $scratch junction_bad]
    }
}

test junction_bad_kind {
    fails "junction: kind 'nokit_well' is not one of" {
        analysis::junction_caps {tt} {1.0} [file join $scratch junction_bad] {pwell_isolation nokit_well}
    }
}

test junction_bad_bias {
    fails "junction: bias 'high' is not a reverse voltage" {
        analysis::junction_caps {tt} {1.0 high} [file join $scratch junction_bad]
    }
}

test well_cap_bad_kind {
    fails "well_cap: kind 'nokit_well' is not one of" {analysis::well_cap {} tt nokit_well 1.0 56 30}
}

test well_cap_bad_corner {
    fails "well_cap: no figures at corner 'nokit_corner'" {
        analysis::well_cap {tt {}} nokit_corner pwell_isolation 1.0 56 30
    }
}

test resistor_bad_corner {
    fails "corner: 'nokit_corner' is not a corner" {
        analysis::resistor_sheets {nokit_corner} [file join $scratch resistor_bad]
    }
}

test cin_bad_corner {
    fails "corner: 'nokit_corner' is not a corner" {
        analysis::cin_parts {} nokit_corner 1.65 [file join $scratch cin_bad]
    }
}

test cin_size_missing {
    fails "sizes: nmos_w missing" {analysis::cin_parts {} tt 1.65 [file join $scratch cin_bad]}
}

# RESISTORS
# The kit narrows rhigh by 0.04 um in the subcircuit and again by the model's
# xw, and widens rppd by 0.006 um twice, so the drawn-width sheet differs from
# the corner's rsh by that factor.
test resistor_sheets_typical {
    set sheets [analysis::resistor_sheets {tt ss_hot} [file join $scratch resistors]]
    foreach width {0.5 1.0} {
        set rhigh [dict get $sheets tt rhigh $width sheet]
        set rppd [dict get $sheets tt rppd $width sheet]
        assert {abs($rhigh * ($width - 0.08) / $width - 1360) < 3} "rhigh $width um: $rhigh Ohm/sq"
        assert {abs($rppd * ($width + 0.012) / $width - 260) < 0.5} "rppd $width um: $rppd Ohm/sq"
        assert {[dict get $sheets ss_hot rppd $width sheet] > $rppd}
    }
}

# Hand figures: 16 segments of 140 Ohm of heads leave 122760 Ohm, 491.04
# squares at 250 Ohm/sq, 15.345 um a segment at 0.5 um.
test resistor_segments_hand {
    set resistor [analysis::resistor_segments 250 140 0.5 125000 16]
    assert {abs([dict get $resistor squares] - 491.04) < 1e-9} "squares [dict get $resistor squares]"
    assert {abs([dict get $resistor segment_length] - 15.345) < 1e-9}
    assert {abs([dict get $resistor ohms] - 125000) < 1e-6}
}

test resistor_segments_grid {
    set resistor [analysis::resistor_segments 250 140 0.5 125010 16]
    assert {abs([dict get $resistor segment_length] - 15.345) < 1e-9} "segment [dict get $resistor segment_length] um"
    set resistor [analysis::resistor_segments 250 140 0.5 125030 16]
    assert {abs([dict get $resistor segment_length] - 15.35) < 1e-9} "segment [dict get $resistor segment_length] um"
}

test resistor_segments_shortest {
    assert {[dict get [analysis::resistor_segments 250 0 0.5 250 1] segment_length] == 0.5}
    fails "resistor: 1 segments of 0.495 um" {analysis::resistor_segments 250 0 0.5 247.5 1}
}

test resistor_segments_heads_exceed {
    fails "resistor: 16 segments of" {analysis::resistor_segments 250 140 0.5 2000 16}
}

test resistor_segments_bad_input {
    fails "resistor: segments '2.5'" {analysis::resistor_segments 250 140 0.5 125000 2.5}
    fails "resistor: segments '0'" {analysis::resistor_segments 250 140 0.5 125000 0}
    fails "resistor: sheet 'abc'" {analysis::resistor_segments abc 140 0.5 125000 16}
    fails "resistor: sheet 0 Ohm/sq" {analysis::resistor_segments 0 140 0.5 125000 16}
    fails "resistor: ohms '-1'" {analysis::resistor_segments 250 140 0.5 -1 16}
}

# Second simulation: the kit's rppd drawn as the 16 segments that
# resistor_segments gives for 125 kOhm comes to 125 kOhm; one bar of the same
# squares is short by 15 segments' heads.
test resistor_segments_against_kit {
    set sheets [analysis::resistor_sheets tt [file join $scratch segments_sheets]]
    set sheet [dict get $sheets tt rppd 0.5 sheet]
    set end [dict get $sheets tt rppd 0.5 end]
    set resistor [analysis::resistor_segments $sheet $end 0.5 125e3 16]
    set length [dict get $resistor segment_length]
    set lines [list "* rppd chain" [analysis::corner_header tt] "va a 0 0.1" \
        "xbar a 0 0 rppd w=0.5u l=[expr {16 * $length}]u" "vb b 0 0.1"]
    set from b
    for {set segment 1} {$segment <= 16} {incr segment} {
        set to [expr {$segment == 16 ? 0 : "n$segment"}]
        lappend lines "xr$segment $from $to 0 rppd w=0.5u l=${length}u"
        set from $to
    }
    lappend lines ".control" "op" "let chain = -0.1 / i(vb)" "let bar = -0.1 / i(va)" "print chain bar" ".endc" ".end"
    set log [analysis::spice_run [file join $scratch segments_chain] [join $lines \n]]
    set values [analysis::spice_values $log {chain bar}]
    set chain [dict get $values chain]
    set bar [dict get $values bar]
    assert {abs($chain / [dict get $resistor ohms] - 1) < 2e-4} "chain $chain Ohm against [dict get $resistor ohms]"
    assert {abs(($chain - $bar) / (15 * $end) - 1) < 0.02} "chain less bar [expr {$chain - $bar}] Ohm against 15 heads of $end"
}

test bias_core_deck_missing {
    fails "bias core: drain missing" {
        analysis::bias_core_deck tt {w 10 l 2 units 1 ratio 8 width 0.5 squares 480 segments 16}
    }
    fails "bias core: segments 'x'" {
        analysis::bias_core_deck tt {w 10 l 2 units 1 ratio 8 width 0.5 squares 480 segments x drain {w 2 l 10}}
    }
}

# INPUT CAPACITANCE
# NMOS follower 6/4 um in isolbox w = 9.1 um, l = 10.1 um (p-well 56 um2 and
# 30 um, isolation 91.91 um2 and 38.4 um). PMOS follower 4/2 um in a 5 um x
# 7 um NWell (35 um2, 24 um). Both at 1.5 uA, drains at IN + 0.71 V and
# IN - 0.87 V.
test cin_parts_against_step {
    set geometry [analysis::isolbox_size 56 30]
    set sizes [dict create nmos_w 6 nmos_l 4 nmos_ng 1 pmos_w 4 pmos_l 2 pmos_ng 1 \
        pwell_area 56 pwell_perimeter 30 \
        isolation_area [dict get $geometry isolation_area] \
        isolation_perimeter [dict get $geometry isolation_perimeter] \
        nwell_area 35 nwell_perimeter 24 current 1.5e-6 nmos_drain 2.36 pmos_drain 0.78]
    set parts [analysis::cin_parts $sizes tt 1.65 [file join $scratch cin_parts]]
    set step [analysis::cin_transient $sizes tt 1.65 [file join $scratch cin_step]]
    set total [dict get $parts total]
    assert {abs($total - $step) < 0.15 * $step} \
        "parts [format %.1f [expr {$total * 1e15}]] fF, step [format %.1f [expr {$step * 1e15}]] fF"

    # the sum without the bulk's coupling to the channels must miss
    set partial [expr {$total - [dict get $parts nmos_channel] - [dict get $parts pmos_channel]}]
    assert {abs($partial - $step) > 0.15 * $step} \
        "without channel parts [format %.1f [expr {$partial * 1e15}]] fF still matches"
}
