# The thd bench's post script: our own DFT of the record that benches/buffer/thd.sp
# writes, set against the deck's thd_db from ngspice's fft.
#   tclsh benches/buffer/thd_fft.tcl ?DIR?     (default $SIGNOFF_DIR)
# DIR holds record.txt (wrdata: time and v(out), one pair a line) and run.log
# (the deck's output, with one line thd_db = NUMBER). The record must be evenly
# spaced and span whole periods of 100 kHz. The DFT has no window: the
# fundamental and harmonics 2 to 9 are taken at their own bins, cycles times
# 1 to 9 for a record of that many periods. It prints thd_own_db and
# thd_fft_diff_db, the two figures' difference, and exits 1 if they differ by
# more than 1 dB or an input is missing or unread.

namespace eval thd_fft {
    variable fundamental_hz 100e3
    variable agreement_db 1.0
}

# {times values} of a wrdata record; an error for a missing file, a line that
# is not two numbers, or fewer than 64 points.
proc thd_fft::read_record {file} {
    if {![file exists $file]} {
        error "thd_fft: no record $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]
                || [regexp -nocase {nan|inf} $line]} {
            error "thd_fft: $file line $number is not a time and a value: $line"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 64} {
        error "thd_fft: $file holds [llength $times] points, fewer than 64"
    }
    return [list $times $values]
}

# The deck's thd_db from its log; an error unless exactly one line gives it.
proc thd_fft::deck_figure {file} {
    if {![file exists $file]} {
        error "thd_fft: no log $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line {^thd_db\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "thd_fft: $file gives thd_db [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "thd_fft: $file gives thd_db as $value"
    }
    return $value
}

# Whole periods of the fundamental in an evenly spaced record, each sample
# standing for one step: the record spans points times step.
proc thd_fft::periods {times} {
    variable fundamental_hz
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "thd_fft: the record's time does not rise"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "thd_fft: the record is not evenly spaced at point $index ($gap s against $step s)"
        }
    }
    set cycles [expr {$count * $step * $fundamental_hz}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > 1e-4} {
        error "thd_fft: the record spans [format %.6f $cycles] periods of $fundamental_hz Hz, not a whole number"
    }
    if {9 * $whole >= $count / 2} {
        error "thd_fft: $count points are too few for the ninth harmonic of $whole periods"
    }
    return $whole
}

# Amplitude of bin k of the values' DFT, no window
proc thd_fft::amplitude {values bin} {
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set omega [expr {2 * acos(-1) * $bin / $count}]
    set index 0
    foreach value $values {
        set angle [expr {$omega * $index}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {2 * hypot($real, $imaginary) / $count}]
}

# THD in dB of harmonics 2 to 9 over the fundamental
proc thd_fft::thd_db {times values} {
    set cycles [periods $times]
    set fundamental [amplitude $values $cycles]
    if {$fundamental <= 0} {
        error "thd_fft: the record has no fundamental"
    }
    set power 0.0
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set power [expr {$power + [amplitude $values [expr {$harmonic * $cycles}]] ** 2}]
    }
    if {$power <= 0} {
        error "thd_fft: the record has no harmonics at all"
    }
    return [expr {10 * log10($power) - 20 * log10($fundamental)}]
}

# {own difference} for the run folder DIR; an error past the agreement
proc thd_fft::check {dir} {
    variable agreement_db
    lassign [read_record [file join $dir record.txt]] times values
    set own [thd_db $times $values]
    set deck [deck_figure [file join $dir run.log]]
    set difference [expr {abs($own - $deck)}]
    if {$difference > $agreement_db} {
        error "thd_fft: our DFT gives [format %.3f $own] dB and the deck [format %.3f $deck] dB, [format %.3f $difference] dB apart, more than $agreement_db dB"
    }
    return [list $own $difference]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc > 0} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "thd_fft: no folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {thd_fft::check $dir} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result own difference
    puts "thd_own_db = [format %.6g $own]"
    puts "thd_fft_diff_db = [format %.6g $difference]"
}
