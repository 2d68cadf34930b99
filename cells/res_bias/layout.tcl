# The beta-multiplier resistor folded into its 16 segments of 15.175 um.
source [file join $root analysis sizing.tcl]
set core [dict get $sizing core]

set resistor [dict merge [achlay::resistor_defaults] [dict create \
    kind rppd \
    width [dict get $core width] \
    squares [dict get $core squares] \
    segments [dict get $core segments] \
    dummies 1 \
    dummy_tie ring \
    ends {A B} \
    ring ptap \
    ring_net VSS]]

foreach pin [achlay::resistor_draw $resistor] {
    achlay::pin {*}$pin
}
