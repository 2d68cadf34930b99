# resistor_case NAME OVERRIDES EXPECT, as case in run.tcl for the resistor
# generator. EXPECT is "ok" or the start of the error message.
proc resistor_case {name overrides expect} {
    set params [achlay::resistor_defaults]
    if {[lindex $overrides 0] eq "-unset"} {
        dict unset params [lindex $overrides 1]
    } else {
        set params [dict merge $params $overrides]
    }
    if {$expect eq "ok"} {
        test $name [list achlay::resistor_check $params]
    } else {
        test $name [list fails $expect [list achlay::resistor_check $params]]
    }
}

# RESISTOR: KIND AND WIDTH
resistor_case resistor_defaults {} ok
resistor_case resistor_rppd {kind rppd} ok
resistor_case resistor_kind_rsil {kind rsil} "kind: 'rsil' is not rhigh or rppd"
resistor_case resistor_width_least {width 0.5} ok
resistor_case resistor_width_below {width 0.495} "width: 0.495 um is below the rhigh minimum of 0.5 um"
resistor_case resistor_rppd_width_below {kind rppd width 0.495} "width: 0.495 um is below the rppd minimum of 0.5 um"
resistor_case resistor_width_wide {width 2.005 squares 200} ok
resistor_case resistor_width_off_grid {width 0.502} "width: 0.502 um is off the 0.005 um grid"
resistor_case resistor_width_text {width wide} "width: 'wide' is not a number"

# RESISTOR: SQUARES AND SEGMENTS
resistor_case resistor_squares_zero {squares 0} "squares: '0' is not above zero"
resistor_case resistor_squares_negative {squares -10} "squares: '-10' is not above zero"
resistor_case resistor_squares_text {squares many} "squares: 'many' is not a number"
resistor_case resistor_rlarge {squares 3088 segments 40} ok
resistor_case resistor_rlarge_off_grid {squares 3089 segments 40} "squares: 3089 squares at 0.5 um in 40 segments give 38.6125 um a segment, off the 0.005 um grid"
resistor_case resistor_core {kind rppd squares 504 segments 16} ok
resistor_case resistor_segment_least {squares 1 segments 1} ok
resistor_case resistor_segment_short {squares 0.99 segments 1} "segments: a segment of 0.495 um (1 in all) is below the 0.5 um minimum body length"
resistor_case resistor_segments_many {squares 100 segments 101} "squares: 100 squares at 0.5 um in 101 segments give"
resistor_case resistor_segments_zero {segments 0} "segments: '0' is not a whole number of at least 1"
resistor_case resistor_segments_half {segments 1.5} "segments: '1.5' is not a whole number of at least 1"

# RESISTOR: DUMMIES
resistor_case resistor_no_dummies {dummies 0} ok
resistor_case resistor_dummies_two {dummies 2} ok
resistor_case resistor_dummies_negative {dummies -1} "dummies: '-1' is not a whole number of at least 0"
resistor_case resistor_dummies_text {dummies two} "dummies: 'two' is not a whole number of at least 0"
resistor_case resistor_dummies_open {dummy_tie open} ok
resistor_case resistor_dummy_tie_unknown {dummy_tie VDD} "dummy_tie: 'VDD' is not ring or open"
resistor_case resistor_dummies_no_ring {ring none} "dummy_tie: dummies tied to the ring need a ring"
resistor_case resistor_open_no_ring {ring none dummy_tie open} ok
resistor_case resistor_bare {ring none dummies 0} ok

# RESISTOR: NETS, RING AND PLACE
resistor_case resistor_ends_one {ends {A}} "ends: 'A' is not two net names"
resistor_case resistor_ends_three {ends {A B C}} "ends: 'A B C' is not two net names"
resistor_case resistor_ends_empty {ends {A {}}} "ends: a net name is empty"
resistor_case resistor_ends_same {ends {A A}} "ends: both ends are on A"
resistor_case resistor_ring_ntap {ring ntap ring_net VDD} ok
resistor_case resistor_ring_unknown {ring nwell} "ring: 'nwell' is not ptap, ntap or none"
resistor_case resistor_ring_net_empty {ring_net {}} "ring_net: a ptap ring needs a net"
resistor_case resistor_ring_net_on_end {ring_net B} "ring_net: B is also an end of the resistor"
resistor_case resistor_origin {origin {10.5 -3}} ok
resistor_case resistor_origin_short {origin {1}} "origin: '1' is not two numbers x y"
resistor_case resistor_origin_text {origin {1 up}} "origin: 'up' is not a number"
resistor_case resistor_key_missing {-unset squares} "squares: missing"
test resistor_segment_length {
    set length [achlay::resistor_check [dict merge [achlay::resistor_defaults] {squares 3088 segments 40}]]
    assert {$length == 38.6} "segment length $length um, wanted 38.6 um"
}

# ADD_RESISTOR_LAYERS.PY
# Each fixture is a small GDS written by KLayout into the scratch folder:
# one resistor body with its GatPoly, pSD and EXTBlock, and its marker text.
set resistor_fixture_script {
import sys
import klayout.db as db

def body(top, layout, x, marker, extblock=True, psd=True):
    poly = db.Box(x, -430, x + 500, 5430)
    top.shapes(layout.layer(128, 0)).insert(db.Box(x, 0, x + 500, 5000))
    top.shapes(layout.layer(5, 0)).insert(poly)
    if psd:
        top.shapes(layout.layer(14, 0)).insert(poly.enlarged(180, 180))
    if extblock:
        top.shapes(layout.layer(111, 0)).insert(poly.enlarged(180, 180))
    if marker:
        top.shapes(layout.layer(52, 0)).insert(db.Text(marker, db.Trans(x + 250, 2500)))

def write(name, bodies, metal_only=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fixture")
    if metal_only:
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 300))
    for args in bodies:
        body(top, layout, *args)
    layout.write(sys.argv[1] + "/" + name + ".gds")

