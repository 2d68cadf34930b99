# The buffer benches' figures on stand-in buffers of behavioural sources,
# whose figures are worked out by hand.

# The bias block is a stand-in too, with ideal 1 uA legs, so the I_REF leg is
# known exactly.
set buffer_bias {.subckt bias vdd vss iref1 iref2 iref3 iref4 vsw
ileg1 vdd iref1 1u
ileg2 vdd iref2 1u
ileg3 vdd iref3 1u
ileg4 vdd iref4 1u
rvsw vsw vss 1meg
rvpg vpg vss 1meg
rna na vss 1meg
rvnc vnc vss 1meg
rvpc vpc vss 1meg
rvsu vsu vss 1meg
.ends}

# Stand-in buffer with the given lines and a 500 kOhm I_REF load. It also
# holds idle devices and nodes under the names the decks save and measure,
# because a missing vector stops the deck's print with an error. Every
# terminal of an idle device is on one rail, so it carries no current.
proc buffer_standin {lines {ports {in out iref vsw vdd vss}}} {
    set deck [list ".subckt followers vss"]
    for {set index 1} {$index <= 8} {incr index} {
        lappend deck "xm$index vss vss vss vss sg13_hv_nmos w=1u l=1u"
    }
    lappend deck .ends ".subckt buffer $ports" "rref iref vss 500k"
    foreach device {xmnfbp xmnrtp xmnswp xmnqn} {
        lappend deck "$device vss vss vss vss sg13_hv_nmos w=1u l=1u"
    }
    foreach device {xmpfbn xmpqp xmpf xmprp xmprtn xmpswn} {
        lappend deck "$device vdd vdd vdd vdd sg13_hv_pmos w=1u l=1u"
    }
    lappend deck "xnf vss followers"
    foreach node {xp xn qp qn iso gn} {
        lappend deck "r$node $node vss 1meg"
    }
    lappend deck {*}$lines .ends
    return [join $deck \n]
}

# Runs benches/buffer/BENCH.sp at tt with the stand-ins after its title line
# and returns the log.
proc buffer_log {bench name standin {params {}}} {
    global root
    set handle [open [file join $root benches buffer $bench.sp]]
    set text [read $handle]
    close $handle
    return [buffer_log_text $bench $name $text $standin $params]
}

# The same for a deck's text, run in the scratch folder BENCH/NAME
proc buffer_log_text {bench name text standin {params {}}} {
    global scratch buffer_bias
    set lines [split $text \n]
    set header [list [analysis::corner_header tt]]
    foreach {param value} $params {
        lappend header ".param $param=$value"
    }
    # no starting guesses: they name the real buffer's inner nets, and
    # nodeset.sp would be looked for in the scratch folder
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\.include\s+nodeset\.sp\s*$}]
    set deck [join [list [lindex $lines 0] {*}$header $buffer_bias $standin {*}$body] \n]
    return [analysis::spice_run [file join $scratch buffer $bench $name] $deck]
}

proc buffer_run {bench name standin names {params {}}} {
    return [analysis::spice_values [buffer_log $bench $name $standin $params] $names]
}

# Each figure within a relative tolerance of its hand value
proc buffer_near {figures expect tolerance} {
    foreach {name value} $expect {
        set got [dict get $figures $name]
        assert {abs($got - $value) <= $tolerance * abs($value)} "$name $got, wanted $value"
    }
}

# Triangle of height at center, falling to 0 at center +- half, in v(in)
proc standin_triangle {height center half} {
    return "$height*max(0, 1 - abs(v(in) - $center)/$half)"
}

# STATIC CURRENT
# 2 uA through 1.65 MOhm, the higher peak of 8 uA and the 1 uA I_REF leg:
# idd_max_ua 11
foreach {name peaks} {
    higher_first {8u 5u}
    higher_last {5u 8u}
} {
    test buffer_static_$name [list apply {{name peaks} {
        lassign $peaks first second
        set current "[standin_triangle $first 1.0 0.3] + [standin_triangle $second 2.5 0.3]"
        set standin [buffer_standin [list "rquiet vdd vss 1.65meg" "bpeaks vdd vss i=$current" "eout out vss in vss 1"]]
        set figures [buffer_run static $name $standin {idd_max_ua iref_ua}]
        buffer_near $figures {idd_max_ua 11 iref_ua 1} 0.01
    }} $name $peaks]
}

# OFFSET
# OUT is IN plus the error, in volts.
proc offset_standin {error} {
    return [buffer_standin [list "bout out vss v=v(in) + $error"]]
}

proc offset_run {name error} {
    return [buffer_run offset $name [offset_standin $error] {offset_max_mv offset_low_mv offset_high_mv out_minus_in_0p2_mv out_minus_in_3p1_mv}]
}

