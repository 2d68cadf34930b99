# Deliberate test bug for the centroid cases: mirrors one island of a copy of
# a clean planted layout left to right, which puts the source of its finger
# on the other side and leaves its gate where it was.

source [file join [file dirname [info script]] plant.tcl]

set status [catch {
    plant_open
    plant_island
    sideways
    select clear
    plant_write
} message]
if {$status} {
    puts "error: $message"
    exit 1
}
quit -noprompt
