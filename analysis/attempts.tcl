# Sizing attempts of the hand analysis: run by make attempts
#
# Runs analysis/size.tcl once for each attempt below, as a study with the
# attempt's design choices on the command line on top of the design in
# size.tcl, and writes doc/sizing_attempts.md from the misses each run
# prints. Two studies run at a time; each runs four ngspice jobs.

set root [file normalize [file join [file dirname [info script]] ..]]
set size [file join $root analysis size.tcl]

# Attempt, the change it tried, and its choices. Attempts 1 and 2 were runs of
# an earlier version of size.tcl, whose figures were not all kept; they are
# listed with what was kept and not rerun.
set earlier {
    {1 "R_X rhigh 200 kOhm, QFG devices at L = 0.5 um with bias legs at 1:8" "N offset 54 mV: the QFG mismatch over a small R_X gmb dominates"}
    {2 "R_X rhigh 400 kOhm" "peaking and the hand-over exchange miss; figures not kept"}
}
set attempts {
    {3 "R_X rhigh 300 kOhm in both halves, no damping, currents 1.5 and 0.75 uA, QFG 20/1 um, standby 1/16"
        {n_qfg {w 20 l 1} follower_current 1.5e-6 feedback_current 0.75e-6 p_qfg {w 20 l 1} rx_kind rhigh rx_p 300e3 rx_n 300e3}}
    {4 "as 3 with R_C 500 kOhm and C_C 0.3 pF in series on X"
        {n_qfg {w 20 l 1} follower_current 1.5e-6 feedback_current 0.75e-6 p_qfg {w 20 l 1} rx_kind rhigh rx_p 300e3 rx_n 300e3 rc 500e3 cc 0.3e-12}}
    {5 "as 3 with R_X in rppd, the core's material, 250 kOhm"
        {n_qfg {w 20 l 1} follower_current 1.5e-6 feedback_current 0.75e-6 p_qfg {w 20 l 1} rx_p 250e3 rx_n 250e3}}
    {6 "as 5 with R_X of the N half 180 kOhm"
        {n_qfg {w 20 l 1} follower_current 1.5e-6 feedback_current 0.75e-6 p_qfg {w 20 l 1} rx_p 250e3 rx_n 180e3}}
    {7 "as 6 with standby 1/8, P QFG 30/1 um, R_X of the P half 230 kOhm"
        {n_qfg {w 20 l 1} follower_current 1.5e-6 feedback_current 0.75e-6 standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 230e3 rx_n 180e3}}
    {8 "as 7 with currents 1.65 and 0.825 uA, R_X of the P half 215 kOhm"
        {n_qfg {w 20 l 1} standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 180e3}}
    {9 "as 8 with N QFG 22/1.1 um"
        {n_qfg {w 22 l 1.1} standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 180e3}}
    {10 "as 9 with standby 1/16"
        {n_qfg {w 22 l 1.1} p_qfg {w 30 l 1} rx_p 215e3 rx_n 180e3}}
    {11 "as 10 with P QFG 40/1 um"
        {n_qfg {w 22 l 1.1} p_qfg {w 40 l 1} rx_p 215e3 rx_n 180e3}}
    {12 "as 10 with N QFG 24/1.2 um and R_X of the N half 175 kOhm"
        {p_qfg {w 30 l 1} rx_p 215e3 rx_n 175e3}}
    {13 "as 12 with standby 1/8"
        {standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 175e3}}
    {14 "as 9 with the feedback current 1.2 uA, which lowers I_Q / I_FB and with it the QFG term at X"
        {n_qfg {w 22 l 1.1} standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 180e3 feedback_current 1.2e-6}}
    {15 "as 9 with the N feedback device 8/1 um"
        {n_qfg {w 22 l 1.1} standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 180e3 n_feedback {w 8 l 1}}}
    {16 "as 9 with R_X of the N half 200 kOhm"
        {n_qfg {w 22 l 1.1} standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 200e3}}
    {17 "as 13 with R_X of the N half 220 kOhm"
        {standby_fraction 0.125 p_qfg {w 30 l 1} rx_p 215e3 rx_n 220e3}}
    {18 "as 12 with P QFG 36/1 um, R_X 195 kOhm (P) and 185 kOhm (N)"
        {p_qfg {w 36 l 1} rx_p 195e3}}
    {19 "as 18 with P QFG 44/1 um and R_X of the P half 180 kOhm: the design of size.tcl"
        {}}
}