# 18 mV of either sign against 12 mV of the other: offset_max_mv 18
foreach {name first second} {
    positive_larger_first 18m -12m
    positive_larger_last -12m 18m
    negative_larger_first -18m 12m
    negative_larger_last 12m -18m
} {
    test buffer_offset_$name [list apply {{name first second} {
        set figures [offset_run $name "[standin_triangle $first 1.0 0.1] + [standin_triangle $second 2.0 0.1]"]
        buffer_near $figures {offset_max_mv 18} 0.01
    }} $name $first $second]
}

# A 30 mV spike, 5 mV wide on either side, against 10 mV at 1.66 V. It is
# missed one 20 mV step outside the row's range (offset_max_mv 10) and
# counted at the range's ends (30).
foreach {name spike center expect} {
    below_range 30m 0.18 10
    range_low 30m 0.2 30
    above_range -30m 3.12 10
    range_high -30m 3.1 30
} {
    test buffer_offset_spike_$name [list apply {{name spike center expect} {
        set figures [offset_run spike_$name "[standin_triangle 10m 1.66 0.1] + [standin_triangle $spike $center 0.005]"]
        buffer_near $figures [list offset_max_mv $expect] 0.01
    }} $name $spike $center $expect]
}

# 22 mV at 0.2 V and -27 mV at 3.1 V: out_minus_in_0p2_mv 22, out_minus_in_3p1_mv -27,
# offset_max_mv 27
test buffer_offset_range_ends {
    set error "[standin_triangle 10m 1.66 0.1] + [standin_triangle 22m 0.2 0.005] + [standin_triangle -27m 3.1 0.005]"
    set figures [offset_run range_ends $error]
    buffer_near $figures {out_minus_in_0p2_mv 22 out_minus_in_3p1_mv -27 offset_max_mv 27} 0.01
}

# 25 mV at 0.1 V and -35 mV at 3.2 V, both gone 50 mV inside the sweep:
# offset_low_mv 25, offset_high_mv 35, offset_max_mv 10
test buffer_offset_sweep_ends {
    set error "[standin_triangle 10m 1.66 0.1] + [standin_triangle 25m 0.1 0.05] + [standin_triangle -35m 3.2 0.05]"
    set figures [offset_run sweep_ends $error]
    buffer_near $figures {offset_low_mv 25 offset_high_mv 35 offset_max_mv 10} 0.01
}

# BANDWIDTH AND PEAKING
# An RLC ladder of 1 nF tuned to f0 = 5 MHz sits between two ideal VCVS, so
# the 10 pF load does not touch it: H = 1 / (1 + s/(Q w0) + s^2/w0^2)
proc ac_standin {q} {
    set frequency 5e6
    set capacitance 1e-9
    set inductance [expr {1 / ((2 * acos(-1) * $frequency) ** 2 * $capacitance)}]
    set resistance [expr {sqrt($inductance / $capacitance) / $q}]
    return [buffer_standin [list \
        "ein drive vss in vss 1" \
        "rladder drive series $resistance" \
        "lladder series top $inductance" \
        "cladder top vss $capacitance" \
        "eout out vss top vss 1"]]
}

# Closed form in MHz and dB, with x = f/f0:
# |H| = 1/sqrt(2) at x^2 = (2 - 1/Q^2 + sqrt((2 - 1/Q^2)^2 + 4)) / 2,
# peak Q / sqrt(1 - 1/(4 Q^2)) above Q = 1/sqrt(2), none below,
# T = H/(1-H) = 1 / (x (x + j/Q)) and |T| = 1 at x^2 = (sqrt(1/Q^4 + 4) - 1/Q^2) / 2.
proc ac_hand {q} {
    set a [expr {2 - 1 / $q ** 2}]
    set bandwidth [expr {5 * sqrt(($a + sqrt($a ** 2 + 4)) / 2)}]
    set peaking 0
    if {$q > sqrt(0.5)} {
        set peaking [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q ** 2)))}]
    }
    set crossover [expr {5 * sqrt((sqrt(1 / $q ** 4 + 4) - 1 / $q ** 2) / 2)}]
    return [list bw_mhz $bandwidth peaking_db $peaking crossover_mhz $crossover]
}

