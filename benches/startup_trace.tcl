# Start-up of the bias block under the fault startup_disabled, schematic against extracted layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis spice.tcl]
set analysis::workers 3

set scratch [file join $root build startup_trace]
set faulty [file join $scratch faulty]
set corners [expr {$argc ? $argv : {tt ss_hot ff_cold ss_hot_rbcs ff_cold_rwcs sf fs}}]
set ramps {1u 1e-6 1m 1e-3}
set steps 2000
set core_nets {vpg na n1 d2 rs vnc vnb vpc vsu}
set probes {vdd xdut.vpg xdut.na xdut.n1 xdut.d2 xdut.rs xdut.vnc xdut.vnb xdut.vpc xdut.vsu}
set parameters {cgd cdg cgs csg cgb cbg cdb cbd csb cbs cds csd cjd cjs cgdol cgsol}

# FAULTY COPY
# The committed tree with the fault's patch, built by the fault's make targets and extracted by signoff
file delete -force $scratch
file mkdir $faulty
exec sh -c "git -C '$root' archive HEAD | tar -x -C '$faulty'"
exec -ignorestderr patch -p1 -d $faulty -i [file join $faulty tests faults startup_disabled.patch] >@ stdout
exec -ignorestderr make --no-print-directory -C $faulty build/netlists/bias.spice build/gds/bias.gds >@ stdout
exec -ignorestderr sh -c "cd '$faulty' && signoff extract signoff/bias.toml bias" >@ stdout

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set schematic_text [read_text [file join $faulty build netlists bias.spice]]
set extracted_text [read_text [file join $faulty build extracted bias.spice]]

# WIRING CAPACITANCE
# Magic names the pieces of a net NET__*, and nets of its own net_*.
proc net_of {node} {
    regsub {__.*$} [string tolower $node] "" net
    if {[string match net_* $net]} {
        return inner
    }
    return $net
}

proc pair_key {a b} {
    return [join [lsort [list $a $b]] :]
}