# Runs one study and returns its printed misses, {figure corner value limit}
# each. A run that fails, or prints no summary line, stops the script.
proc study {choices} {
    global size
    set channel [open |[list tclsh $size {*}$choices 2>@1] r]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "attempts: size.tcl $choices failed: $message\n$text"
    }
    return [study_misses $text]
}

proc study_misses {text} {
    if {![regexp -line {^analysis: .* (\d+) misses at the locked corners$} $text -> count]} {
        error "attempts: no summary line in:\n$text"
    }
    set misses {}
    foreach line [split $text \n] {
        if {[regexp {^  miss: (.*), (\S+), (\S+), (\S+)$} $line -> figure corner value limit]} {
            if {![string is double -strict $value] || ![string is double -strict $limit]} {
                error "attempts: unparsed miss line '$line'"
            }
            lappend misses [list $figure $corner $value $limit]
        } elseif {[string match "  miss:*" $line]} {
            error "attempts: unparsed miss line '$line'"
        }
    }
    if {[llength $misses] != $count} {
        error "attempts: summary gives $count misses, [llength $misses] lines read"
    }
    return $misses
}

# One phrase a figure: its worst value and corner, and how many corners miss.
# A figure with any value over its limit is a maximum, so its worst is the
# greatest; otherwise a minimum, and its worst the least. A value printed
# equal to its limit (a miss by less than the last digit) decides nothing.
# Headroom at the stretch levels is counted apart.
proc summary {misses} {
    set figures [dict create]
    set stretch 0
    foreach miss $misses {
        lassign $miss figure corner value limit
        if {[string match "*(stretch range)" $figure]} {
            incr stretch
            continue
        }
        dict lappend figures $figure [list $corner $value $limit]
    }
    set phrases {}
    dict for {figure entries} $figures {
        set maximum 0
        foreach entry $entries {
            if {[lindex $entry 1] > [lindex $entry 2]} {
                set maximum 1
            }
        }
        set worst [lindex $entries 0]
        foreach entry $entries {
            set value [lindex $entry 1]
            if {($maximum && $value > [lindex $worst 1]) || (!$maximum && $value < [lindex $worst 1])} {
                set worst $entry
            }
        }
        lassign $worst corner value limit
        lappend phrases "$figure $value ($corner, limit $limit, [llength $entries] of 7 corners)"
    }
    if {[llength $phrases] == 0} {
        lappend phrases "no binding miss"
    }
    if {$stretch} {
        lappend phrases "headroom at the stretch levels short at $stretch corner and device pairs"
    }
    return [join $phrases "; "]
}

if {[info exists attempts_source_only]} {
    return
}

set rows {}
foreach entry $earlier {
    lassign $entry number change result
    lappend rows [list $number $change $result "earlier version, not rerun"]
}
set pending $attempts
set results [dict create]
while {[llength $pending]} {
    set batch [lrange $pending 0 1]
    set pending [lrange $pending 2 end]
    set channels {}
    foreach entry $batch {
        lassign $entry number change choices
        lappend channels $number [open |[list tclsh $size {*}$choices 2>@1] r]
    }
    foreach {number channel} $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "attempts: attempt $number failed: $message\n$text"
        }
        dict set results $number [summary [study_misses $text]]
        puts "attempt $number: [dict get $results $number]"
    }
}
foreach entry $attempts {
    lassign $entry number change choices
    set arguments [expr {[llength $choices] ? [join [lmap {key value} $choices {list $key $value}] " "] : "none"}]
    lappend rows [list $number $change [dict get $results $number] $arguments]
}

set lines {}
lappend lines "# Sizing attempts of the hand analysis" ""
lappend lines "This file is generated by \`analysis/attempts.tcl\` (\`make attempts\`), which runs \`analysis/size.tcl\` once for each attempt as a study: the attempt's design choices, in the last column, go on the command line on top of the design in size.tcl, and the run goes to build/study. The result column lists each figure that misses at a locked corner, with its worst value and corner. Attempts 1 and 2 were runs of an earlier version of size.tcl; they are not rerun, and only what was kept of them is given." ""
lappend lines "| attempt | change | misses at the locked corners | study arguments |"
lappend lines "|---|---|---|---|"
foreach row $rows {
    lappend lines "| [join $row { | }] |"
}
lappend lines ""

# The attempts on the buffer's schematic are runs of its testbenches, recorded
# by hand in analysis/schematic_attempts.md, and are copied in as they stand.
set handle [open [file join $root analysis schematic_attempts.md]]
lappend lines [string trimright [read $handle]] ""
close $handle
set out [open [file join $root doc sizing_attempts.md] w]
puts -nonewline $out [join $lines \n]
close $out
