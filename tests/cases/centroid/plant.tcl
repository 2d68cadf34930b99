# Helpers of the plant scripts, which write deliberate test bugs for the centroid cases

proc plant_setting {name fallback} {
    return [expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $fallback}]
}

# A layout whose sets sit in its properties is read from its .mag, which
# carries them, and any other from its GDS.
proc plant_open {} {
    drc off
    set top [plant_setting PLANT_TOP centroid_clean]
    if {[file extension $::env(PLANT_SOURCE)] eq ".mag"} {
        cd [file dirname $::env(PLANT_SOURCE)]
        load $top
    } else {
        gds read $::env(PLANT_SOURCE)
    }
    load [plant_setting PLANT_EDIT $top]
}

# Selects the island of PLANT_BOX (um) in the edited cell. The box must centre
# on a gate at PLANT_GATE_Y, or the layout has changed under the test.
proc plant_island {} {
    lassign $::env(PLANT_BOX) x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc $::env(PLANT_GATE_Y)
    box values [expr {$xc - 0.01}]um [expr {$yc - 0.01}]um [expr {$xc + 0.01}]um [expr {$yc + 0.01}]um
    select clear
    select area
    if {[lsearch -regexp [lindex [what -list] 0] {(fet|mos)$}] < 0} {
        error "no gate at the centre of $::env(PLANT_BOX)"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area
}

# Only the renamed top cell is saved, so an edited subcell never overwrites
# the clean one that the other plants start from.
proc plant_write {} {
    set top [plant_setting PLANT_TOP centroid_clean]
    load $top
    cellname rename $top $::env(PLANT_CELL)
    cd $::env(PLANT_OUT)
    if {[file extension $::env(PLANT_SOURCE)] eq ".mag"} {
        save $::env(PLANT_CELL)
    }
    select top cell
    gds write [file join $::env(PLANT_OUT) $::env(PLANT_CELL).gds]
}