proc wiring_pairs {text} {
    set pairs [dict create]
    foreach line [split $text \n] {
        if {[string index $line 0] ne "C"} {
            continue
        }
        lassign $line name a b value
        set a [net_of $a]
        set b [net_of $b]
        if {$a eq $b} {
            continue
        }
        set key [pair_key $a $b]
        set sum [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        dict set pairs $key [expr {$sum + $value}]
    }
    return $pairs
}

# Capacitors between the listed pairs (a:b, '*' for any net) scaled by factor
proc wiring_scaled {text pairs factor} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "C"} {
            lassign $line name a b value
            set net_a [net_of $a]
            set net_b [net_of $b]
            set hit 0
            foreach pair $pairs {
                lassign [split $pair :] x y
                if {$net_a ne $net_b && (([string match $x $net_a] && [string match $y $net_b]) ||
                        ([string match $x $net_b] && [string match $y $net_a]))} {
                    set hit 1
                }
            }
            if {$hit && $factor == 0} {
                continue
            }
            if {$hit} {
                set line "$name $a $b [expr {$value * $factor}]"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

set wiring [wiring_pairs $extracted_text]
proc wiring_of {a b} {
    global wiring
    set key [pair_key $a $b]
    return [expr {[dict exists $wiring $key] ? [dict get $wiring $key] : 0.0}]
}

# Top-level name of a net of the cell, for capacitors added in the deck
proc deck_node {net} {
    if {$net eq "vdd"} {
        return vdd
    }
    if {$net eq "vss"} {
        return 0
    }
    return xdut.$net
}

proc capacitor {a b farad} {
    return "c_[string map {. _} $a]_[string map {. _} $b] [deck_node $a] [deck_node $b] $farad"
}

# CASES
set schematic_nets {vdd vss}
foreach line [split $schematic_text \n] {
    if {[regexp -nocase {^X\S+\s+(.*?)\s+(sg13_hv_[np]mos|rppd|rhigh)\M} $line -> nodes]} {
        foreach node $nodes {
            lappend schematic_nets [string tolower $node]
        }
    }
}
set vpg_n1 [wiring_of vpg n1]
set vpg_others {}
set vpg_wiring {}
dict for {key value} $wiring {
    lassign [split $key :] a b
    if {"vpg" ni [list $a $b]} {
        continue
    }
    set other [expr {$a eq "vpg" ? $b : $a}]
    if {$other ne "vdd"} {
        lappend vpg_others vpg:$other
    }
    if {$other in $schematic_nets} {
        lappend vpg_wiring [capacitor vpg $other $value]
    }
}

set netlists [dict create \
    schematic $schematic_text \
    extracted $extracted_text \
    no_wiring [wiring_scaled $extracted_text {*:*} 0] \
    no_vpg_coupling [wiring_scaled $extracted_text $vpg_others 0] \
    no_n1_iref1 [wiring_scaled $extracted_text {n1:iref1} 0] \
    vpg_n1_off [wiring_scaled $extracted_text {vpg:n1} 0] \
    vpg_n1_quarter [wiring_scaled $extracted_text {vpg:n1} 0.25] \
    vpg_n1_half [wiring_scaled $extracted_text {vpg:n1} 0.5] \
    vpg_n1_three_quarters [wiring_scaled $extracted_text {vpg:n1} 0.75]]
file mkdir [file join $scratch netlists]
dict for {name text} $netlists {
    write_text [file join $scratch netlists $name.spice] $text
}

# Each case is a netlist, the capacitors its deck adds, and whether it runs at
# every corner or at the first only.
set cases [list \
    extracted extracted {} every \
    no_wiring no_wiring {} first \
    no_vpg_coupling no_vpg_coupling {} first \
    no_n1_iref1 no_n1_iref1 {} first \
    vpg_n1_three_quarters vpg_n1_three_quarters {} every \
    vpg_n1_half vpg_n1_half {} every \
    vpg_n1_quarter vpg_n1_quarter {} every \
    vpg_n1_off vpg_n1_off {} every \
    vpg_n1_as_vpg_vss vpg_n1_off [list [capacitor vpg vss $vpg_n1]] first \
    vpg_n1_as_n1_vdd vpg_n1_off [list [capacitor n1 vdd $vpg_n1]] first \
    schematic schematic {} every \
    schematic_vpg_n1_10f schematic [list [capacitor vpg n1 10f]] every \
    schematic_vpg_n1_20f schematic [list [capacitor vpg n1 20f]] every \
    schematic_vpg_n1_30f schematic [list [capacitor vpg n1 30f]] every \
    schematic_vpg_n1_40f schematic [list [capacitor vpg n1 40f]] every \
    schematic_vpg_n1 schematic [list [capacitor vpg n1 $vpg_n1]] every \
    schematic_vpg_vss schematic [list [capacitor vpg vss $vpg_n1]] first \
    schematic_n1_vdd schematic [list [capacitor n1 vdd $vpg_n1]] first \
    schematic_vpg_wiring schematic $vpg_wiring first]

# DECKS
# The trace decks have no .nodeset: ngspice puts the nodeset voltages into the
# initial state of tran uic on the schematic, so every node would not start at
# 0 V. The operating point for the ratio comes from a deck of its own.
proc deck_head {title corner tramp netlist added} {
    set lines [list "* startup trace: $title" [analysis::corner_header $corner] \
        ".param tramp=$tramp" \
        ".include $netlist" \
        "xdut vdd 0 iref1 iref2 iref3 iref4 vsw bias" \
        "vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})"]
    foreach leg {1 2 3 4} {
        lappend lines "eleg$leg iref$leg 0 vdd 0 0.5"
    }
    lappend lines {*}$added ".option method=gear"
    return $lines
}

proc operating_deck {corner netlist} {
    set lines [deck_head "operating point, $corner" $corner 1e-6 $netlist {}]
    lappend lines \
        ".nodeset v(xdut.vpg)={vdd - 0.95} v(xdut.na)=0.57 v(xdut.vnc)=1.6 v(xdut.vpc)={vdd - 1.25} v(xdut.vsu)=0" \
        ".control" "op" "let iref_op_ua = i(eleg1) * 1e6" "print iref_op_ua" ".endc" ".end"
    return [join $lines \n]
}

proc trace_deck {title corner tramp netlist added} {
    global steps probes
    set tstop [expr {$tramp + 100e-6}]
    set tmax [expr {min($tstop / $steps, $tramp / 50)}]
    set lines [deck_head $title $corner $tramp $netlist $added]
    lappend lines \
        ".control" \
        "tran $tmax $tstop uic" \
        "set wr_singlescale" \
        "wrdata trace.dat [join [lmap probe $probes {string cat v( $probe )}]] i(eleg1) i(vdd)" \
        "let last = length(time) - 1" \
        "let iref_final_ua = i(eleg1)\[last\] * 1e6" \
        "print iref_final_ua" \
        ".endc" ".end"
    return [join $lines \n]
}

set jobs {}
set runs {}
foreach corner $corners {
    foreach netlist {schematic extracted} {
        set path [file join $scratch netlists $netlist.spice]
        lappend jobs [list [file join $scratch runs $corner op_$netlist] [operating_deck $corner $path]]
        lappend runs [list $corner op_$netlist]
    }
    foreach {case netlist added scope} $cases {
        if {$scope eq "first" && $corner ne [lindex $corners 0]} {
            continue
        }
        foreach {ramp tramp} $ramps {
            set dir [file join $scratch runs $corner $case $ramp]
            set path [file join $scratch netlists $netlist.spice]
            lappend jobs [list $dir [trace_deck "$case, $corner, $ramp ramp" $corner $tramp $path $added]]
            lappend runs [list $corner $case $ramp $tramp $dir $netlist]
        }
    }
}

# DEVICE CAPACITANCE
# The schematic's MOS capacitances in the zero state at VDD 0.99 V, 0.3 us into
# the 1 us ramp. ngspice's @ names take no brackets, so the copy renames them.
set devices {}
set renamed [string map {\[ _ \] {}} $schematic_text]
foreach line [split $renamed \n] {
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)} $line -> name d g s b model]} {
        lappend devices [list [string tolower $name] [string tolower $model] \
            [string tolower $d] [string tolower $g] [string tolower $s] [string tolower $b]]
    }
}
write_text [file join $scratch netlists schematic_renamed.spice] $renamed
set lines [deck_head "device capacitance in the zero state" tt 1e-6 [file join $scratch netlists schematic_renamed.spice] {}]
lappend lines ".control" "tran 5n 0.3u uic"
set names {}
foreach device $devices {
    lassign $device name model
    foreach parameter $parameters {
        set value c_${name}_$parameter
        lappend lines "let $value = @n.xdut.$name.n$model\[$parameter\]" "print $value"
        lappend names $value
    }
}
lappend lines ".endc" ".end"
set trace_count [llength $jobs]
lappend jobs [list [file join $scratch runs capacitance] [join $lines \n]]

