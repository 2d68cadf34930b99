# R_LARGE folded into its 40 segments of 38.505 um, which gives a nearly square block.
source [file join $root analysis sizing.tcl]
set rlarge [dict get $sizing rlarge]

set resistor [dict merge [achlay::resistor_defaults] [dict create \
    kind rhigh \
    width [dict get $rlarge width] \
    squares [dict get $rlarge squares] \
    segments [dict get $rlarge segments] \
    dummies 1 \
    dummy_tie ring \
    ends {A B} \
    ring ptap \
    ring_net VSS]]

foreach pin [achlay::resistor_draw $resistor] {
    achlay::pin {*}$pin
}
