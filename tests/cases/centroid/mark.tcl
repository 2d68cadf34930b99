# Deliberate test bug for the centroid cases: sets the property PLANT_PROPERTY
# of a copy of the marked planted layout to PLANT_VALUE, or takes it away
# where PLANT_VALUE is empty.

source [file join [file dirname [info script]] plant.tcl]

set status [catch {
    plant_open
    property $::env(PLANT_PROPERTY) $::env(PLANT_VALUE)
    plant_write
} message]
if {$status} {
    puts "error: $message"
    exit 1
}
quit -noprompt
