# The buffer over its drawn sub-cells: benches/buffer/drawn_parts.tcl and the
# corners of signoff/buffer_drawn.toml

set buffer_drawn_script [file join $root benches buffer drawn_parts.tcl]
set buffer_drawn_dir [file join $scratch buffer_drawn]
file mkdir $buffer_drawn_dir

proc buffer_drawn_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc buffer_drawn_write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs drawn_parts.tcl as make does. A non-zero exit raises the script's first line.
proc buffer_drawn_run {args} {
    global buffer_drawn_script
    if {[catch {exec tclsh $buffer_drawn_script {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "drawn_parts.tcl did not run: $output"
        }
        error [lindex [split $output \n] 0]
    }
    return $output
}

# Lines of a file from '.subckt NAME' through the next .ends
proc buffer_drawn_block {path name} {
    set lines [split [buffer_drawn_text $path] \n]
    set first [lsearch -regexp $lines "^\\.subckt $name "]
    if {$first < 0} {
        error "$path has no .subckt $name"
    }
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    return [lrange $lines $first $last]
}

# SMALL NETLISTS
# A schematic top over two sub-cells, as xschem writes it, and extracted
# views of the sub-cells. The load's view has its ports in lower case.
set buffer_drawn_schematic {** sch_path: top.sch
.subckt top IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
xamp IN mid VDD VSS amp
xload mid OUT VSS load
XMOUT OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* expanding   symbol:  amp/amp.sym # of pins=4
.subckt amp A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Y Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

* expanding   symbol:  load/load.sym # of pins=3
.subckt load A B VSS
*.PININFO A:B B:B VSS:B
XR1 A n[1] VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
XR2 n[1] B VSS rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
.end
}

set buffer_drawn_amp {* amp, extracted by Magic
.subckt amp A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y Y VDD VDD sg13_lv_pmos w=1u l=0.13u
Rw0 A A__label0xt0 26.2533
Cw0 Y VSS 1.48162e-15
.ends amp
}

set buffer_drawn_load {* load, extracted by Magic
.subckt load a b VSS
X0 a b VSS rppd w=0.5e-6 l=20e-6
.ends load
}

# A case folder: the schematic as top.spice, extracted views in extracted/
# (name -> text), and the path of its output
proc buffer_drawn_case {name schematic views} {
    global buffer_drawn_dir
    set folder [file join $buffer_drawn_dir $name]
    file delete -force $folder
    buffer_drawn_write [file join $folder top.spice] $schematic
    file mkdir [file join $folder extracted]
    dict for {cell text} $views {
        buffer_drawn_write [file join $folder extracted $cell.spice] $text
    }
    return $folder
}

# netlist mode on a case, which must fail with the message given and leave no file
proc buffer_drawn_netlist_fails {name schematic views message} {
    set folder [buffer_drawn_case $name $schematic $views]
    set output [file join $folder drawn.sp]
    fails "drawn_parts.tcl: [string map [list FOLDER $folder] $message]" {
        buffer_drawn_run netlist $output [file join $folder top.spice] top [file join $folder extracted]
    }
    assert {[glob -nocomplain -directory $folder *.sp *.tmp] eq ""} "files left in $folder"
}

# NETLIST MODE
test drawn_parts_netlist_replaces {
    set folder [buffer_drawn_case replaced $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set schematic [file join $folder top.spice]
    set output [file join $folder drawn.sp]
    buffer_drawn_run netlist $output $schematic top [file join $folder extracted]

    set text [buffer_drawn_text $output]
    assert {[lindex [split $text \n] 1] eq "* The schematic of top over the extracted amp, load"} \
        [lindex [split $text \n] 1]
    assert {[regexp -all -inline -line {^\.subckt \S+} $text] eq {{.subckt top} {.subckt amp} {.subckt load}}} \
        "subcircuits [regexp -all -inline -line {^\.subckt \S+} $text]"
    assert {[lrange [buffer_drawn_block $output top] 0 end-1] eq [lrange [buffer_drawn_block $schematic top] 0 end-1]} \
        "top differs from the schematic's"
    foreach cell {amp load} {
        set view [buffer_drawn_block [file join $folder extracted $cell.spice] $cell]
        assert {[buffer_drawn_block $output $cell] eq $view} "$cell is not its extracted view"
    }
    assert {[string first "XM1 Y A VSS VSS" $text] < 0 && [string first "XR1 A n\[1\]" $text] < 0} \
        "a schematic body is left in $output"
}

test drawn_parts_missing_view {
    buffer_drawn_netlist_fails missing_view $buffer_drawn_schematic [dict create amp $buffer_drawn_amp] \
        "no file at FOLDER/extracted/load.spice"
}

test drawn_parts_view_without_cell {
    buffer_drawn_netlist_fails view_without_cell $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load [string map {"load a b" "load_unit a b" "ends load" "ends load_unit"} $buffer_drawn_load]] \
        "FOLDER/extracted/load.spice defines no load"
}

test drawn_parts_other_ports {
    buffer_drawn_netlist_fails port_order $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load [string map {"load a b VSS" "load a VSS b"} $buffer_drawn_load]] \
        "extracted load has ports 'a vss b', the schematic 'a b vss'"
    buffer_drawn_netlist_fails port_missing $buffer_drawn_schematic \
        [dict create amp [string map {"amp A Y VDD VSS" "amp A Y VSS"} $buffer_drawn_amp] load $buffer_drawn_load] \
        "extracted amp has ports 'a y vss', the schematic 'a y vdd vss'"
}

test drawn_parts_continuation {
    buffer_drawn_netlist_fails continued_view $buffer_drawn_schematic \
        [dict create amp [string map {"l=0.13u\nX1" "\n+ l=0.13u\nX1"} $buffer_drawn_amp] load $buffer_drawn_load] \
        "FOLDER/extracted/amp.spice line 4 continues a card, which is not read"
    buffer_drawn_netlist_fails continued_schematic [string map {"m=1\n.ends\n\n* expanding   symbol:  amp" "\n+ m=1\n.ends\n\n* expanding   symbol:  amp"} $buffer_drawn_schematic] \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 7 continues a card, which is not read"
}

test drawn_parts_nested {
    buffer_drawn_netlist_fails nested [string map {"xload mid" ".subckt inner X\n.ends\nxload mid"} $buffer_drawn_schematic] \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 5 opens a subcircuit inside top"
}

test drawn_parts_unclosed {
    buffer_drawn_netlist_fails unclosed $buffer_drawn_schematic \
        [dict create amp [string map {".ends amp" ""} $buffer_drawn_amp] load $buffer_drawn_load] \
        "FOLDER/extracted/amp.spice leaves amp open"
}

test drawn_parts_schematic_without_cell {
    set folder [buffer_drawn_case without_cell $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set output [file join $folder drawn.sp]
    fails "drawn_parts.tcl: [file join $folder top.spice] defines no buffer" {
        buffer_drawn_run netlist $output [file join $folder top.spice] buffer [file join $folder extracted]
    }
    assert {![file exists $output]} "$output written"
}

test drawn_parts_schematic_without_parts {
    set top [join [lrange [split $buffer_drawn_schematic \n] 0 6] \n]
    buffer_drawn_netlist_fails without_parts $top {} "FOLDER/top.spice defines no sub-cell of top"
}

# A failed write must leave no partial file behind.
test drawn_parts_unwritable {
    set folder [buffer_drawn_case unwritable $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set output [file join $folder missing_folder drawn.sp]
    fails "drawn_parts.tcl: can't write $output:" {
        buffer_drawn_run netlist $output [file join $folder top.spice] top [file join $folder extracted]
    }
    assert {[glob -nocomplain -directory $folder *.tmp] eq ""} "temporary files left in $folder"
}

test drawn_parts_output_directory {
    set folder [buffer_drawn_case output_directory $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set output [file join $folder taken]
    file mkdir $output
    fails "drawn_parts.tcl: can't write $output" {
        buffer_drawn_run netlist $output [file join $folder top.spice] top [file join $folder extracted]
    }
    assert {[glob -nocomplain -directory $output *] eq ""} "files left in $output"
}

# A card outside every subcircuit of the schematic, and a second subcircuit in
# an extracted view, would be lost from the netlist written
test drawn_parts_card_outside {
    buffer_drawn_netlist_fails card_outside "$buffer_drawn_schematic\nRSTRAY OUT 0 1meg\n" \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 24: 'RSTRAY OUT 0 1meg' stands outside every subcircuit"
}

test drawn_parts_view_with_two_cells {
    buffer_drawn_netlist_fails two_cells $buffer_drawn_schematic \
        [dict create amp "$buffer_drawn_amp.subckt extra A\nR1 A 0 1\n.ends extra\n" load $buffer_drawn_load] \
        "FOLDER/extracted/amp.spice defines amp, extra, not amp alone"
}

test drawn_parts_usage {
    fails "drawn_parts.tcl: usage: tclsh benches/buffer/drawn_parts.tcl netlist OUTFILE" {buffer_drawn_run}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run netlist a.sp b.spice top}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run nodeset a.sp b.sp xdut c.spice}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run extract a.sp b.spice top extracted}
}

# NODESET MODE
# Guesses on the small top placed as xdut, with the deck's net in. Against the
# schematic the three on nets nowhere in it go; against the drawn netlist
# also the load's inner n[1] and the amp's transistor XM1, which the
# extracted views lack.
set buffer_drawn_guesses {* guesses
.nodeset v(in)=1.2
.nodeset v(xdut.mid)={vstart < 0.15 ? 0.5 : 0.7}
.nodeset v(xdut.OUT)=0.4
.nodeset v(xdut.gone)=0.3
.nodeset v(xdut.xamp.y)=0.5

.nodeset v(xdut.xload.n[1])=0.45
.nodeset v(xdut.xamp.xm1.di)=0.1
.nodeset v(xdut.xamp.inner)=0.2
.nodeset v(xother.a)=0.1
}

proc buffer_drawn_nodeset_lines {path} {
    return [lsearch -all -inline -regexp [split [buffer_drawn_text $path] \n] {^\.nodeset}]
}

test drawn_parts_nodeset_schematic {
    set folder [buffer_drawn_case guesses $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set guesses [buffer_drawn_write [file join $folder guesses.sp] $buffer_drawn_guesses]
    set schematic [file join $folder top.spice]
    set output [file join $folder kept.sp]
    buffer_drawn_run nodeset $output $guesses xdut $schematic top

    set lines [split [buffer_drawn_text $output] \n]
    assert {[lindex $lines 1] eq "* The guesses on nets of xdut (top of $schematic); 3 guesses on nets they lack are left out."} \
        [lindex $lines 1]
    set wanted [lsearch -all -inline -not -regexp [buffer_drawn_nodeset_lines $guesses] {gone|inner|xother}]
    assert {[buffer_drawn_nodeset_lines $output] eq $wanted} "kept [buffer_drawn_nodeset_lines $output]"
}

test drawn_parts_nodeset_drawn {
    set folder [file join $buffer_drawn_dir guesses]
    set guesses [file join $folder guesses.sp]
    set drawn [file join $folder drawn.sp]
    set output [file join $folder kept_drawn.sp]
    buffer_drawn_run netlist $drawn [file join $folder top.spice] top [file join $folder extracted]
    buffer_drawn_run nodeset $output $guesses xdut $drawn top

    assert {[string match "*; 5 guesses on nets they lack are left out." [lindex [split [buffer_drawn_text $output] \n] 1]]}
    set wanted [lsearch -all -inline -not -regexp [buffer_drawn_nodeset_lines $guesses] {gone|inner|xother|n\[1\]|xm1}]
    assert {[buffer_drawn_nodeset_lines $output] eq $wanted} "kept [buffer_drawn_nodeset_lines $output]"
}

test drawn_parts_nodeset_unreadable {
    set folder [file join $buffer_drawn_dir guesses]
    set guesses [buffer_drawn_write [file join $folder unreadable.sp] \
        [string map {".nodeset v(xdut.gone)=0.3" ".ic v(xdut.gone)=0.3"} $buffer_drawn_guesses]]
    set output [file join $folder unreadable_kept.sp]
    fails "drawn_parts.tcl: can't read $guesses line 5: '.ic v(xdut.gone)=0.3'" {
        buffer_drawn_run nodeset $output $guesses xdut [file join $folder top.spice] top
    }
    assert {![file exists $output]} "$output written"
}

test drawn_parts_nodeset_two_guesses {
    set folder [file join $buffer_drawn_dir guesses]
    set guesses [buffer_drawn_write [file join $folder two.sp] \
        ".nodeset v(xdut.mid)=0.7\n.nodeset v(xdut.OUT)=0.4 v(xdut.gone)=0.3\n"]
    set output [file join $folder two_kept.sp]
    fails "drawn_parts.tcl: $guesses line 2 holds more than one guess" {
        buffer_drawn_run nodeset $output $guesses xdut [file join $folder top.spice] top
    }
    assert {![file exists $output]} "$output written"
}

test drawn_parts_nodeset_none_kept {
    set folder [file join $buffer_drawn_dir guesses]
    set schematic [file join $folder top.spice]
    set guesses [buffer_drawn_write [file join $folder none.sp] \
        ".nodeset v(xdut.gone)=0.3\n.nodeset v(xdut.xamp.inner)=0.2\n"]
    set output [file join $folder none_kept.sp]
    fails "drawn_parts.tcl: no guess of $guesses is on a net of xdut (top of $schematic)" {
        buffer_drawn_run nodeset $output $guesses xdut $schematic top
    }
    assert {![file exists $output]} "$output written"
}

test drawn_parts_nodeset_triples {
    set folder [file join $buffer_drawn_dir guesses]
    set schematic [file join $folder top.spice]
    set output [file join $folder triples.sp]
    fails "drawn_parts.tcl: nodeset takes INSTANCE NETLIST CELL triples" {
        buffer_drawn_run nodeset $output [file join $folder guesses.sp] xdut $schematic top xother
    }
    fails "drawn_parts.tcl: nodeset takes INSTANCE NETLIST CELL triples" {
        buffer_drawn_run nodeset $output [file join $folder guesses.sp] xdut $schematic top xother $schematic
    }
    assert {![file exists $output]} "$output written"
}

test drawn_parts_nodeset_without_cell {
    set folder [file join $buffer_drawn_dir guesses]
    set schematic [file join $folder top.spice]
    set output [file join $folder without_cell.sp]
    fails "drawn_parts.tcl: $schematic defines no buffer" {
        buffer_drawn_run nodeset $output [file join $folder guesses.sp] xdut $schematic buffer
    }
    assert {![file exists $output]} "$output written"
}

# THE BUFFER'S GUESSES
# Every guess of benches/buffer/nodeset.sp is on a net of the schematics.
test drawn_parts_buffer_schematic {
    set guesses [file join $root benches buffer nodeset.sp]
    set output [file join $buffer_drawn_dir nodeset_schematic.sp]
    buffer_drawn_run nodeset $output $guesses \
        xdut [file join $root build netlists buffer.spice] buffer \
        xbias [file join $root build netlists bias.spice] bias
    assert {[string match "*; 0 guesses on nets they lack are left out." [lindex [split [buffer_drawn_text $output] \n] 1]]} \
        [lindex [split [buffer_drawn_text $output] \n] 1]
    assert {[buffer_drawn_nodeset_lines $output] eq [buffer_drawn_nodeset_lines $guesses]} "guesses lost"
}

# The extracted views lack the inner nets of the sub-cells, as res_large's
# n[10] in XRLN, and keep the ports, the buffer's own nets and the kit
# devices' inner nodes.
test drawn_parts_buffer_drawn {
    set guesses [file join $root benches buffer nodeset.sp]
    set output [file join $buffer_drawn_dir nodeset_drawn.sp]
    buffer_drawn_run nodeset $output $guesses \
        xdut [file join $root build buffer buffer_drawn.sp] buffer \
        xbias [file join $root build extracted bias.spice] bias
    set all [buffer_drawn_nodeset_lines $guesses]
    set kept [buffer_drawn_nodeset_lines $output]
    assert {[regexp {; (\d+) guesses on nets they lack are left out\.$} [lindex [split [buffer_drawn_text $output] \n] 1] -> dropped]}
    assert {$dropped > 0 && [llength $kept] + $dropped == [llength $all]} "[llength $kept] kept, $dropped dropped of [llength $all]"
    set every [lmap line $all {lindex [regexp -inline {v\([^)]*\)} $line] 0}]
    set nodes [lmap line $kept {lindex [regexp -inline {v\([^)]*\)} $line] 0}]
    assert {"v(xdut.xrln.n\[10\])" in $every && "v(xdut.xrln.n\[10\])" ni $nodes} "v(xdut.xrln.n\[10\]) kept"
    foreach node {xdut.xp xdut.xrxn[0].dt xbias.na} {
        assert {"v($node)" in $nodes} "v($node) dropped"
    }
}

