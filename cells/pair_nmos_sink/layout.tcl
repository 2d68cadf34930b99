# Two 10 um gates in series on each finger give the 0.5 % current match that
# one 10 um gate can't reach at this current.
set sink [dict merge [achlay::mos_array_defaults] {
    device hv_nmos
    w 5.0
    l 10.0
    stack 2
    fingers 4
    pattern "DABBAD/DBAABD"
    source VSS
    gate G
    drains {A DF B DR}
    bus_gap 2.0
    ring ptap
    ring_net VSS
}]

foreach pin [achlay::mos_array_draw $sink] {
    achlay::pin {*}$pin
}
