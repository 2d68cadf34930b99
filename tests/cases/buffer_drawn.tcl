# The buffer and the bias block over their drawn views: benches/buffer/drawn_parts.tcl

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

# The top extracted whole, for whole mode
set buffer_drawn_top {* top, extracted by Magic
.subckt top IN OUT VDD VSS
X0 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 mid mid VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 mid OUT VSS rppd w=0.5e-6 l=20e-6
X3 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u
Cw0 mid VSS 2.2e-15
.ends top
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

# netlist or whole mode on a case, which must fail with the message given and
# leave no file
proc buffer_drawn_fails {mode name schematic views message {cell top}} {
    set folder [buffer_drawn_case $name $schematic $views]
    set output [file join $folder drawn.sp]
    fails "drawn_parts.tcl: [string map [list FOLDER $folder] $message]" {
        buffer_drawn_run $mode $output [file join $folder top.spice] $cell [file join $folder extracted]
    }
    assert {[glob -nocomplain -directory $folder *.sp *.tmp] eq ""} "files left in $folder"
}

# Each part NAME of a written file is NAME_drawn with exactly the body of its
# extracted view.
proc buffer_drawn_same_view {output folder cell} {
    set view [buffer_drawn_block [file join $folder extracted $cell.spice] $cell]
    set block [buffer_drawn_block $output ${cell}_drawn]
    assert {[lindex $block 0] eq [regsub "^\\.subckt $cell " [lindex $view 0] ".subckt ${cell}_drawn "]} \
        "[lindex $block 0] for [lindex $view 0]"
    assert {[lindex $block end] eq ".ends ${cell}_drawn"} [lindex $block end]
    assert {[lrange $block 1 end-1] eq [lrange $view 1 end-1]} "${cell}_drawn is not the extracted $cell"
}

# NETLIST MODE
# The top keeps its schematic, with its parts' instances renamed.
test drawn_parts_netlist_replaces {
    set folder [buffer_drawn_case replaced $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set schematic [file join $folder top.spice]
    set output [file join $folder drawn.sp]
    buffer_drawn_run netlist $output $schematic top [file join $folder extracted]

    set text [buffer_drawn_text $output]
    assert {[lindex [split $text \n] 1] eq "* The schematic of top over the extracted amp, load"} \
        [lindex [split $text \n] 1]
    assert {[regexp -all -inline -line {^\.subckt \S+} $text] eq {{.subckt top_drawn} {.subckt amp_drawn} {.subckt load_drawn}}} \
        "subcircuits [regexp -all -inline -line {^\.subckt \S+} $text]"
    set wanted [list \
        ".subckt top_drawn IN OUT VDD VSS" \
        "*.PININFO IN:I OUT:O VDD:B VSS:B" \
        "xamp IN mid VDD VSS amp_drawn" \
        "xload mid OUT VSS load_drawn" \
        "XMOUT OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1" \
        ".ends top_drawn"]
    assert {[buffer_drawn_block $output top_drawn] eq $wanted} "top_drawn is [buffer_drawn_block $output top_drawn]"
    foreach cell {amp load} {
        buffer_drawn_same_view $output $folder $cell
    }
    assert {[string first "XM1 Y A VSS VSS" $text] < 0 && [string first "XR1 A n\[1\]" $text] < 0} \
        "a schematic body is left in $output"
}

# Only the subcircuit word of a card is renamed, not a net of the same name,
# and the instance's parameters stay.
test drawn_parts_netlist_renames_cells {
    set schematic [string map {"xamp IN mid VDD VSS amp" "xamp IN load VDD VSS amp"
        "xload mid OUT VSS load" "xload load OUT VSS load m=2"
        "XMOUT OUT mid" "XMOUT OUT load"} $buffer_drawn_schematic]
    set folder [buffer_drawn_case renamed $schematic [dict create amp $buffer_drawn_amp load $buffer_drawn_load]]
    set output [file join $folder drawn.sp]
    buffer_drawn_run netlist $output [file join $folder top.spice] top [file join $folder extracted]
    set block [buffer_drawn_block $output top_drawn]
    foreach line {
        {xamp IN load VDD VSS amp_drawn}
        {xload load OUT VSS load_drawn m=2}
        {XMOUT OUT load VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1}
    } {
        assert {$line in $block} "no '$line' in $block"
    }
}

test drawn_parts_missing_view {
    buffer_drawn_fails netlist missing_view $buffer_drawn_schematic [dict create amp $buffer_drawn_amp] \
        "no file at FOLDER/extracted/load.spice"
}

test drawn_parts_view_without_cell {
    buffer_drawn_fails netlist view_without_cell $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load [string map {"load a b" "load_unit a b" "ends load" "ends load_unit"} $buffer_drawn_load]] \
        "FOLDER/extracted/load.spice defines no load"
}

test drawn_parts_other_ports {
    buffer_drawn_fails netlist port_order $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load [string map {"load a b VSS" "load a VSS b"} $buffer_drawn_load]] \
        "extracted load has ports 'a vss b', the schematic 'a b vss'"
    buffer_drawn_fails netlist port_missing $buffer_drawn_schematic \
        [dict create amp [string map {"amp A Y VDD VSS" "amp A Y VSS"} $buffer_drawn_amp] load $buffer_drawn_load] \
        "extracted amp has ports 'a y vss', the schematic 'a y vdd vss'"
}