# NGSPICE
# A guess that is an expression on a net the circuit lacks stops ngspice
# (".nodeset syntax error"); a plain number there only warns. The kept
# guesses must run.
proc buffer_drawn_ngspice {folder deck} {
    buffer_drawn_write [file join $folder deck.sp] $deck
    set status [catch {exec sh -c "cd [list $folder] && exec ngspice -b deck.sp 2>&1"} log]
    return [list $status $log]
}

test drawn_parts_ngspice_missing_net {
    set folder [file join $buffer_drawn_dir ngspice]
    set drawn [buffer_drawn_write [file join $folder drawn.spice] ".subckt half A B\nr1 A B 1k\n.ends half\n"]
    set guesses [buffer_drawn_write [file join $folder guesses.sp] \
        ".nodeset v(out)={vstart < 0.15 ? 0.4 : 0.5}\n.nodeset v(xdut.mid)={vstart < 0.15 ? 0.7 : 0.75}\n"]
    buffer_drawn_run nodeset [file join $folder kept.sp] $guesses xdut $drawn half
    set deck [join {"* guesses on the drawn half" ".param vstart=0.2" ".include drawn.spice" ".include %s"
        "v1 in 0 1" "xdut in out half" "r2 out 0 1k" ".control" "op" "print v(out)" ".endc" ".end" ""} \n]

    lassign [buffer_drawn_ngspice $folder [format $deck guesses.sp]] status log
    assert {$status != 0 && [string match "*Simulation interrupted due to error*" $log]} "all guesses: status $status, $log"
    lassign [buffer_drawn_ngspice $folder [format $deck kept.sp]] status log
    assert {$status == 0 && [regexp {v\(out\) = 5\.0+e-01} $log]} "kept guesses: status $status, $log"
}

