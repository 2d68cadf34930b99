# KLAYOUT LVS: checks/klvs.sh and its report reader

set klvs_dir [file join $scratch klvs]
file mkdir $klvs_dir

# klvs_exec ARGS: runs a command and returns {exit output}
proc klvs_exec {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$args: $output"
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc klvs_python {} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

proc klvs_built_gds {cell} {
    set gds [file join $::root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is not built (make gds)"
    }
    return $gds
}

proc klvs_netlist {cell file} {
    exec [file join $::root cells klvs_netlist.sh] $cell $file
    return $file
}

# MISSING INPUTS
test klvs_gds_missing {
    set netlist [klvs_netlist pair_nmos_sink [file join $klvs_dir gds_missing.cdl]]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds [file join $klvs_dir nothing.gds] \
        -netlist $netlist -run [file join $klvs_dir gds_missing] pair_nmos_sink] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "*klvs: pair_nmos_sink: can't run: no GDS at *" $output]} $output
}

# A text file in place of a GDS
proc klvs_stand_in {} {
    set gds [file join $::klvs_dir stand_in.gds]
    set handle [open $gds w]
    puts $handle "stand-in"
    close $handle
    return $gds
}

# The netlist is looked for before the deck runs, so any non-empty file stands in for the GDS.
test klvs_netlist_missing {
    set gds [klvs_stand_in]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds $gds \
        -netlist [file join $klvs_dir nothing.cdl] -run [file join $klvs_dir netlist_missing] pair_nmos_sink] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "*klvs: pair_nmos_sink: can't run: no netlist at *" $output]} $output
}

test klvs_gds_garbled {
    set gds [klvs_stand_in]
    set netlist [klvs_netlist pair_nmos_sink [file join $klvs_dir gds_garbled.cdl]]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds $gds \
        -netlist $netlist -run [file join $klvs_dir gds_garbled] pair_nmos_sink] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "klvs: pair_nmos_sink: deck failed with exit *Stream has unknown format*" $output]} $output
}

# GARBLED REPORTS
test klvs_report_truncated {
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] \
        [file join $root tests fixtures klvs truncated.lvsdb]] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "unreadable: *" $output]} $output
}

test klvs_report_without_comparison {
    set handle [open [file join $root tests fixtures klvs truncated.lvsdb]]
    set text [read $handle]
    close $handle
    set cut [string first "\nZ(\n" $text]
    assert {$cut > 0} "no Z section in tests/fixtures/klvs/truncated.lvsdb"
    set report [file join $klvs_dir without_comparison.lvsdb]
    set handle [open $report w]
    puts $handle [string range $text 0 $cut]
    close $handle
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] $report] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "unreadable: * holds no comparison" $output]} $output
}

test klvs_report_missing {
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] \
        [file join $klvs_dir nothing.lvsdb]] code output
    assert {$code == 2} "exit $code: $output"
    assert {[string match "unreadable: *" $output]} $output
}

# DECK RUNS
test klvs_clean {
    set netlist [klvs_netlist pair_nmos_sink [file join $klvs_dir clean.cdl]]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds [klvs_built_gds pair_nmos_sink] \
        -netlist $netlist -run [file join $klvs_dir clean] pair_nmos_sink] code output
    assert {$code == 0} "exit $code: $output"
    assert {[string match "klvs: pair_nmos_sink: match (*" [lindex [split $output \n] end]]} $output

    # The same report against a netlist with a port that no device uses
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set count [regsub -line {^(\.subckt pair_nmos_sink .*)$} $text {\1 SPARE} text]
    assert {$count == 1} "no .subckt line in $netlist"
    set spare [file join $klvs_dir spare_port.cdl]
    set handle [open $spare w]
    puts -nonewline $handle $text
    close $handle
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] \
        [file join $klvs_dir clean pair_nmos_sink.lvsdb] --netlist $spare] code output
    assert {$code == 0} "exit $code: $output"
    assert {$output eq "match; ports not compared: SPARE"} $output
}

test klvs_swapped_nets {
    set netlist [klvs_netlist pair_nmos_sink [file join $klvs_dir swapped.cdl]]
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set count [regsub -line {^MM1 DF G } $text {MM1 G DF } text]
    assert {$count == 1} "no MM1 DF G card in $netlist"
    set handle [open $netlist w]
    puts $handle "* Deliberate test bug: drain DF and gate G of MM1 swapped, to check that klvs.sh reports no match."
    puts -nonewline $handle $text
    close $handle
    set run [file join $klvs_dir swapped]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds [klvs_built_gds pair_nmos_sink] \
        -netlist $netlist -run $run pair_nmos_sink] code output
    assert {$code == 1} "exit $code: $output"
    assert {[string match "*klvs: pair_nmos_sink: no match: *is not matching any net*" $output]} $output

    # The same report with its deck log cut before the verdict line
    set handle [open [file join $run pair_nmos_sink.log]]
    set log [read $handle]
    close $handle
    set cut [string first "ERROR : Netlists don't match" $log]
    assert {$cut > 0} "no verdict line in the deck log"
    set truncated [file join $klvs_dir swapped_cut.log]
    set handle [open $truncated w]
    puts -nonewline $handle [string range $log 0 [expr {$cut - 1}]]
    close $handle
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] \
        [file join $run pair_nmos_sink.lvsdb] --log $truncated] code output
    assert {$code == 2} "exit $code with a cut deck log: $output"
    assert {[string match "unreadable: deck log * neither *" $output]} $output

    # The same report with a deck log that claims a match
    set handle [open $truncated a]
    puts $handle "INFO : Congratulations! Netlists match."
    close $handle
    lassign [klvs_exec [klvs_python] [file join $root checks klvs_report.py] \
        [file join $run pair_nmos_sink.lvsdb] --log $truncated] code output
    assert {$code == 2} "exit $code with a deck log that claims a match: $output"
    assert {[string match "unreadable: the deck's log says the netlists match*" $output]} $output
}

