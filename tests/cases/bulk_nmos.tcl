# bulk_case NAME OVERRIDES EXPECT: as case in tests/run.tcl, for the
# bulk-drive NMOS generator, whose check case does not know yet.
proc bulk_case {name overrides expect} {
    set params [achlay::bulk_nmos_defaults]
    if {[lindex $overrides 0] eq "-unset"} {
        dict unset params [lindex $overrides 1]
    } else {
        set params [dict merge $params $overrides]
    }
    if {$expect eq "ok"} {
        test $name [list achlay::bulk_nmos_check $params]
    } else {
        test $name [list fails $expect [list achlay::bulk_nmos_check $params]]
    }
}

# BULK NMOS: DEFAULTS AND SIZES
bulk_case bulk_defaults {} ok
bulk_case bulk_follower_pair {w 3.5 l 2.0 fingers 4 pattern "DBBD DAAAAD DBBD" source OUT drains {A DF B DR} wells {A IN B OUT} isolations {A ISO B ISOR}} ok
bulk_case bulk_w_least {w 0.3} ok
bulk_case bulk_w_below {w 0.295} "w: 0.295 um a finger is outside the hv_nmos model range"
bulk_case bulk_w_above {w 10.005} "w: 10.005 um a finger is outside"
bulk_case bulk_l_least {l 0.45} ok
bulk_case bulk_l_below {l 0.445} "l: 0.445 um is outside the hv_nmos model range"
bulk_case bulk_w_off_grid {w 1.002} "w: 1.002 um is off the 0.005 um grid"
bulk_case bulk_w_not_number {w wide} "w: 'wide' is not a number"
bulk_case bulk_fingers_zero {fingers 0} "fingers: '0' is not a whole number"
bulk_case bulk_key_missing {-unset isolations} "isolations: missing"

# BULK NMOS: DRAIN BUS GAP
bulk_case bulk_bus_gap_least {bus_gap 0.30} ok
bulk_case bulk_bus_gap_wide {bus_gap 2.0} ok
bulk_case bulk_bus_gap_below {bus_gap 0.295} "bus_gap: 0.295 um is under the 0.30 um the drain buses are drawn for"
bulk_case bulk_bus_gap_off_grid {bus_gap 0.303} "bus_gap: 0.303 um is off the 0.005 um grid"
bulk_case bulk_bus_gap_not_number {bus_gap wide} "bus_gap: 'wide' is not a number"
bulk_case bulk_bus_gap_missing {-unset bus_gap} "bus_gap: missing"

# BULK NMOS: PATTERN AND DRAINS
bulk_case bulk_unknown_letter {pattern "DAxAD"} "pattern: unknown letter 'x'"
bulk_case bulk_off_centroid {pattern "AABB" drains {A DA B DB} wells {} isolations {A ISO B ISO}} "pattern: A and B do not share a centroid"
bulk_case bulk_dummies_only {pattern "DAAD DD" fingers 2} "pattern: \"DD\" holds only dummies, so its p-well has no net"
bulk_case bulk_drain_missing {pattern "ABBA" drains {A DA} wells {} isolations {A ISO B ISO}} "drains: no drain net for B"

# BULK NMOS: P-WELLS
bulk_case bulk_wells_garbled {wells {A}} "wells: 'A' is not a list of letters and nets"
bulk_case bulk_wells_stranger {wells {A IN C OUT}} "wells: C is not a device of the pattern"
bulk_case bulk_wells_empty {wells {A ""}} "wells: the net of A is empty"
bulk_case bulk_well_on_gate {wells {A G}} "wells: the p-well of A is on the gate net G"
bulk_case bulk_wells_mixed {pattern "DABBAD" drains {A DA B DB} wells {A IN B OUT} isolations {A ISO B ISO}} "wells: \"DABBAD\" mixes IN and OUT on one diffusion"
bulk_case bulk_well_on_source {wells {}} ok
bulk_case bulk_two_tracks_least {w 0.9 pattern "DBD DAAD DBD" drains {A DA B DB} wells {A W1 B W2} isolations {A ISO B ISO}} ok
bulk_case bulk_two_tracks_narrow {w 0.895 pattern "DBD DAAD DBD" drains {A DA B DB} wells {A W1 B W2} isolations {A ISO B ISO}} "wells: 2 p-well nets besides the source need w of at least 0.90 um"

# BULK NMOS: ISOLATION
bulk_case bulk_isolations_garbled {isolations {A ISO B}} "isolations: 'A ISO B' is not a list of letters and nets"
bulk_case bulk_isolation_missing {pattern "DBD DAAD DBD" drains {A DA B DB} wells {} isolations {A ISO}} "isolations: no net for B"
bulk_case bulk_isolations_mixed {pattern "DABBAD" drains {A DA B DB} wells {} isolations {A ISO B ISOR}} "isolations: \"DABBAD\" mixes ISO and ISOR on one diffusion"
bulk_case bulk_isolation_on_well {isolations {A WELL}} "isolations: A has its isolation on its own p-well net WELL"
bulk_case bulk_isolation_on_source {isolations {A SOURCE}} "isolations: A has its isolation on SOURCE, which is the source or gate"
bulk_case bulk_isolation_on_gate {isolations {A G}} "isolations: A has its isolation on G, which is the source or gate"
bulk_case bulk_isolation_on_drain {isolations {A DRAIN}} "isolations: A has its isolation on the drain net DRAIN"
bulk_case bulk_isolation_on_ptap {isolations {A VSS}} "isolations: A has its isolation on VSS, the p-tap ring's net"
bulk_case bulk_isolation_on_ntap {ring ntap ring_net VDD isolations {A VDD}} ok

# BULK NMOS: GUARD RING
bulk_case bulk_ring_ntap {ring ntap} ok
bulk_case bulk_ring_none {ring none} "ring: 'none' is not ptap or ntap"

# Misspelt keys and empty nets
bulk_case bulk_key_misspelt {isolation {A ISO}} "isolation: not a parameter of bulk_nmos"
bulk_case bulk_isolation_empty {isolations {A ""}} "isolations: the net of A is empty"
bulk_case bulk_gate_empty {gate ""} "gate: the net name is empty"
