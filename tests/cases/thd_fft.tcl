# The thd bench's own DFT (benches/buffer/thd_fft.tcl) on planted records with
# known harmonics, and the deck's ngspice fft on a stand-in buffer whose
# harmonics are worked out by hand.
source [file join $root benches buffer thd_fft.tcl]

# Writes DIR/record.txt of COUNT points over PERIODS periods of 100 kHz:
# 1.65 V plus the amplitudes {harmonic amplitude phase ...}
proc thd_record {dir count periods harmonics} {
    file mkdir $dir
    set step [expr {$periods / 100e3 / $count}]
    set pi [expr {acos(-1)}]
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {50e-6 + $index * $step}]
        set value 1.65
        foreach {harmonic amplitude phase} $harmonics {
            set value [expr {$value + $amplitude * sin(2 * $pi * 100e3 * $harmonic * $time + $phase)}]
        }
        lappend lines [format "%.10e %.10e" $time $value]
    }
    set handle [open [file join $dir record.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

proc thd_log {dir lines} {
    set handle [open [file join $dir run.log] w]
    puts $handle [join $lines \n]
    close $handle
}

# 1 V with 10 mV of the second and 5 mV of the third harmonic:
# THD = 10 log10(0.01^2 + 0.005^2) = -39.0309 dB
set thd_planted {1 1.0 0 2 0.01 0.7 3 0.005 -1.2}
set thd_planted_db [expr {10 * log10(0.01 ** 2 + 0.005 ** 2)}]

test thd_fft_planted_harmonics {
    set dir [file join $scratch thd_fft planted]
    thd_record $dir 8192 10 $thd_planted
    lassign [thd_fft::read_record [file join $dir record.txt]] times values
    set got [thd_fft::thd_db $times $values]
    assert {abs($got - $thd_planted_db) < 1e-3} "thd $got dB, wanted $thd_planted_db"
}

# The ninth harmonic is counted and the tenth is not: 1 V with 3 mV of each,
# -50.4576 dB
test thd_fft_ninth_counted_tenth_not {
    set dir [file join $scratch thd_fft ninth]
    thd_record $dir 8192 10 {1 1.0 0 9 0.003 0 10 0.003 0}
    lassign [thd_fft::read_record [file join $dir record.txt]] times values
    set got [thd_fft::thd_db $times $values]
    set expect [expr {20 * log10(0.003)}]
    assert {abs($got - $expect) < 1e-3} "thd $got dB, wanted $expect"
}

# A record of one period with 512 points takes the harmonics at bins 1 to 9
test thd_fft_one_period {
    set dir [file join $scratch thd_fft one_period]
    thd_record $dir 512 1 $thd_planted
    lassign [thd_fft::read_record [file join $dir record.txt]] times values
    assert {[thd_fft::periods $times] == 1}
    set got [thd_fft::thd_db $times $values]
    assert {abs($got - $thd_planted_db) < 1e-3} "thd $got dB, wanted $thd_planted_db"
}

# The agreement with the deck's figure: 0.99 dB apart passes and 1.01 dB
# fails, with the deck's figure above ours and below it
foreach {name offset good} {
    deck_above_inside 0.99 1
    deck_above_past 1.01 0
    deck_below_inside -0.99 1
    deck_below_past -1.01 0
} {
    test thd_fft_agreement_$name [list apply {{name offset good} {
        global scratch thd_planted thd_planted_db
        set dir [file join $scratch thd_fft agreement_$name]
        thd_record $dir 8192 10 $thd_planted
        thd_log $dir [list "qfg_p_min = 2.5" "thd_db = [expr {$thd_planted_db + $offset}]"]
        if {$good} {
            lassign [thd_fft::check $dir] own difference
            assert {abs($difference - abs($offset)) < 1e-3} "difference $difference"
        } else {
            fails "thd_fft: our DFT gives" {thd_fft::check $dir}
        }
    }} $name $offset $good]
}

# Missing and garbled inputs fail
test thd_fft_no_record {
    set dir [file join $scratch thd_fft no_record]
    file mkdir $dir
    thd_log $dir [list "thd_db = -40"]
    fails "thd_fft: no record" {thd_fft::check $dir}
}

test thd_fft_no_log {
    set dir [file join $scratch thd_fft no_log]
    thd_record $dir 8192 10 $thd_planted
    fails "thd_fft: no log" {thd_fft::check $dir}
}

test thd_fft_no_deck_figure {
    set dir [file join $scratch thd_fft no_figure]
    thd_record $dir 8192 10 $thd_planted
    thd_log $dir [list "Error: fft failed"]
    fails "thd_fft: [file join $dir run.log] gives thd_db 0 times" {thd_fft::check $dir}
}

test thd_fft_deck_figure_twice {
    set dir [file join $scratch thd_fft figure_twice]
    thd_record $dir 8192 10 $thd_planted
    thd_log $dir [list "thd_db = -39" "thd_db = -39"]
    fails "thd_fft: [file join $dir run.log] gives thd_db 2 times" {thd_fft::check $dir}
}

test thd_fft_deck_figure_garbled {
    set dir [file join $scratch thd_fft figure_garbled]
    thd_record $dir 8192 10 $thd_planted
    thd_log $dir [list "thd_db = nan"]
    fails "thd_fft: [file join $dir run.log] gives thd_db as nan" {thd_fft::check $dir}
}

test thd_fft_garbled_line {
    set dir [file join $scratch thd_fft garbled]
    thd_record $dir 8192 10 $thd_planted
    set handle [open [file join $dir record.txt] a]
    puts $handle "5.1e-05 1.6 0.3"
    close $handle
    fails "thd_fft: [file join $dir record.txt] line 8193 is not a time and a value" {thd_fft::read_record [file join $dir record.txt]}
}

test thd_fft_too_few_points {
    set dir [file join $scratch thd_fft few]
    thd_record $dir 32 1 $thd_planted
    fails "thd_fft: [file join $dir record.txt] holds 32 points" {thd_fft::read_record [file join $dir record.txt]}
}

# 9.77 periods: the record cut short of whole periods
test thd_fft_not_whole_periods {
    set dir [file join $scratch thd_fft part]
    thd_record $dir 8192 10 $thd_planted
    lassign [thd_fft::read_record [file join $dir record.txt]] times values
    fails "thd_fft: the record spans 9.765625 periods" {thd_fft::periods [lrange $times 0 7999]}
}

test thd_fft_uneven_steps {
    set dir [file join $scratch thd_fft uneven]
    thd_record $dir 8192 10 $thd_planted
    lassign [thd_fft::read_record [file join $dir record.txt]] times values
    lset times 100 [expr {[lindex $times 100] + 2e-9}]
    fails "thd_fft: the record is not evenly spaced at point 100" {thd_fft::periods $times}
}

test thd_fft_script_exit {
    set dir [file join $scratch thd_fft script]
    thd_record $dir 8192 10 $thd_planted
    thd_log $dir [list "thd_db = $thd_planted_db"]
    set output [exec tclsh [file join $root benches buffer thd_fft.tcl] $dir]
    assert {[regexp {thd_own_db = (\S+)} $output -> own] && abs($own - $thd_planted_db) < 1e-3} "output $output"
    assert {[regexp {thd_fft_diff_db = (\S+)} $output -> difference] && $difference < 1e-3} "output $output"
    file delete [file join $dir record.txt]
    assert {[catch {exec tclsh [file join $root benches buffer thd_fft.tcl] $dir} message] == 1} "no failure without a record"
}

# The deck's own fft on a stand-in buffer OUT = IN + a2 x^2 + a3 x^3 with
# x = IN - 1.65 V = sin: the second harmonic is a2 / 2 = 10 mV, the third
# a3 / 4 = 5 mV and the fundamental 1 + 3 a3 / 4 = 1.015 V, so
# THD = -39.0309 - 20 log10(1.015) = -39.1602 dB. Our DFT of the deck's
# record must agree with it.
test thd_deck_planted_polynomial {
    set expect [expr {10 * log10(0.01 ** 2 + 0.005 ** 2) - 20 * log10(1.015)}]
    set x "(v(in) - 1.65)"
    set standin [buffer_standin [list "bout out vss v=v(in) + 0.02*$x*$x + 0.02*$x*$x*$x"]]
    set figures [buffer_run thd polynomial $standin {thd_db} {cload 47p}]
    set deck [dict get $figures thd_db]
    assert {abs($deck - $expect) < 0.05} "deck thd_db $deck, wanted $expect"
    lassign [thd_fft::check [file join $scratch buffer thd polynomial]] own difference
    assert {abs($own - $expect) < 0.05} "own thd $own, wanted $expect"
}

test thd_fft_nan_in_record {
    set dir [file join $scratch thd_fft nan_record]
    thd_record $dir 8192 10 $thd_planted
    set handle [open [file join $dir record.txt] a]
    puts $handle "5.1e-05 nan"
    close $handle
    fails "thd_fft: [file join $dir record.txt] line 8193 is not a time and a value" {thd_fft::read_record [file join $dir record.txt]}
}