# Two segments of res_bias written as one resistor of their joint length match
# only if the deck merges series resistors, which klvs.sh turns off.
test klvs_segments_one_by_one {
    set netlist [klvs_netlist res_bias [file join $klvs_dir segments.cdl]]
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    assert {[regexp -line {^R1\[14\] n\[14\] n\[15\] .* l=(\S+) } $text -> length]} "no R1\[14\] card in $netlist"
    set joint [expr {2 * $length}]
    regsub -line {^R1\[14\] n\[14\] n\[15\] (.*) l=\S+ } $text "R1\[14\] n\[14\] B \\1 l=$joint " text
    set count [regsub -line {^R1\[15\] n\[15\] B .*\n} $text {} text]
    assert {$count == 1} "no R1\[15\] card in $netlist"
    set handle [open $netlist w]
    puts $handle "* Deliberate test bug: segments R1\[14\] and R1\[15\] merged into one, to check that klvs.sh compares segment by segment."
    puts -nonewline $handle $text
    close $handle
    lassign [klvs_exec [file join $root checks klvs.sh] -gds [klvs_built_gds res_bias] \
        -netlist $netlist -run [file join $klvs_dir segments] res_bias] code output
    assert {$code == 1} "exit $code: $output"
    assert {[string match "klvs: res_bias: no match: *" [lindex [split $output \n] end]]} $output
}

# ISOLATION
# The kit's deck ties an isolbox's I terminal to nBuLay alone, which no tap,
# contact or label reaches, so each tub of pair_nmos_follower extracts as a net
# of its own without a name and ISO and ISOR can't be compared (row
# own:checks:isolation_lvs of signoff/pending). The case fails once the deck
# names the tubs.
test klvs_isolbox_tub_unnamed {
    set marked [file join $klvs_dir isolbox_marked.gds]
    set count [exec [klvs_python] [file join $root tests fixtures klvs mark_isolbox.py] \
        [klvs_built_gds pair_nmos_follower] $marked]
    assert {$count == 3} "marked $count isolations, not 3"

    # extraction, against the schematic without isolbox
    set plain [klvs_netlist pair_nmos_follower [file join $klvs_dir isolbox_plain.cdl]]
    set run [file join $klvs_dir isolbox_plain]
    lassign [klvs_exec [file join $root checks klvs.sh] -gds $marked -netlist $plain -run $run pair_nmos_follower] code output
    assert {$code == 1} "exit $code against a schematic without isolbox: $output"
    set handle [open [file join $run isolbox_marked_extracted.cir]]
    set extracted [string map {"\n+" " "} [read $handle]]
    close $handle
    set cards {}
    set tubs {}
    foreach {line well tub substrate area perimeter} \
        [regexp -all -inline -line {^D\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox\s+a=(\S+)\s+p=(\S+)} $extracted] {
        assert {$well in {IN OUT} && $substrate eq "VSS"} "isolbox on $well and $substrate: $line"
        assert {[regexp {^\\?\$\d+$} $tub]} "the deck names a tub $tub: $line"
        lappend tubs $tub
        set isolation [expr {$well eq "IN" ? "ISO" : "ISOR"}]
        lappend cards "D[expr {[llength $cards] + 1}] $well $isolation VSS isolbox a=$area p=$perimeter"
    }
    assert {[llength $cards] == 3} "[llength $cards] isolbox devices extracted, not 3"
    assert {[llength [lsort -unique $tubs]] == 3} "tubs $tubs"

    # The schematic's isolboxes on ISO and ISOR, sized as extracted, still
    # don't match, because the replica's two tubs are two nets.
    set handle [open $plain]
    set text [read $handle]
    close $handle
    set count [regsub -line {^\.ends} $text "[join $cards \n]\n.ends" text]
    assert {$count == 1} "no .ends line in $plain"
    set wired [file join $klvs_dir isolbox_wired.cdl]
    set handle [open $wired w]
    puts $handle "* Isolbox cards on ISO and ISOR, sized as the deck extracted them, to check that the deck can't compare them."
    puts -nonewline $handle $text
    close $handle
    lassign [klvs_exec [file join $root checks klvs.sh] -gds $marked -netlist $wired \
        -run [file join $klvs_dir isolbox_wired] pair_nmos_follower] code output
    assert {$code == 1} "exit $code against the wired isolboxes: $output"
    assert {[string match {*klvs: pair_nmos_follower: no match: *Net $* is not matching any net from reference netlist*} $output]} $output
    assert {[string first "Net IN is not matching" $output] < 0} "the follower's isolbox is not matched: $output"
}