write("clean_rhigh", [(0, "achlay_rhigh")])
write("clean_rppd", [(0, "achlay_rppd")])
write("two_kinds_apart", [(0, "achlay_rhigh"), (3000, "achlay_rppd")])
write("unmarked", [(0, "")])
write("both_markers", [(0, "achlay_rhigh"), (0, "achlay_rppd")])
write("no_extblock", [(0, "achlay_rhigh", False)])
write("no_psd", [(0, "achlay_rhigh", True, False)])
write("shared_psd", [(0, "achlay_rhigh"), (600, "achlay_rppd")])
write("no_resistor", [], True)
}

proc resistor_layers {file} {
    global root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set status [catch {exec $::env(PYTHON_EXE) [file join $root primitives add_resistor_layers.py] $file 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "add_resistor_layers.py did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc resistor_layer_area {file layer datatype} {
    set probe [format {
import klayout.db as db
layout = db.Layout()
layout.read("%s")
index = layout.find_layer(%d, %d)
print(0 if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).merged().area())
} $file $layer $datatype]
    return [string trim [exec $::env(PYTHON_EXE) -c $probe]]
}

set resistor_fixtures [file join $scratch resistor_gds]
file mkdir $resistor_fixtures
set resistor_fixture_status [catch {
    set handle [open [file join $resistor_fixtures fixtures.py] w]
    puts $handle $resistor_fixture_script
    close $handle
    exec $::env(PYTHON_EXE) [file join $resistor_fixtures fixtures.py] $resistor_fixtures
} resistor_fixture_message]

proc resistor_layers_case {name fixture expect_code expect_text} {
    global resistor_fixtures resistor_fixture_status resistor_fixture_message
    test $name [list apply {{fixture expect_code expect_text status message folder} {
        if {$status} {
            error "fixtures not written: $message"
        }
        lassign [resistor_layers [file join $folder $fixture]] code output
        assert {$code == $expect_code} "exit $code, wanted $expect_code: $output"
        assert {[string first $expect_text $output] >= 0} "output '$output' lacks '$expect_text'"
    }} $fixture.gds $expect_code $expect_text $resistor_fixture_status $resistor_fixture_message $resistor_fixtures]
}

resistor_layers_case layers_clean_rhigh clean_rhigh 0 "clean_rhigh.gds: 1 rhigh, 0 rppd bodies"
resistor_layers_case layers_clean_rppd clean_rppd 0 "clean_rppd.gds: 0 rhigh, 1 rppd bodies"
resistor_layers_case layers_two_kinds two_kinds_apart 0 "1 rhigh, 1 rppd bodies"
resistor_layers_case layers_no_resistor no_resistor 0 "0 rhigh, 0 rppd bodies"
resistor_layers_case layers_unmarked unmarked 1 "PolyRes at (0.250, 2.500) carries no achlay_rhigh or achlay_rppd marker"
resistor_layers_case layers_both_markers both_markers 1 "PolyRes at (0.250, 2.500) carries both markers"
resistor_layers_case layers_no_extblock no_extblock 1 "PolyRes at (0.250, 2.500) is not wholly under EXTBlock"
resistor_layers_case layers_no_psd no_psd 1 "rhigh at (0.250, 2.500) lies outside pSD"
resistor_layers_case layers_shared_psd shared_psd 1 "rppd at (0.850, 2.500) shares one pSD shape with an rhigh"
resistor_layers_case layers_missing missing_file 1 "no such file"

test layers_garbled {
    set garbled [file join $resistor_fixtures garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a GDS stream"
    close $handle
    lassign [resistor_layers $garbled] code output
    assert {$code == 1} "exit $code, wanted 1: $output"
    assert {[string first "garbled.gds: can't read it as GDS" $output] >= 0} "output '$output'"
}

# nSD must equal the rhigh's pSD, lie only over the rhigh, and stay so on a second run
test layers_nsd_area {
    set file [file join $resistor_fixtures twice.gds]
    file copy -force [file join $resistor_fixtures two_kinds_apart.gds] $file
    lassign [resistor_layers $file] code output
    assert {$code == 0} "first run exit $code: $output"
    set nsd [resistor_layer_area $file 7 0]
    set psd [resistor_layer_area $file 14 0]
    assert {$nsd > 0 && 2 * $nsd == $psd} "nSD area $nsd, wanted half of the pSD area $psd"
    lassign [resistor_layers $file] code output
    assert {$code == 0} "second run exit $code: $output"
    assert {[resistor_layer_area $file 7 0] == $nsd} "the second run changed nSD"
}

test layers_rppd_no_nsd {
    set file [file join $resistor_fixtures rppd_only.gds]
    file copy -force [file join $resistor_fixtures clean_rppd.gds] $file
    lassign [resistor_layers $file] code output
    assert {$code == 0} "exit $code: $output"
    assert {[resistor_layer_area $file 7 0] == 0} "nSD over rppd"
}

# Misspelt keys and empty nets
resistor_case resistor_key_misspelt {sqares 50} "sqares: not a parameter of resistor"