test drawn_parts_continuation {
    buffer_drawn_fails netlist continued_view $buffer_drawn_schematic \
        [dict create amp [string map {"l=0.13u\nX1" "\n+ l=0.13u\nX1"} $buffer_drawn_amp] load $buffer_drawn_load] \
        "FOLDER/extracted/amp.spice line 4 continues a card, which is not read"
    buffer_drawn_fails netlist continued_schematic [string map {"m=1\n.ends\n\n* expanding   symbol:  amp" "\n+ m=1\n.ends\n\n* expanding   symbol:  amp"} $buffer_drawn_schematic] \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 7 continues a card, which is not read"
}

test drawn_parts_nested {
    buffer_drawn_fails netlist nested [string map {"xload mid" ".subckt inner X\n.ends\nxload mid"} $buffer_drawn_schematic] \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 5 opens a subcircuit inside top"
}

test drawn_parts_unclosed {
    buffer_drawn_fails netlist unclosed $buffer_drawn_schematic \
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
    buffer_drawn_fails netlist without_parts $top {} "FOLDER/top.spice defines no sub-cell of top"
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
    fails "drawn_parts.tcl: can't write $output: it is a directory" {
        buffer_drawn_run netlist $output [file join $folder top.spice] top [file join $folder extracted]
    }
    assert {[glob -nocomplain -directory $output *] eq ""} "files left in $output"
}

# A card outside every subcircuit of the schematic, and a second subcircuit in
# an extracted view, would be lost from the netlist written
test drawn_parts_card_outside {
    buffer_drawn_fails netlist card_outside "$buffer_drawn_schematic\nRSTRAY OUT 0 1meg\n" \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "FOLDER/top.spice line 24: 'RSTRAY OUT 0 1meg' stands outside every subcircuit"
}

test drawn_parts_view_with_two_cells {
    buffer_drawn_fails netlist two_cells $buffer_drawn_schematic \
        [dict create amp "$buffer_drawn_amp.subckt extra A\nR1 A 0 1\n.ends extra\n" load $buffer_drawn_load] \
        "FOLDER/extracted/amp.spice defines amp, extra, not amp alone"
}

# WHOLE MODE
test drawn_parts_whole {
    set folder [buffer_drawn_case whole $buffer_drawn_schematic [dict create top $buffer_drawn_top]]
    set output [file join $folder drawn.sp]
    buffer_drawn_run whole $output [file join $folder top.spice] top [file join $folder extracted]

    set text [buffer_drawn_text $output]
    assert {[lindex [split $text \n] 1] eq "* The extracted top"} [lindex [split $text \n] 1]
    assert {[regexp -all -inline -line {^\.subckt \S+} $text] eq {{.subckt top_drawn}}} \
        "subcircuits [regexp -all -inline -line {^\.subckt \S+} $text]"
    buffer_drawn_same_view $output $folder top
}

test drawn_parts_whole_ports {
    buffer_drawn_fails whole whole_ports $buffer_drawn_schematic \
        [dict create top [string map {"top IN OUT VDD VSS" "top IN VDD OUT VSS"} $buffer_drawn_top]] \
        "extracted top has ports 'in vdd out vss', the schematic 'in out vdd vss'"
}

test drawn_parts_whole_two_cells {
    buffer_drawn_fails whole whole_two_cells $buffer_drawn_schematic \
        [dict create top "$buffer_drawn_top.subckt extra A\nR1 A 0 1\n.ends extra\n"] \
        "FOLDER/extracted/top.spice defines top, extra, not top alone"
}

# bias has a view, so only the netlist lacks it
test drawn_parts_whole_without_cell {
    buffer_drawn_fails whole whole_without_cell $buffer_drawn_schematic \
        [dict create top $buffer_drawn_top bias [string map {top bias} $buffer_drawn_top]] \
        "FOLDER/top.spice defines no bias" bias
}

test drawn_parts_whole_missing_view {
    buffer_drawn_fails whole whole_missing_view $buffer_drawn_schematic \
        [dict create amp $buffer_drawn_amp load $buffer_drawn_load] \
        "no file at FOLDER/extracted/top.spice"
}