# NODESET CHECK
# The first step of tran uic with and without the .nodeset of benches/startup.sp
set nodeset_cases {}
foreach netlist {schematic extracted} {
    foreach nodeset {bench none} {
        set added {}
        if {$nodeset eq "bench"} {
            set added [list ".nodeset v(xdut.vpg)={vdd - 0.95} v(xdut.na)=0.57 v(xdut.vnc)=1.6 v(xdut.vpc)={vdd - 1.25} v(xdut.vsu)=0"]
        }
        set lines [deck_head "first step, $netlist, nodeset $nodeset" tt 1e-6 [file join $scratch netlists $netlist.spice] $added]
        lappend lines ".control" "tran 1n 0.1u uic"
        foreach probe $probes {
            set name first_[lindex [split $probe .] end]
            lappend lines "let $name = v($probe)\[0\]" "print $name"
        }
        lappend lines "let first_time = time\[0\]" "print first_time" ".endc" ".end"
        lappend jobs [list [file join $scratch runs nodeset $netlist $nodeset] [join $lines \n]]
        lappend nodeset_cases [list $netlist $nodeset]
    }
}

# WHERE THE COUPLING LIES
# Magic's C-only extraction of the whole block, of the PMOS mirror and the NMOS
# cascode array alone, and of the block without the mirror
set magic_dir [file join $scratch magic]
file mkdir $magic_dir
write_text [file join $magic_dir split.tcl] [join [list \
    "gds read [file join $faulty build gds bias.gds]" \
    "load bias_pmos_mirror" "select top cell" "flatten mirror_alone" \
    "load bias_core_cascode" "select top cell" "flatten cascode_alone" \
    "load bias" "select top cell" "flatten whole_block" \
    "select cell bias_pmos_mirror_0" "delete" "select top cell" "flatten without_mirror" \
    "extract style ngspice()" \
    "foreach name {whole_block mirror_alone cascode_alone without_mirror} {" \
    "    load \$name" "    extract all" "    ext2spice cthresh 0" "    ext2spice -o \$name.spice" "}" \
    "quit -noprompt"] \n]\n
exec -ignorestderr sh -c "cd '$magic_dir' && magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc split.tcl > split.log 2>&1"

proc flat_coupling {path a b} {
    set sum 0.0
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] ne "C"} {
            continue
        }
        lassign $line name x y value
        set nets [lsort [lmap node [list $x $y] {net_of [lindex [split $node .] end]}]]
        if {$nets eq [lsort [list $a $b]]} {
            set sum [expr {$sum + [string map {f e-15} $value]}]
        }
    }
    return $sum
}

