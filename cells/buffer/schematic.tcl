# Writes cells/buffer/buffer.sch from the device table below: tclsh cells/buffer/schematic.tcl ?OUTPUT?
# Each device pin gets a short wire and a net label, as in the other cells.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set kit_symbols [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]

# A stacked finger is two gates in series (L = 20 um in all), as in pair_nmos_sink.
# One finger of 5 / 10 um stacked carries the unit current u = I_B / 4; the share
# diodes' fingers of 4.545 um turn I_REF into 4u.
set unit {w 5u l 10u}

# DEVICE TABLE
# group title, then rows of: name  symbol  {pin net ...}  {param value ...}
set groups {
    {Current switch: I_REF from the bias leg is the tail, PMOS pair 20/1 um with 80 kOhm of rppd in each source; u/4 of standby into each share diode} {
        {RSA[0:7]    rppd {P IREF,sa[1:7] M sa[1:7],SA}    {w 0.5e-6 l 19.415e-6}}
        {RSB[0:7]    rppd {P IREF,sb[1:7] M sb[1:7],SB}    {w 0.5e-6 l 19.415e-6}}
        {MSWA        pmos {D NSH G OUT S SA B IREF}        {w 20u l 1u}}
        {MSWB        pmos {D PSH G VSW S SB B IREF}        {w 20u l 1u}}
        {MNPS        nmos {D PSH G PSH S VSS B VSS} {w 4.858u l 5u}}
        {MNNS        nmos {D NSH G NSH S VSS B VSS} {w 4.858u l 5u}}
        {MPSSP       pmos {D PSH G PR S VDD B VDD} {w 0.3125u l 5u}}
        {MPSSN       pmos {D NSH G PR S VDD B VDD} {w 0.3125u l 5u}}
    }
    {Fixed references: a finger on each share diode summed into the PMOS diode MPR at u, and the NMOS diode MNR fed from it} {
        {MNSP        nmos {D PR G PSH S VSS B VSS}  {w 1.174u l 5u}}
        {MNSN        nmos {D PR G NSH S VSS B VSS}  {w 1.174u l 5u}}
        {MPR         pmos {D PR G PR S VDD B VDD}   {w 1.25u l 5u}}
        {MPNR        pmos {D NR G PR S VDD B VDD}   {w 1.25u l 5u}}
        {MNR         nmos {D NR G NR S VSS B VSS}   {w 1.25u l 5u}}
    }
    {P half: follower and replica 8/1 um, sinks 4u each from the P share, and 5u/16 of the N share into both, which cuts them when the N half works} {
        {MPF         pmos {D XP G GP S OUT B IN}           {w 8u l 1u}}
        {MPRP        pmos {D GP G GP S OUT B OUT}          {w 8u l 1u}}
        {XSINKP      pair_nmos_sink {DF XP DR GP G PSH VSS VSS} {}}
        {MPCXP       pmos {D XP G NPD S VDD B VDD} {w 0.390625u l 5u}}
        {MPCGP       pmos {D GP G NPD S VDD B VDD} {w 0.390625u l 5u}}
    }
    {P half: X node to the hold diode through R_X (787.68 squares of rppd), feedback device and its series switch} {
        {RXP[0:15]   rppd {P XP,rxp[1:15] M rxp[1:15],HP}  {w 0.5e-6 l 24.615e-6}}
        {MNHP        nmos {D HP G HP S VSS B VSS}          {w 2u l 0.5u}}
        {MPHP        pmos {D HP G PPD S VDD B VDD}  {w 1.25u l 5u}}
        {MNFBP       nmos {D FP G XP S VSS B VSS}          {w 8u l 0.5u}}
        {MNSWP       nmos {D OUT G VCP S FP B VSS}         {w 8u l 0.5u}}
    }
    {P half: series switch gate VCP, two diodes fed with u of the P share less 5u/64 of the N share, so the cut falls at the followers' share} {
        {MNPF        nmos {D PPD G PSH S VSS B VSS} {w 1.25u l 5u}}
        {MPPD        pmos {D PPD G PPD S VDD B VDD} {w 1.25u l 5u}}
        {MPCP        pmos {D VCP G PPD S VDD B VDD} {w 1.25u l 5u}}
        {MNCP1       nmos {D VCP G VCP S VCPM B VSS}       {w 1u l 0.5u}}
        {MNCP2       nmos {D VCPM G VCPM S VSS B VSS}      {w 1u l 0.5u}}
        {MNVCP       nmos {D VCP G NSH S VSS B VSS} {w 0.39u l 20u}}
    }
    {P half: QFG pull-up 44/0.5 um, its bias diode 11/0.5 um (3u of the P share), R_LARGE and C_BAT} {
        {MPQP        pmos {D OUT G QP S VDD B VDD}         {w 44u l 0.5u}}
        {MPQBP       pmos {D QBP G QBP S VDD B VDD}        {w 11u l 0.5u}}
        {MNQBP       nmos {D QBP G PSH S VSS B VSS}        {w 3.75u l 5u}}
        {XRLP        res_large {A QP B QBP VSS VSS}        {}}
        {XCBP        cap_bat {G XP W QP VSS VSS}           {}}
    }
    {Return of the idle P half's standby: 12u of its share's standby fraction, from OUT} {
        {MNRTP       nmos {D OUT G NR S VSS B VSS} {w 0.96425u l 5u}}
    }
    {N half: u of the N share into the PMOS diode MPND for the sources} {
        {MNNP        nmos {D NPD G NSH S VSS B VSS} {w 5u l 5u}}
        {MPND        pmos {D NPD G NPD S VDD B VDD} {w 5u l 5u}}
    }
    {N half: follower and replica 14/2 um in isolated p-wells, X source 4.5u and replica source 5u, and 45u/128 of the P share out of XN, 9u/32 into DRN and 81u/128 out of GN} {
        {XNF         pair_nmos_follower {DF XN DR DRN IN IN OUT OUT G GN VSS VSS ISO ISO ISOR VDD} {}}
        {MPXN_T[0:3] pmos {D XN G NPD S pxn[0:3] B VDD}    unit}
        {MPXN_B[0:3] pmos {D pxn[0:3] G NPD S VDD B VDD}   unit}
        {MPXH_T      pmos {D XN G NPD S pxh B VDD}         {w 2.5u l 10u}}
        {MPXH_B      pmos {D pxh G NPD S VDD B VDD}        {w 2.5u l 10u}}
        {MPDR_T[0:3] pmos {D DRN G NPD S pdr[0:3] B VDD}   unit}
        {MPDR_B[0:3] pmos {D pdr[0:3] G NPD S VDD B VDD}   unit}
        {MPDH_T      pmos {D DRN G NPD S pdh B VDD}        {w 2.5u l 10u}}
        {MPDH_B      pmos {D pdh G NPD S VDD B VDD}        {w 2.5u l 10u}}
        {MPDK_T      pmos {D DRN G NPD S pdk B VDD}        {w 2.5u l 10u}}
        {MPDK_B      pmos {D pdk G NPD S VDD B VDD}        {w 2.5u l 10u}}
        {MNCXN       nmos {D XN G PSH S VSS B VSS} {w 0.44u l 5u}}
        {MNCGN       nmos {D GN G PSH S VSS B VSS} {w 0.79u l 5u}}
        {MPCDN       pmos {D DRN G PPD S VDD B VDD} {w 0.35u l 5u}}
    }
    {N half: drain fix, the replica's drain held at the X copy XC by MPK into the shared gate GN; the copy leg and MPK carry u/2 of the N share, so MPK is off while the N half is idle} {
        {MPK         pmos {D GN G VBK S DRN B VDD}         {w 1u l 1u}}
        {MNKN        nmos {D GN G NSH S VSS B VSS}  {w 0.625u l 5u}}
        {MPXC        pmos {D XC G XC S VDD B VDD}          {w 2u l 0.5u}}
        {MPKB        pmos {D VBK G VBK S XC B VDD}         {w 1u l 1u}}
        {MNXC        nmos {D VBK G NSH S VSS B VSS} {w 0.625u l 5u}}
    }
    {N half: X node to the hold diode through R_X (760 squares of rppd), feedback device and its series switch} {
        {RXN[0:15]   rppd {P XN,rxn[1:15] M rxn[1:15],HN}  {w 0.5e-6 l 23.75e-6}}
        {MPHN        pmos {D HN G HN S VDD B VDD}          {w 4u l 0.5u}}
        {MNHN        nmos {D HN G NSH S VSS B VSS}  {w 1.25u l 5u}}
        {MPFBN       pmos {D FN G XN S VDD B VDD}          {w 16u l 0.5u}}
        {MPSWN       pmos {D OUT G VCN S FN B VDD}         {w 16u l 0.5u}}
    }
    {N half: series switch gate VCN, two diodes fed with u of the N share less 5u/64 of the P share, so the cut falls at the followers' share} {
        {MPCN1       pmos {D VCNM G VCNM S VDD B VDD}      {w 2u l 0.5u}}
        {MPCN2       pmos {D VCN G VCN S VCNM B VDD}       {w 2u l 0.5u}}
        {MNCN        nmos {D VCN G NSH S VSS B VSS} {w 1.25u l 5u}}
        {MPVCN       pmos {D VCN G PPD S VDD B VDD} {w 0.39u l 20u}}
    }
    {N half: QFG pull-down 24/1.2 um at 13u, its bias diode 3.69/1.2 um (2u of the N share), R_LARGE and C_BAT with its well on XN} {
        {MNQN        nmos {D OUT G QN S VSS B VSS}         {w 24u l 1.2u}}
        {MNQBN       nmos {D QBN G QBN S VSS B VSS}        {w 3.69u l 1.2u}}
        {MPQBN       pmos {D QBN G NPD S VDD B VDD}        {w 2.5u l 5u}}
        {XRLN        res_large {A QN B QBN VSS VSS}        {}}
        {XCBN        cap_bat {G QN W XN VSS VSS}           {}}
    }
    {Return of the idle N half's standby: 12u of its share's standby fraction, into OUT} {
        {MPRTN       pmos {D OUT G PR S VDD B VDD} {w 0.96425u l 5u}}
    }
    {Isolation of the N follower: two off-biased PMOS in antiparallel to VDD} {
        {MPISO1      pmos {D ISO G ISO S VDD B ISO}        {w 2u l 1u}}
        {MPISO2      pmos {D VDD G VDD S ISO B ISO}        {w 2u l 1u}}
    }
}

