# mirror_case NAME OVERRIDES EXPECT, as case in tests/run.tcl for the
# cascoded mirror array. EXPECT is "ok" or the start of the error message.

proc mirror_case {name overrides expect} {
    claim $name
    set params [achlay::mirror_array_defaults]
    if {[lindex $overrides 0] eq "-unset"} {
        dict unset params [lindex $overrides 1]
    } else {
        set params [dict merge $params $overrides]
    }
    set status [catch {achlay::mirror_array_check $params} message]
    set got [expr {$status ? "error: $message" : "ok"}]
    if {$expect eq "ok"} {
        set good [expr {$status == 0}]
    } else {
        set good [expr {$status == 1 && [string first $expect $message] == 0}]
    }
    record $name $good $got $expect
}

# DEFAULTS AND VARIANTS
mirror_case mirror_defaults {} ok
mirror_case mirror_ring_none {ring none} ok
mirror_case mirror_pmos_ptap_ring {ring ptap ring_net VSS} ok
mirror_case mirror_nmos {device hv_nmos source VSS cascode_gate VC ring ptap ring_net VSS} ok
mirror_case mirror_two_outputs {legs {A IN B OUT1 C OUT2 E OUT2} cascode_pattern "DBBD DCCEED DAAAAD DEECCD DBBD"} ok
mirror_case mirror_one_to_one {fingers 2 pattern "DBD DAAD DBD" legs {A IN B OUT} cascode_pattern "DBD DAAD DBD"} ok

# SIZES
mirror_case mirror_device_unknown {device nokit_pmos} "device: 'nokit_pmos' is not hv_nmos or hv_pmos"
mirror_case mirror_w_least {w 0.3} ok
mirror_case mirror_w_below {w 0.295} "w: 0.295 um a finger is outside the hv_pmos model range"
mirror_case mirror_w_above {w 10.005} "w: 10.005 um a finger is outside"
mirror_case mirror_l_least {l 0.40} ok
mirror_case mirror_l_below {l 0.395} "l: 0.395 um is outside the hv_pmos model range"
mirror_case mirror_l_most {l 10.0} ok
mirror_case mirror_l_above {l 10.005} "l: 10.005 um is outside"
mirror_case mirror_w_off_grid {w 2.002} "w: 2.002 um is off the 0.005 um grid"
mirror_case mirror_l_text {l long} "l: 'long' is not a number"
mirror_case mirror_cascode_w_least {cascode_w 0.3} ok
mirror_case mirror_cascode_w_below {cascode_w 0.295} "cascode_w: 0.295 um a finger is outside the hv_pmos model range"
mirror_case mirror_cascode_l_least {cascode_l 0.40} ok
mirror_case mirror_cascode_l_below {cascode_l 0.395} "cascode_l: 0.395 um is outside the hv_pmos model range"
mirror_case mirror_cascode_l_above {cascode_l 10.005} "cascode_l: 10.005 um is outside"
mirror_case mirror_cascode_l_nmos {device hv_nmos source VSS ring ptap ring_net VSS cascode_l 0.42} "cascode_l: 0.42 um is outside the hv_nmos model range"
mirror_case mirror_cascode_w_off_grid {cascode_w 2.002} "cascode_w: 2.002 um is off the 0.005 um grid"
mirror_case mirror_cascode_w_text {cascode_w wide} "cascode_w: 'wide' is not a number"
mirror_case mirror_fingers_zero {fingers 0} "fingers: '0' is not a whole number"
mirror_case mirror_fingers_disagree {fingers 2} "fingers: the pattern gives B 4 fingers, fingers is 2"

# MIRROR PATTERN
mirror_case mirror_pattern_letter {pattern "DBBCCaaEED/DEEaaCCBBD"} "pattern: unknown letter 'a'"
mirror_case mirror_pattern_skewed {pattern "DBBCCAAEED/DBBAACCEED"} "pattern: A and B do not share a centroid"
mirror_case mirror_pattern_orientation {fingers 2 pattern "B ADA B" legs {A IN B OUT} cascode_pattern "DBD DAAD DBD"} "pattern: the fingers of A do not split evenly"
mirror_case mirror_pattern_shared_drain {fingers 2 pattern "DABDBAD" legs {A IN B OUT} cascode_pattern "DBD DAAD DBD"} "pattern: A and B would share a drain strip"

