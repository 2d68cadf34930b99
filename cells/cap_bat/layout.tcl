# Six fingers of 10/3.75 um in one row give 1.0 pF at tt with the gate 2 V
# below the well. One row keeps the NWell small, because in the N half its
# junction loads X_N.
set cap [dict merge [achlay::moscap_defaults] {
    device hv_pmos
    w 10.0
    l 3.75
    fingers 6
    rows 1
    gate G
    bulk W
    ring ptap
    ring_net VSS
}]

foreach pin [achlay::moscap_draw $cap] {
    achlay::pin {*}$pin
}
