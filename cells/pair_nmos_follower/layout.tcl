# The follower's p-well (IN) and isolation (ISO) carry no replica junction,
# because a replica p-well on ISO would land its junction on IN through the
# isolation during an input step. The replica is split around the follower.
set pair [dict merge [achlay::bulk_nmos_defaults] {
    w 3.5
    l 2.0
    fingers 4
    pattern "DBBD DAAAAD DBBD"
    source OUT
    gate G
    drains {A DF B DR}
    wells {A IN B OUT}
    isolations {A ISO B ISOR}
    bus_gap 2.0
    ring ptap
    ring_net VSS
}]

foreach pin [achlay::bulk_nmos_draw $pair] {
    achlay::pin {*}$pin
}