# CORNERS
# signoff/buffer_drawn.toml repeats the [[corner]] tables of the buffer's
# limits. Values are compared as written.
proc buffer_drawn_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [buffer_drawn_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$line eq {[[corner]]}} {
            lappend corners {}
            set inside 1
        } elseif {[string index $line 0] eq "\["} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "corners: can't read '$line' in $path"
            }
            lset corners end [concat [lindex $corners end] [list $key $value]]
        }
    }
    return $corners
}

proc buffer_drawn_same_corners {reference copy} {
    set ours [buffer_drawn_corners $reference]
    set theirs [buffer_drawn_corners $copy]
    if {[llength $ours] != [llength $theirs]} {
        error "corners: $copy has [llength $theirs] corners, $reference [llength $ours]"
    }
    foreach one $ours other $theirs {
        set name [string trim [lindex $one 1] \"]
        if {[dict keys $one] ne [dict keys $other]} {
            error "corners: $name has keys [dict keys $other] in $copy, [dict keys $one] in $reference"
        }
        dict for {key value} $one {
            if {[dict get $other $key] ne $value} {
                error "corners: $name $key is [dict get $other $key] in $copy, $value in $reference"
            }
        }
    }
    return [llength $ours]
}

test buffer_drawn_corners_copied {
    set count [buffer_drawn_same_corners [file join $root signoff buffer.limits.toml] [file join $root signoff buffer_drawn.toml]]
    assert {$count == 7} "$count corners, not 7"
}

test buffer_drawn_corner_differs {
    set limits [file join $root signoff buffer.limits.toml]
    set text [buffer_drawn_text [file join $root signoff buffer_drawn.toml]]
    assert {[regsub {temp = 125} $text {temp = 120} text] == 1}
    set copy [buffer_drawn_write [file join $buffer_drawn_dir ss_hot_120.toml] $text]
    fails "corners: ss_hot temp is 120 in $copy, 125 in $limits" {buffer_drawn_same_corners $limits $copy}
}
