# Six fingers of 10/7.5 um in two rows give 2.0 pF at tt with the gate 2 V
# below the well: 450 um2 of gate against the 453 um2 of analysis/sizing.tcl.
# Two rows give the NWell a shorter outline than one or three rows, and in
# the N half the well's junction loads X_N.
set cap [dict merge [achlay::moscap_defaults] {
    device hv_pmos
    w 10.0
    l 7.5
    fingers 6
    rows 2
    gate G
    bulk W
    ring ptap
    ring_net VSS
}]

foreach pin [achlay::moscap_draw $cap] {
    achlay::pin {*}$pin
}