# Q 1.2: bw_mhz 6.795, peaking_db 2.412, crossover_mhz 4.217
# Q 0.72: bw_mhz 5.090, peaking_db 0.00547, crossover_mhz 3.259
# Q 0.70: bw_mhz 4.949, peaking_db 0, crossover_mhz 3.195
foreach {name q} {
    q_1p2 1.2
    q_0p72 0.72
    q_0p70 0.70
} {
    test buffer_ac_$name [list apply {{name q} {
        set figures [buffer_run ac $name [ac_standin $q] {bw_mhz peaking_db crossover_mhz} {vin 1.65 cload 10p}]
        set hand [ac_hand $q]
        buffer_near $figures [dict remove $hand peaking_db] 0.02
        set peaking [dict get $figures peaking_db]
        if {[dict get $hand peaking_db] == 0} {
            assert {abs($peaking) < 1e-6} "peaking_db $peaking, wanted 0"
        } else {
            buffer_near $figures [list peaking_db [dict get $hand peaking_db]] 0.02
        }
    }} $name $q]
}

# SLEW RATE
# OUT is charged by 1 mA/V of IN - OUT, clamped to the rise and fall currents,
# into the 10 pF load. The target is IN clamped at top, 5 V unless given.
proc slew_standin {rise fall {top 5}} {
    return [buffer_standin [list "bout vss out i=min(max(1m*(min(v(in), $top) - v(out)), -$fall), $rise)"]]
}

# 100 uA and 40 uA into 10 pF: 10 V/us and 4 V/us
foreach {name rise fall expect} {
    fast_rise 100u 40u {sr_rise 10 sr_fall 4}
    fast_fall 40u 100u {sr_rise 4 sr_fall 10}
} {
    test buffer_slew_$name [list apply {{name rise fall expect} {
        set figures [buffer_run slew $name [slew_standin $rise $fall] {sr_rise sr_fall} {vin 1.65 cload 10p}]
        buffer_near $figures $expect 0.02
    }} $name $rise $fall $expect]
}

# OUT stops at 2.7 V, short of the 2.81 V threshold: no sr_rise may be printed.
test buffer_slew_short_of_threshold {
    set log [buffer_log slew short [slew_standin 100u 40u 2.7] {vin 1.65 cload 10p}]
    assert {![regexp -line {^\s*sr_rise\s*=\s*\S*\d} $log]} "sr_rise printed for an output short of 2.81 V"
    fails "ngspice:" {analysis::spice_values $log sr_rise}
}

# The falling step from rest (slew_rest) on the same stand-ins: 100 uA and
# 40 uA out of 10 pF are 10 V/us and 4 V/us
foreach {name fall expect} {
    fast 100u 10
    slow 40u 4
} {
    test buffer_slew_rest_$name [list apply {{name fall expect} {
        set figures [buffer_run slew_rest $name [slew_standin 100u $fall] {sr_fall} {cload 10p}]
        buffer_near $figures [list sr_fall $expect] 0.02
    }} $name $fall $expect]
}

# OUT stops at 0.6 V, short of the 0.49 V threshold: no sr_fall may be printed.
test buffer_slew_rest_short_of_threshold {
    set standin [buffer_standin [list "bout vss out i=min(max(1m*(max(v(in), 0.6) - v(out)), -40u), 100u)"]]
    set log [buffer_log slew_rest short $standin {cload 10p}]
    assert {![regexp -line {^\s*sr_fall\s*=\s*\S*\d} $log]} "sr_fall printed for an output short of 0.49 V"
    fails "ngspice:" {analysis::spice_values $log sr_fall}
}

# The drawn-parts slew deck (slew_drawn) measures as the slew bench: run on
# the same stand-ins, with its views' includes left out and its cells
# renamed to the stand-ins'
proc slew_drawn_log {name standin} {
    global root
    set handle [open [file join $root benches buffer slew_drawn.sp]]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^\.include \.\./\.\./build/buffer/(nodeset|bias)_drawn\.sp\n} $text {} text]
    if {$count != 2} {
        error "slew_drawn.sp: $count of its two view includes found"
    }
    if {[regsub -line { bias_drawn$} $text { bias} text] != 1 || [regsub -line { buffer_drawn$} $text { buffer} text] != 1} {
        error "slew_drawn.sp: bias_drawn or buffer_drawn not placed"
    }
    return [buffer_log_text slew_drawn $name $text $standin {cload 10p}]
}

foreach {name rise fall expect} {
    fast_rise 100u 40u {sr_rise 10 sr_fall 4}
    fast_fall 40u 100u {sr_rise 4 sr_fall 10}
} {
    test buffer_slew_drawn_$name [list apply {{name rise fall expect} {
        set figures [analysis::spice_values [slew_drawn_log $name [slew_standin $rise $fall]] {sr_rise sr_fall}]
        buffer_near $figures $expect 0.02
    }} $name $rise $fall $expect]
}

# GARBLED STAND-IN
# Buffer without its VSS port
test buffer_standin_without_vss {
    set standin [buffer_standin {"eout out vss in vss 1"} {in out iref vsw vdd}]
    fails "ngspice:" {buffer_run static no_vss $standin idd_max_ua}
}