# CASCODE PATTERN
mirror_case mirror_cascode_rows {cascode_pattern "DBBCCEED/DAAAAD"} "cascode_pattern: the cascodes take one row"
mirror_case mirror_cascode_skewed {cascode_pattern "DBBCCEED DAAAAD DBBCCEED"} "cascode_pattern: A and B do not share a centroid"
mirror_case mirror_cascode_fingers {cascode_pattern "DBBCCEED DAAD DEECCBBD"} "cascode_pattern: the pattern gives A 2 fingers, fingers is 4"
mirror_case mirror_cascode_letter {cascode_pattern "DBBCCEED DAAAAD DEECCbbD"} "cascode_pattern: unknown letter 'b'"
mirror_case mirror_cascode_joins_legs {cascode_pattern "DBBCCAAEED DEEAACCBBD"} "cascode_pattern: \"DBBCCAAEED\" joins the legs OUT and IN on one diffusion"
mirror_case mirror_cascode_dummies_alone {cascode_pattern "DBBCCEED DAAAAD DEECCBBD DD"} "cascode_pattern: \"DD\" holds only dummies"
mirror_case mirror_cascode_missing {cascode_pattern "DBBCCD DAAAAD DCCBBD"} "cascode_pattern: DBBCCD DAAAAD DCCBBD has no E, which legs names"

# LEGS AND NETS
mirror_case mirror_legs_odd {legs {A IN B}} "legs: 'A IN B' is not a list of letters and their nets"
mirror_case mirror_legs_empty {legs {}} "legs: '' is not a list of letters and their nets"
mirror_case mirror_legs_lower {legs {a IN B OUT C OUT E OUT}} "legs: 'a' is not a device letter"
mirror_case mirror_legs_dummy {legs {A IN B OUT C OUT E OUT D OUT}} "legs: 'D' is not a device letter"
mirror_case mirror_legs_short {legs {A IN B OUT C OUT}} "legs: no leg for E of the pattern"
mirror_case mirror_legs_unused {legs {A IN B OUT C OUT E OUT F OUT}} "pattern: DBBCCAAEED/DEEAACCBBD has no F, which legs names"
mirror_case mirror_legs_one {legs {A IN B IN C IN E IN}} "legs: a mirror needs an output leg besides the input IN"
mirror_case mirror_leg_on_source {legs {A IN B VDD C VDD E VDD}} "legs: the leg VDD is the source or the cascode gate"
mirror_case mirror_leg_on_cascode_gate {legs {A IN B VC C VC E VC}} "legs: the leg VC is the source or the cascode gate"
mirror_case mirror_leg_own_name {legs {A IN B mid_IN C mid_IN E mid_IN}} "legs: mid_IN is the generator's own name"
mirror_case mirror_input_unknown {input REF} "input: REF is not one of the legs (IN, OUT)"
mirror_case mirror_cascode_gate_on_source {cascode_gate VDD} "cascode_gate: VDD is also the source"
mirror_case mirror_source_empty {source ""} "source: the net name is empty"
mirror_case mirror_key_missing {-unset cascode_gate} "cascode_gate: missing"

# RING
mirror_case mirror_ring_unknown {ring nwell} "ring: 'nwell' is not ptap, ntap or none"
mirror_case mirror_ring_ntap_nmos {device hv_nmos source VSS ring ntap ring_net VSS} "ring: an ntap ring would put its NWell over the hv_nmos rows"
mirror_case mirror_ring_ntap_off_source {ring_net VSS} "ring_net: an ntap ring shares the NWell of the hv_pmos rows"

# Misspelt keys and empty nets
mirror_case mirror_key_misspelt {cascode_gat VC} "cascode_gat: not a parameter of mirror_array"
mirror_case mirror_input_empty {input ""} "input: the net name is empty"
mirror_case mirror_leg_empty {legs {A IN B "" C OUT E OUT}} "legs: the net of B is empty"
