# The crossing configuration's limits: the locked rows copied, the corners swapped
source [file join $root benches crossings.tcl]

set crossing_limits_case {kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
samples = 40
corners = ["tt", "ss_hot"]
}

test crossings_rows_copied_corners_swapped {
    set text [crossing_limits $crossing_limits_case case.toml $crossings]
    assert {[regexp -all {\[\[corner\]\]} $text] == 5} "corners: $text"
    assert {[string first {name = "ss_hot"} $text] < 0} "a locked corner is left"
    assert {[string first {name = "ff_hot"} $text] > 0}
    assert {[regexp -line {^vdd = 3.0$} $text]} "no 3.0 V crossing"
    assert {[string first "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 50\nsamples = 40\n" $text] > 0} "row changed: $text"
    assert {[regexp -line {^corners = \["tt", "ss_cold", "ff_hot", "ss_cold_rbcs", "ff_hot_rwcs"\]$} $text]} "row corners: $text"
    assert {[string first "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n" $text] == 0}
}

test crossings_no_corners {
    set text [string map [list {[[corner]]} {[[other]]}] $crossing_limits_case]
    fails "crossings: case.toml has no corners" {crossing_limits $text case.toml $crossings}
}

test crossings_no_tables {
    fails "crossings: case.toml has no tables" {crossing_limits "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n" case.toml $crossings}
}

test crossings_no_kind {
    set text [string range $crossing_limits_case [string first {[[corner]]} $crossing_limits_case] end]
    fails "crossings: case.toml does not start with kind and kit" {crossing_limits $text case.toml $crossings}
}

test crossings_missing_file {
    fails "crossings: [file join $scratch nosuch.toml] is missing" {slurp [file join $scratch nosuch.toml]}
}
