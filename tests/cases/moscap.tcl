# moscap_case NAME OVERRIDES EXPECT, as case in tests/run.tcl for the MOS capacitor
# EXPECT is "ok" or the start of the error message.

proc moscap_case {name overrides expect} {
    claim $name
    set params [achlay::moscap_defaults]
    if {[lindex $overrides 0] eq "-unset"} {
        dict unset params [lindex $overrides 1]
    } else {
        set params [dict merge $params $overrides]
    }
    set status [catch {achlay::moscap_check $params} message]
    set got [expr {$status ? "error: $message" : "ok"}]
    if {$expect eq "ok"} {
        set good [expr {$status == 0}]
    } else {
        set good [expr {$status == 1 && [string first $expect $message] == 0}]
    }
    record $name $good $got $expect
}

# DEFAULTS AND THE CELLS THAT USE THEM
moscap_case moscap_defaults {} ok
moscap_case moscap_cap_bat {device hv_pmos w 10.0 l 7.5 fingers 6 rows 2 gate G bulk W ring ptap ring_net VSS} ok
moscap_case moscap_ntap_ring {ring ntap ring_net VDD} ok
moscap_case moscap_nmos {device hv_nmos bulk VSS ring_net VSS} ok
moscap_case moscap_one_row {fingers 6 rows 1} ok
moscap_case moscap_one_finger_a_row {fingers 4 rows 4} ok

# SIZES
moscap_case moscap_w_least {w 0.3} ok
moscap_case moscap_w_below {w 0.295} "w: 0.295 um a finger is outside the hv_pmos model range"
moscap_case moscap_w_most {w 10.0} ok
moscap_case moscap_w_above {w 10.005} "w: 10.005 um a finger is outside"
moscap_case moscap_pmos_l_least {l 0.40} ok
moscap_case moscap_pmos_l_below {l 0.395} "l: 0.395 um is outside the hv_pmos model range"
moscap_case moscap_l_most {l 10.0} ok
moscap_case moscap_l_above {l 10.005} "l: 10.005 um is outside"
moscap_case moscap_nmos_l_least {device hv_nmos bulk VSS l 0.45} ok
moscap_case moscap_nmos_l_below {device hv_nmos bulk VSS l 0.445} "l: 0.445 um is outside the hv_nmos model range"
moscap_case moscap_w_off_grid {w 9.998} "w: 9.998 um is off the 0.005 um grid"
moscap_case moscap_l_off_grid {l 7.502} "l: 7.502 um is off the 0.005 um grid"
moscap_case moscap_w_text {w wide} "w: 'wide' is not a number"
moscap_case moscap_l_empty {l ""} "l: '' is not a number"
moscap_case moscap_device_unknown {device nokit_pmos} "device: 'nokit_pmos' is not hv_nmos or hv_pmos"

# FINGERS AND ROWS
moscap_case moscap_fingers_zero {fingers 0} "fingers: '0' is not a whole number"
moscap_case moscap_fingers_half {fingers 5.5} "fingers: '5.5' is not a whole number"
moscap_case moscap_fingers_odd {fingers 5 rows 1} "fingers: 5 is odd"
moscap_case moscap_rows_zero {rows 0} "rows: '0' is not a whole number"
moscap_case moscap_rows_text {rows two} "rows: 'two' is not a whole number"
moscap_case moscap_rows_uneven {fingers 6 rows 4} "rows: 6 fingers do not split evenly into 4 rows"
moscap_case moscap_rows_more_than_fingers {fingers 2 rows 4} "rows: 2 fingers do not split evenly into 4 rows"

# NETS AND RING
moscap_case moscap_gate_empty {gate ""} "gate: the net name is empty"
moscap_case moscap_bulk_empty {bulk " "} "bulk: the net name is empty"
moscap_case moscap_ring_net_empty {ring_net ""} "ring_net: the net name is empty"
moscap_case moscap_bulk_on_gate {bulk G} "bulk: G is also the gate net"
moscap_case moscap_ring_on_gate {ring_net G} "ring_net: the ring would tie the gate net G"
moscap_case moscap_ring_unknown {ring nwell} "ring: 'nwell' is not ptap or ntap"
moscap_case moscap_ring_none {ring none} "ring: 'none' is not ptap or ntap"
moscap_case moscap_nmos_ntap {device hv_nmos bulk VSS ring ntap} "ring: an hv_nmos capacitor needs a ptap ring"
moscap_case moscap_nmos_bulk_off_ring {device hv_nmos bulk W ring_net VSS} "bulk: an hv_nmos capacitor's bulk is the substrate"
moscap_case moscap_key_missing {-unset bulk} "bulk: missing"

# THE ARRAY IT DRAWS WITH
test moscap_array_pattern {
    set array [achlay::moscap_array [achlay::moscap_defaults]]
    assert {[dict get $array pattern] eq "AAA/AAA"}
    assert {[dict get $array source] eq "W"}
    assert {[dict get $array drains] eq "A W_drains"}
    assert {[dict get $array ring] eq "none"}
}

# Misspelt keys and empty nets
moscap_case moscap_key_misspelt {row 2} "row: not a parameter of moscap"
