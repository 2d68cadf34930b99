# Deliberate test bug for the centroid cases: moves one island of a copy of
# a clean planted layout by PLANT_STEP (direction and nm), stretching the
# bars that cross it so that every net stays connected.

source [file join [file dirname [info script]] plant.tcl]

set status [catch {
    plant_open
    lassign $::env(PLANT_STEP) direction distance
    plant_island
    stretch $direction [expr {$distance / 1000.0}]um
    select clear
    plant_write
} message]
if {$status} {
    puts "error: $message"
    exit 1
}
quit -noprompt
