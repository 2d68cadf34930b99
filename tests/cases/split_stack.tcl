# Check procs of the split array (primitives/split_array.tcl) and the series
# stack (primitives/stack.tcl), which the bias block's layout uses

proc split_ok {name overrides} {
    test $name [list achlay::split_array_check [dict merge [achlay::split_array_defaults] $overrides]]
}
proc split_bad {name overrides prefix} {
    test $name [list fails $prefix [list achlay::split_array_check [dict merge [achlay::split_array_defaults] $overrides]]]
}
proc stack_ok {name overrides} {
    test $name [list achlay::stack_check [dict merge [achlay::stack_defaults] $overrides]]
}
proc stack_bad {name overrides prefix} {
    test $name [list fails $prefix [list achlay::stack_check [dict merge [achlay::stack_defaults] $overrides]]]
}

# SPLIT ARRAY
split_ok  split_defaults {}
split_ok  split_l_at_min {l 0.45}
split_bad split_l_below_min {l 0.445} "l: 0.445 um is outside the hv_nmos model range"
split_ok  split_l_at_max {l 10.0}
split_bad split_l_above_max {l 10.005} "l: 10.005 um is outside the hv_nmos model range"
split_ok  split_w_at_min {w 0.3}
split_bad split_w_below_min {w 0.295} "w: 0.295 um is outside the hv_nmos model range"
split_bad split_w_off_grid {w 1.002} "w: 1.002 um is off the 0.005 um grid"
split_bad split_sources_garbled {sources {A}} "sources: 'A' is not a list of letters and their nets"
split_bad split_source_missing {sources {A SA}} "sources: no source net for B"
split_bad split_drain_missing {drains {A DA}} "drains: no drain net for B"
split_bad split_source_is_drain {sources {A DA B SB}} "sources: the source of A is its gate or drain DA"
split_bad split_source_is_gate {sources {A G B SB}} "sources: the source of A is its gate or drain G"
split_ok  split_drain_on_gate {drains {A G B DB}}
split_bad split_sources_joined {pattern "DABBAD"} "sources: \"DABBAD\" joins the sources SA and SB"
split_bad split_ring_type {ring ntap} "ring: 'ntap' is not ptap or none"

# STACK
stack_ok  stack_defaults {}
stack_ok  stack_nmos_l_at_min {device hv_nmos l 0.45}
stack_bad stack_nmos_l_below_min {device hv_nmos l 0.445} "l: 0.445 um is outside the hv_nmos model range"
stack_ok  stack_pmos_l_at_min {l 0.40}
stack_bad stack_pmos_l_below_min {l 0.395} "l: 0.395 um is outside the hv_pmos model range"
stack_bad stack_l_above_max {l 10.005} "l: 10.005 um is outside the hv_pmos model range"
stack_bad stack_w_off_grid {w 1.002} "w: 1.002 um is off the 0.005 um grid"
stack_bad stack_device {device nokit_nmos} "device: 'nokit_nmos' is not hv_nmos or hv_pmos"
stack_ok  stack_rows_divide {stack 8 rows 4}
stack_bad stack_rows_not_divide {stack 8 rows 3} "rows: 8 gates do not split evenly into 3 rows"
stack_bad stack_no_gate {gate ""} "gate: the net name is empty"
stack_bad stack_drain_on_source {drain S} "drain: the drain is the source S"
stack_bad stack_nmos_well {device hv_nmos well W} "well: hv_nmos sits in the substrate"
stack_bad stack_ring_type {ring dtap} "ring: 'dtap' is not ptap, ntap or none"
stack_bad stack_nmos_ntap {device hv_nmos ring ntap} "ring: an ntap ring would put its NWell over the hv_nmos rows"

# Misspelt keys and empty nets
split_bad split_key_misspelt {source {A SA}} "source: not a parameter of split_array"
split_bad split_source_empty {sources {A "" B SB}} "sources: the net of A is empty"
stack_bad stack_key_misspelt {stacks 2} "stacks: not a parameter of stack"
stack_bad stack_drain_empty {drain ""} "drain: the net name is empty"