set ports {IN OUT IREF VSW VDD VSS}

# SYMBOLS
proc symbol_path {symbol} {
    global kit_symbols root
    switch -- $symbol {
        nmos {return [list sg13g2_pr/sg13_hv_nmos.sym [file join $kit_symbols sg13g2_pr sg13_hv_nmos.sym]]}
        pmos {return [list sg13g2_pr/sg13_hv_pmos.sym [file join $kit_symbols sg13g2_pr sg13_hv_pmos.sym]]}
        rppd {return [list sg13g2_pr/rppd.sym [file join $kit_symbols sg13g2_pr rppd.sym]]}
        default {return [list $symbol/$symbol.sym [file join $root cells $symbol $symbol.sym]]}
    }
}

# Pin name -> centre {x y}, from the symbol's B 5 boxes
proc symbol_pins {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "schematic: no pins in $file"
    }
    return $pins
}

proc attributes {name symbol params} {
    global unit
    if {$params eq "unit"} {
        set params $unit
    }
    switch -- $symbol {
        nmos - pmos {
            return "name=$name\nl=[dict get $params l]\nw=[dict get $params w]\nng=1\nm=1\nmodel=sg13_hv_$symbol\nspiceprefix=X\n"
        }
        rppd {
            return "name=$name\nw=[dict get $params w]\nl=[dict get $params l]\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\n"
        }
        default {
            return "name=$name"
        }
    }
}

