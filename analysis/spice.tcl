# Corners, ngspice runs and their output, for the hand analysis

namespace eval analysis {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The seven corners of the locked buffer and bias tables, then the two
    # supply crossings that run outside CI.
    variable corners {
        tt           {process tt temp 27  vdd 3.3 res typ cap typ}
        ss_hot       {process ss temp 125 vdd 3.3 res wcs cap wcs}
        ff_cold      {process ff temp -40 vdd 3.3 res bcs cap bcs}
        ss_hot_rbcs  {process ss temp 125 vdd 3.3 res bcs cap bcs}
        ff_cold_rwcs {process ff temp -40 vdd 3.3 res wcs cap wcs}
        sf           {process sf temp 27  vdd 3.3 res typ cap typ}
        fs           {process fs temp 27  vdd 3.3 res typ cap typ}
        ss_cold      {process ss temp -40 vdd 3.0 res wcs cap wcs}
        ff_hot       {process ff temp 125 vdd 3.0 res bcs cap bcs}
    }
    variable crossings {ss_cold ff_hot}

    # parallel ngspice runs
    variable workers 4
}

proc analysis::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "corner: '$name' is not a corner of the analysis"
    }
    return [dict get $corners $name]
}

proc analysis::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# Model sections of one corner, and its temperature
proc analysis::corner_header {name {mismatch 0}} {
    set corner [corner $name]
    set process [dict get $corner process]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set dio [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    return [join [list \
        ".lib cornerMOShv.lib mos_$process$suffix" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerDIO.lib $dio" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
}

# RUNS

# Writes the deck into its own folder beside the kit's .spiceinit.
proc analysis::deck_write {dir deck} {
    variable root
    file mkdir $dir
    file copy -force [file join $root benches .spiceinit] [file join $dir .spiceinit]
    set out [open [file join $dir run.sp] w]
    puts $out $deck
    close $out
}

# Runs many decks, each {dir deck}, a few at a time, and returns the logs in
# order. Any failed run stops the analysis with its folder named.
proc analysis::spice_run_all {jobs} {
    variable workers
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set env(OMP_WAIT_POLICY) passive
    foreach job $jobs {
        deck_write {*}$job
    }

    set pending [lsort -integer [lsearch -all $jobs *]]
    variable running [dict create]
    variable finished [dict create]
    set logs [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $workers} {
            set index [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set dir [lindex $jobs $index 0]
            set channel [open "|sh -c {cd \"$dir\" && exec ngspice -b run.sp 2>&1}" r]
            fconfigure $channel -blocking 0
            dict set running $channel [list $index ""]
            fileevent $channel readable [list analysis::spice_read $channel]
        }
        vwait analysis::finished
        dict for {channel result} $finished {
            dict set logs {*}$result
        }
        set finished [dict create]
    }

    set result {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        set dir [lindex $jobs $index 0]
        lassign [dict get $logs $index] status text
        set out [open [file join $dir run.log] w]
        puts -nonewline $out $text
        close $out
        if {$status ne "ok"} {
            error "ngspice: run in $dir failed ($status)"
        }
        lappend result $text
    }
    return $result
}

proc analysis::spice_read {channel} {
    variable running
    variable finished
    lassign [dict get $running $channel] index text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $index $text]
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "exit: [lindex [split $message \n] end]"
    }
    dict unset running $channel
    dict set finished $channel [list $index [list $status $text]]
}

proc analysis::spice_run {dir deck} {
    return [lindex [spice_run_all [list [list $dir $deck]]] 0]
}

# OUTPUT

# Reads 'name = value' lines of print and meas. Every name asked for must
# appear once, as a number; anything else stops the analysis.
proc analysis::spice_values {log names} {
    foreach pattern {{^\s*Error} {aborted} {Simulation interrupted} {Unknown model}} {
        foreach line [split $log \n] {
            if {[regexp -nocase $pattern $line] && ![regexp {^Note:} $line]} {
                error "ngspice: '[string trim $line]'"
            }
        }
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                dict lappend values $name $value
            } else {
                dict set values $name [list $value]
            }
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "ngspice: no value for $name"
        }
        set found [dict get $values $key]
        if {[llength $found] != 1} {
            error "ngspice: $name is printed [llength $found] times"
        }
        set value [lindex $found 0]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "ngspice: $name is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}
