# Four units of 2/5 um in the input leg against twelve in the output leg
# (1:3), each output third a letter of its own so that every letter has the
# same finger count. The cascodes run at the units' current density, so both
# nodes under them sit at the same level.
set mirror [dict merge [achlay::mirror_array_defaults] {
    device hv_pmos
    w 2.0
    l 5.0
    fingers 4
    pattern "DBBCCAAEED/DEEAACCBBD"
    cascode_w 2.0
    cascode_l 2.0
    cascode_pattern "DBBCCEED DAAAAD DEECCBBD"
    legs {A IN B OUT C OUT E OUT}
    input IN
    source VDD
    cascode_gate VC
    ring ntap
    ring_net VDD
}]

foreach pin [achlay::mirror_array_draw $mirror] {
    achlay::pin {*}$pin
}

# MATCHED SETS
# checks/centroid.tcl reads each set from a property of the cell: the gate
# its devices share and the drain and source of each device.
set units {}
set cascodes {}
foreach leg [achlay::mirror_array_legs $mirror] {
    set mid [achlay::mirror_array_mid $leg]
    dict set units $mid [dict get $mirror source]
    dict set cascodes $leg $mid
}
property matched_units [list gate [dict get $mirror input] devices $units]
property matched_cascodes [list gate [dict get $mirror cascode_gate] devices $cascodes]