# RUNS
set logs [analysis::spice_run_all $jobs]

proc trace_rows {dir} {
    set rows {}
    foreach line [split [read_text [file join $dir trace.dat]] \n] {
        if {[llength $line] == 13} {
            lappend rows $line
        }
    }
    return $rows
}

# first row at or past time t
proc row_at {rows t} {
    foreach row $rows {
        if {[lindex $row 0] >= $t} {
            return $row
        }
    }
    return [lindex $rows end]
}

# RESULTS
set results [dict create]
set operating [dict create]
foreach run $runs log [lrange $logs 0 [expr {$trace_count - 1}]] {
    if {[llength $run] == 2} {
        lassign $run corner name
        dict set operating $corner [string range $name 3 end] [dict get [analysis::spice_values $log iref_op_ua] iref_op_ua]
    }
}
foreach run $runs log [lrange $logs 0 [expr {$trace_count - 1}]] {
    if {[llength $run] == 2} {
        continue
    }
    lassign $run corner case ramp tramp dir netlist
    set final [dict get [analysis::spice_values $log iref_final_ua] iref_final_ua]
    set op [dict get $operating $corner [expr {$netlist eq "schematic" ? "schematic" : "extracted"}]]
    set rows [trace_rows $dir]
    set first [row_at $rows [expr {0.1 * $tramp}]]
    set lag [expr {([lindex $first 1] - [lindex $first 2]) / [lindex $first 1]}]
    set lift [expr {[lindex $first 4] / [lindex $first 1]}]

    # I_REF above 10 % of its operating point for good
    set on "-"
    set below -1
    for {set index 0} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 11] < 0.1 * $op * 1e-6} {
            set below $index
        }
    }
    if {$below < [llength $rows] - 1} {
        set row [lindex $rows [expr {$below + 1}]]
        set on [format "%.3g us, VDD %.2f V" [expr {[lindex $row 0] * 1e6}] [lindex $row 1]]
    }
    dict set results $corner $case $ramp [dict create iref_final_ua $final iref_ratio [expr {$final / $op}] \
        lag $lag lift $lift on $on rows $rows]
}

puts "\n## I_REF at the end of the transient\n"
puts "Steps of at most 1/$steps of the run and 1/50 of the ramp. Ratio over the operating point of the same netlist.\n"
foreach corner $corners {
    puts "### $corner\n"
    puts "| case | 1 us: I_REF (uA) | ratio | above 10 % from | 1 ms: I_REF (uA) | ratio | above 10 % from | 1 us, 10 % into the ramp: (VDD - VPG) / VDD | N1 / VDD |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach {case netlist added scope} $cases {
        if {![dict exists $results $corner $case]} {
            continue
        }
        set fast [dict get $results $corner $case 1u]
        set slow [dict get $results $corner $case 1m]
        puts [format "| %s | %.4g | %.3g | %s | %.4g | %.3g | %s | %.3f | %.3f |" $case \
            [dict get $fast iref_final_ua] [dict get $fast iref_ratio] [dict get $fast on] \
            [dict get $slow iref_final_ua] [dict get $slow iref_ratio] [dict get $slow on] \
            [dict get $fast lag] [dict get $fast lift]]
    }
    puts ""
}

set first [lindex $corners 0]
foreach case {schematic extracted} {
    foreach {ramp tramp} $ramps {
        puts "\n## Trace: $case, $first, $ramp ramp (V, mV for RS, nA for I_REF, uA for the supply)\n"
        puts "| t (us) | VDD | VDD - VPG | NA | N1 | D2 | RS | VNC | VNB | VPC | VSU | I_REF | I_VDD |"
        puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        set rows [dict get $results $first $case $ramp rows]
        set times {}
        foreach fraction {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
            lappend times [expr {$fraction * $tramp}]
        }
        foreach after {1e-6 2e-6 5e-6 100e-6} {
            lappend times [expr {$tramp + $after}]
        }
        foreach t $times {
            lassign [row_at $rows $t] time vdd vpg na n1 d2 rs vnc vnb vpc vsu iref ivdd
            puts [format "| %.4g | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.4g | %.3f |" \
                [expr {$time * 1e6}] $vdd [expr {$vdd - $vpg}] $na $n1 $d2 [expr {$rs * 1e3}] $vnc $vnb $vpc $vsu \
                [expr {$iref * 1e9}] [expr {-$ivdd * 1e6}]]
        }
    }
}