# WRITER
set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend lines "T {Generated by cells/buffer/schematic.tcl from its device table; edit the generator, not this file} -40 -400 0 0 0.4 0.4 {}"
set y -300
foreach port $ports {
    set kind [expr {$port in {IREF VSW} ? "ipin" : "iopin"}]
    set x [expr {$kind eq "ipin" ? -360 : -380}]
    lappend lines "C {devices/$kind.sym} $x $y 0 0 {name=p_$port lab=$port}"
    incr y 40
}

set label 0
set y 0
foreach {title rows} $groups {
    lappend lines "T {$title} -40 [expr {$y - 130}] 0 0 0.4 0.4 {}"
    set x 0
    foreach row $rows {
        lassign $row name symbol nets params
        lassign [symbol_path $symbol] reference file
        set pins [symbol_pins $file]
        if {[lsort [dict keys $pins]] ne [lsort [dict keys $nets]]} {
            error "schematic: $name has pins [dict keys $nets], $reference has [dict keys $pins]"
        }
        lappend lines "C {$reference} $x $y 0 0 {[attributes $name $symbol $params]}"
        dict for {pin net} $nets {
            if {$net eq ""} {
                error "schematic: $name pin $pin has no net"
            }
            lassign [dict get $pins $pin] px py
            set px [expr {round($x + $px)}]
            set py [expr {round($y + $py)}]
            # wire outwards from the pin: left and right pins sideways, others up or down
            set local_x [expr {$px - $x}]
            set local_y [expr {$py - $y}]
            if {$local_x < -10} {
                set ex [expr {$px - 20}]; set ey $py; set flip 0
            } elseif {$local_x > 10 && abs($local_y) < 10} {
                set ex [expr {$px + 80}]; set ey $py; set flip 1
            } elseif {$local_y < 0} {
                set ex $px; set ey [expr {$py - 30}]; set flip 1
            } else {
                set ex $px; set ey [expr {$py + 30}]; set flip 1
            }
            lappend lines "N $px $py $ex $ey {lab=$net}"
            lappend lines "C {devices/lab_pin.sym} $ex $ey 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        incr x 400
    }
    incr y 360
}

set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root cells buffer buffer.sch]}]
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "schematic.tcl: wrote $output"