test drawn_parts_usage {
    fails "drawn_parts.tcl: usage: tclsh benches/buffer/drawn_parts.tcl netlist|whole OUTFILE NETLIST CELL EXTRACTED_DIR\
        | nodeset OUTFILE NODESET INSTANCE NETLIST CELL ..." {buffer_drawn_run}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run netlist a.sp b.spice top}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run whole a.sp b.spice top}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run whole a.sp b.spice top extracted more}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run nodeset a.sp b.sp xdut c.spice}
    fails "drawn_parts.tcl: usage:" {buffer_drawn_run extract a.sp b.spice top extracted}
}

# NODESET MODE
# Guesses on the small top placed as xdut, with the deck's net in. Against the
# schematic the three on nets nowhere in it go; against the drawn netlist
# (top_drawn) also the load's inner n[1] and the amp's transistor XM1, which
# the extracted views lack.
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
    buffer_drawn_run nodeset $output $guesses xdut $drawn top_drawn

    assert {[lindex [split [buffer_drawn_text $output] \n] 1] eq "* The guesses on nets of xdut (top_drawn of $drawn); 5 guesses on nets they lack are left out."} \
        [lindex [split [buffer_drawn_text $output] \n] 1]
    set wanted [lsearch -all -inline -not -regexp [buffer_drawn_nodeset_lines $guesses] {gone|inner|xother|n\[1\]|xm1}]
    assert {[buffer_drawn_nodeset_lines $output] eq $wanted} "kept [buffer_drawn_nodeset_lines $output]"
    fails "drawn_parts.tcl: $drawn defines no top" {
        buffer_drawn_run nodeset [file join $folder kept_top.sp] $guesses xdut $drawn top
    }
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

# THE BUFFER AND THE BIAS BLOCK
# make's files are those the script writes from the built netlists and views,
# but for the paths in the first line.
proc buffer_drawn_built {mode name netlist cell} {
    global root buffer_drawn_dir
    set output [file join $buffer_drawn_dir $name]
    buffer_drawn_run $mode $output [file join $root build netlists $netlist] $cell [file join $root build extracted]
    set built [file join $root build buffer $name]
    assert {[lrange [split [buffer_drawn_text $output] \n] 1 end] eq [lrange [split [buffer_drawn_text $built] \n] 1 end]} \
        "$built differs from what drawn_parts.tcl writes"
    return $output
}

test drawn_parts_buffer_netlist {
    set output [buffer_drawn_built netlist buffer_drawn.sp buffer.spice buffer]
    set text [buffer_drawn_text $output]
    set parts {pair_nmos_sink res_large cap_bat pair_nmos_follower}
    assert {[regexp -all -inline -line {^\.subckt \S+} $text] eq [lmap cell [list buffer {*}$parts] {string cat ".subckt " $cell _drawn}]} \
        "subcircuits [regexp -all -inline -line {^\.subckt \S+} $text]"
    set schematic [buffer_drawn_block [file join $root build netlists buffer.spice] buffer]
    set top [buffer_drawn_block $output buffer_drawn]
    assert {[llength $top] == [llength $schematic]} "[llength $top] lines in buffer_drawn, [llength $schematic] in buffer"
    set renamed 0
    foreach line $top original $schematic {
        set model [lindex [regexp -inline {(\S+)\s*$} $original] 1]
        if {[regexp {^[Xx]} $original] && $model in $parts} {
            assert {$line eq "${original}_drawn"} "'$original' became '$line'"
            incr renamed
        } elseif {![regexp {^\.(subckt|ends)} $original]} {
            assert {$line eq $original} "'$original' became '$line'"
        }
    }
    assert {$renamed == 6} "$renamed instances of drawn parts, not 6"
    foreach cell $parts {
        buffer_drawn_same_view $output [file join $root build] $cell
    }
}

test drawn_parts_bias_whole {
    set output [buffer_drawn_built whole bias_drawn.sp bias.spice bias]
    set schematic [buffer_drawn_block [file join $root build netlists bias.spice] bias]
    assert {[lindex [buffer_drawn_block $output bias_drawn] 0] eq [regsub {^\.subckt bias } [lindex $schematic 0] {.subckt bias_drawn }]} \
        "ports [lindex [buffer_drawn_block $output bias_drawn] 0]"
    buffer_drawn_same_view $output [file join $root build] bias
}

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
# devices' inner nodes. make's guesses for ac_drawn are the same.
test drawn_parts_buffer_drawn {
    set guesses [file join $root benches buffer nodeset.sp]
    set output [file join $buffer_drawn_dir nodeset_drawn.sp]
    buffer_drawn_run nodeset $output $guesses \
        xdut [file join $root build buffer buffer_drawn.sp] buffer_drawn \
        xbias [file join $root build buffer bias_drawn.sp] bias_drawn
    set all [buffer_drawn_nodeset_lines $guesses]
    set kept [buffer_drawn_nodeset_lines $output]
    assert {$kept eq [buffer_drawn_nodeset_lines [file join $root build buffer nodeset_drawn.sp]]} \
        "build/buffer/nodeset_drawn.sp differs from what drawn_parts.tcl writes"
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