# CAPACITANCE TABLE
set values [analysis::spice_values [lindex $logs $trace_count] $names]
set device_pairs [dict create]
foreach device $devices {
    lassign $device name model d g s b
    set c [dict create]
    foreach parameter $parameters {
        dict set c $parameter [dict get $values c_${name}_$parameter]
    }
    set terms [list \
        $g $d [expr {([dict get $c cgd] + [dict get $c cdg]) / 2 + [dict get $c cgdol]}] \
        $g $s [expr {([dict get $c cgs] + [dict get $c csg]) / 2 + [dict get $c cgsol]}] \
        $g $b [expr {([dict get $c cgb] + [dict get $c cbg]) / 2}] \
        $d $b [expr {([dict get $c cdb] + [dict get $c cbd]) / 2 + [dict get $c cjd]}] \
        $s $b [expr {([dict get $c csb] + [dict get $c cbs]) / 2 + [dict get $c cjs]}] \
        $d $s [expr {-([dict get $c cds] + [dict get $c csd]) / 2}]]
    foreach {a b value} $terms {
        if {$a eq $b} {
            continue
        }
        set key [pair_key $a $b]
        set sum [expr {[dict exists $device_pairs $key] ? [dict get $device_pairs $key] : 0.0}]
        dict set device_pairs $key [expr {$sum + $value}]
    }
}

proc neighbours {pairs net} {
    set found {}
    dict for {key value} $pairs {
        lassign [split $key :] a b
        if {$net ni [list $a $b]} {
            continue
        }
        set other [expr {$a eq $net ? $b : $a}]
        lappend found [list $other $value]
    }
    return [lsort -real -decreasing -index 1 $found]
}

proc summary {pairs net} {
    set vdd 0.0
    set vss 0.0
    set others {}
    foreach item [neighbours $pairs $net] {
        lassign $item other value
        switch -- $other {
            vdd {set vdd $value}
            vss {set vss $value}
            default {
                if {[llength $others] < 6 && $value > 0.5e-15} {
                    lappend others [format "%s %.1f" [string toupper $other] [expr {$value * 1e15}]]
                }
            }
        }
    }
    return [list [format %.1f [expr {$vdd * 1e15}]] [format %.1f [expr {$vss * 1e15}]] [join $others ", "]]
}

puts "\n## Capacitance of the core nets (fF)\n"
puts "Devices: the schematic's MOS in the zero state, VDD 0.99 V in the 1 us ramp at tt. Wiring: the C cards of the extracted netlist.\n"
puts "| net | devices to VDD | devices to VSS | devices to other nets | wiring to VDD | wiring to VSS | wiring to other nets |"
puts "|---|---|---|---|---|---|---|"
foreach net $core_nets {
    lassign [summary $device_pairs $net] device_vdd device_vss device_others
    lassign [summary $wiring $net] wiring_vdd wiring_vss wiring_others
    puts "| [string toupper $net] | $device_vdd | $device_vss | $device_others | $wiring_vdd | $wiring_vss | $wiring_others |"
}

puts "\n## First step of tran uic at tt, 1 us ramp (V)\n"
puts "| netlist | nodeset | t (ps) | [join [lmap probe $probes {string toupper [lindex [split $probe .] end]}] { | }] |"
puts "|---|---|---[string repeat {|---} [llength $probes]]|"
set names [concat [lmap probe $probes {string cat first_ [lindex [split $probe .] end]}] first_time]
foreach case $nodeset_cases log [lrange $logs [expr {$trace_count + 1}] end] {
    set values [analysis::spice_values $log $names]
    set cells [lmap probe $probes {format %.3f [dict get $values first_[lindex [split $probe .] end]]}]
    puts "| [join $case { | }] | [format %.0f [expr {[dict get $values first_time] * 1e12}]] | [join $cells { | }] |"
}

puts "\n## Wiring between VPG and N1 by part of the layout (fF)\n"
puts "| extraction | VPG to N1 | VPG to VNC | N1 to IREF1 |"
puts "|---|---|---|---|"
foreach name {whole_block mirror_alone cascode_alone without_mirror} {
    set path [file join $magic_dir $name.spice]
    puts [format "| %s | %.1f | %.1f | %.1f |" $name [expr {[flat_coupling $path vpg n1] * 1e15}] \
        [expr {[flat_coupling $path vpg vnc] * 1e15}] [expr {[flat_coupling $path n1 iref1] * 1e15}]]
}
