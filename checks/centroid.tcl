# Centroid and source-drain orientation of matched devices, from Magic's extraction of the built GDS

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval centroid {
    # Every drawn edge sits on the 5 nm grid, so a common-centroid drawing gives
    # equal centroids exactly. One grid step of offset is a finding. It is under
    # a hundredth of the shortest finger pitch we can draw (0.8 um at L = 0.4 um).
    variable tolerance_nm 5.0
    # in a set given by drain nets, a gate on these nets, or on its own source, is a dummy
    variable rails {VDD VSS}
    variable diffusion_types ndiff,pdiff,hvndiff,hvpdiff,ndc,pdc,hvndc,hvpdc
    variable gate_types nfet,pfet,hvnfet,hvpfet
    variable mos_models {^sg13_(hv|lv)_[np]mos$}
    variable sets [dict create]
    variable marked [dict create]
}

proc centroid::setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# MATCHED SETS

proc centroid::add_set {cell args} {
    variable sets
    if {[llength $args] < 2} {
        error "matched $cell: a set needs two drain nets or more, got '[join $args]'"
    }
    if {[llength [lsort -unique $args]] != [llength $args]} {
        error "matched $cell: a net appears twice in '[join $args]'"
    }
    if {[dict exists $sets $cell]} {
        foreach earlier [dict get $sets $cell] {
            foreach net $args {
                if {$net in $earlier} {
                    error "matched $cell: $net is in two sets"
                }
            }
        }
    }
    dict lappend sets $cell $args
    return
}

proc centroid::add_marked {cell args} {
    variable marked
    if {[llength $args] == 0} {
        error "marked $cell: no set named"
    }
    set names [expr {[dict exists $marked $cell] ? [dict get $marked $cell] : {}}]
    foreach name $args {
        if {![regexp {^\w+$} $name]} {
            error "marked $cell: '$name' is not a set name (letters, digits and _)"
        }
        if {$name in $names} {
            error "marked $cell: $name is named twice"
        }
        lappend names $name
    }
    dict set marked $cell $names
    return
}

proc centroid::read_matched {path} {
    variable sets
    variable marked
    set sets [dict create]
    set marked [dict create]
    if {![file readable $path]} {
        error "matched: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    interp alias $reader matched {} centroid::add_set
    interp alias $reader marked {} centroid::add_marked
    set status [catch {$reader eval $text} message]
    interp delete $reader
    if {$status} {
        error "matched: $path: $message"
    }
    if {[dict size $sets] + [dict size $marked] == 0} {
        error "matched: $path lists no set"
    }
    return [lsort -unique [concat [dict keys $sets] [dict keys $marked]]]
}

# SETS THE CELL CARRIES
# The layout script leaves each set in a property matched_SET of the cell,
# and the check reads it from the .mag that the build saves beside the GDS.
# A GDS text can't carry it, because Magic writes a label only on drawn paint
# of its layer, where the label then names a net for Magic and the kit's LVS.

proc centroid::cell_properties {path} {
    if {![file exists $path]} {
        error "no Magic view at $path, which carries the matched sets"
    }
    if {[catch {open $path} handle]} {
        error "cannot read $path: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }
    if {"<< end >>" ni $lines} {
        error "$path is cut short (no << end >> line)"
    }
    set properties [dict create]
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\w+) >>$} $line -> section]} {
            continue
        }
        if {$section eq "properties" && [regexp {^string (\S+) (.*)$} $line -> key value]} {
            dict set properties $key $value
        }
    }
    return $properties
}

# A set is a dict: gate NET devices {DRAIN SOURCE DRAIN SOURCE ...}
proc centroid::marked_spec {value} {
    if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {devices gate}} {
        error "'$value' is not a dict of gate and devices"
    }
    set gate [dict get $value gate]
    set devices [dict get $value devices]
    if {![regexp {^\S+$} $gate]} {
        error "the gate '$gate' is not one net"
    }
    if {[catch {llength $devices} count] || $count % 2} {
        error "devices '$devices' is not a list of drains, each with its source"
    }
    if {$count < 4} {
        error "a set needs two devices or more, got '$devices'"
    }
    set drains {}
    foreach {drain source} $devices {
        foreach net [list $drain $source] {
            if {![regexp {^\S+$} $net]} {
                error "'$net' is not one net"
            }
        }
        if {$drain in $drains} {
            error "$drain drains two devices"
        }
        if {$drain eq $source} {
            error "$drain is its own source"
        }
        if {$source eq $gate} {
            error "the source of $drain is the gate $gate"
        }
        lappend drains $drain
    }
    return [dict create gate $gate devices $devices]
}

# Sets the cell carries, in the order the list names them. A listed set the
# cell lacks, one it carries unlisted and a garbled one are findings.
proc centroid::marked_sets {cell path} {
    variable marked
    set properties [cell_properties $path]
    set listed [dict get $marked $cell]
    dict for {key value} $properties {
        if {[regexp {^matched_(.+)$} $key -> name] && $name ni $listed} {
            finding $cell "carries the matched set $name, which the list of matched sets does not name"
        }
    }
    set specs [dict create]
    foreach name $listed {
        if {![dict exists $properties matched_$name]} {
            finding $cell "$name: the cell carries no property matched_$name"
            continue
        }
        if {[catch {marked_spec [dict get $properties matched_$name]} spec]} {
            finding $cell "$name: the property matched_$name is garbled: $spec"
            continue
        }
        dict set specs $name $spec
    }
    return $specs
}

# GDS RECORDS

# Magic reads a cut or garbled stream without raising an error, so the record
# chain is walked first: HEADER at the start, ENDLIB at the end, only zero
# padding after it.
proc centroid::gds_structures {path} {
    if {![file exists $path]} {
        error "no layout at $path"
    }
    if {[catch {open $path rb} handle]} {
        error "cannot read $path: $handle"
    }
    set data [read $handle]
    close $handle
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }
    set position 0
    set names {}
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$position == 0 && $type != 0} {
            error "$path is not GDS (it does not start with a HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            error "$path is garbled (a record of $length bytes at byte $position)"
        }
        if {$position + $length > $size} {
            error "$path is cut short (the record at byte $position runs past the end)"
        }
        if {$type == 6} {
            lappend names [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] \0]
        }
        incr position $length
        if {$type == 4} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "$path is cut short (no ENDLIB record)"
    }
    if {[string trimleft [string range $data $position end] \0] ne ""} {
        error "$path holds data after its ENDLIB record"
    }
    return $names
}

# EXTRACTION

proc centroid::node_at {types x y} {
    box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
    select clear
    select area $types
    set nodes [getnode]
    select clear
    return $nodes
}

proc centroid::root_of {parents name} {
    while {[dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

# Every name of a node (its node or substrate line and the labels of its
# equiv lines), mapped to the name that the device lines use
proc centroid::aliases {lines} {
    set parents [dict create]
    set primary [dict create]
    set pairs {}
    foreach line $lines {
        if {![regexp {^(node|substrate|equiv) } $line]} {
            continue
        }
        if {[catch {lrange $line 0 2} fields]} {
            error "cannot read the line '$line'"
        }
        if {[lindex $fields 0] ne "equiv"} {
            dict set parents [lindex $fields 1] [lindex $fields 1]
            dict set primary [lindex $fields 1] 1
        } else {
            lappend pairs {*}[lrange $fields 1 2]
        }
    }
    foreach {first second} $pairs {
        foreach name [list $first $second] {
            if {![dict exists $parents $name]} {
                dict set parents $name $name
            }
        }
        set root_first [root_of $parents $first]
        set root_second [root_of $parents $second]
        if {$root_first eq $root_second} {
            continue
        }
        if {[dict exists $primary $root_second]} {
            lassign [list $root_second $root_first] root_first root_second
        }
        dict set parents $root_second $root_first
    }
    set result [dict create]
    foreach name [dict keys $parents] {
        dict set result $name [root_of $parents $name]
    }
    return $result
}

proc centroid::canonical {aliases names} {
    return [lmap name $names {expr {[dict exists $aliases $name] ? [dict get $aliases $name] : $name}}]
}

# Reads the MOS devices of a flat .ext file and finds, in the loaded layout,
# which of the two diffusion nodes lies left of each gate. getnode may name a
# node by another of its labels than the .ext does, so both go through the
# node's aliases.
proc centroid::devices {ext} {
    variable mos_models
    variable diffusion_types
    variable gate_types
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle
    set aliases [aliases $lines]

    set unit ""
    set devices {}
    foreach line $lines {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> lscale]} {
            set unit [expr {$lscale * 10.0}]
            continue
        }
        if {[string match "use *" $line]} {
            error "[file tail $ext] still holds a subcell after flattening"
        }
        if {![string match "device *" $line]} {
            continue
        }
        if {[catch {lrange $line 0 end} fields]} {
            error "cannot read the device line '$line'"
        }
        set model [lindex $fields 2]
        if {![regexp $mos_models $model]} {
            continue
        }
        if {[lindex $fields 1] ne "msubckt"} {
            error "$model is extracted as [lindex $fields 1], not msubckt"
        }
        lassign [lrange $fields 3 4] x y
        set rest [lrange $fields 7 end]
        set params [dict create]
        while {[llength $rest] && [regexp {^(\w+)=(.*)$} [lindex $rest 0] -> key value]} {
            dict set params $key $value
            set rest [lrange $rest 1 end]
        }
        if {[llength $rest] != 10} {
            error "$model at $x $y has [expr {([llength $rest] - 4) / 3}] diffusion terminals, not two"
        }
        lassign $rest substrate gate - - first - - second - -
        lassign [canonical $aliases [list $substrate $gate $first $second]] substrate gate first second
        if {![dict exists $params l] || ![dict exists $params w]} {
            error "$model at $x $y carries no l and w"
        }
        set l [dict get $params l]
        set w [dict get $params w]

        # the gate must be an l by w box with one diffusion node on each side
        set middle [expr {$y + $w / 2}]
        set left [canonical $aliases [node_at $diffusion_types [expr {$x - 1}] $middle]]
        set right [canonical $aliases [node_at $diffusion_types [expr {$x + $l}] $middle]]
        set low [canonical $aliases [node_at $gate_types $x $y]]
        set high [canonical $aliases [node_at $gate_types [expr {$x + $l - 1}] [expr {$y + $w - 1}]]]
        if {$gate ni $low || $gate ni $high || [llength $left] != 1 || [llength $right] != 1
                || [lsort [list $left $right]] ne [lsort [list $first $second]]} {
            error "cannot place the $model gate at $x $y (gate $gate, terminals $first and $second, found $left left and $right right)"
        }
        lappend devices [dict create model $model x $x y $y l $l w $w gate $gate substrate $substrate left $left right $right]
    }
    if {$unit eq ""} {
        error "[file tail $ext] has no scale line"
    }
    return [list $unit $devices $aliases]
}

# The node that a net of a marked set names: a label of the top cell, or one
# of a subcell, which flattening turns into INSTANCE.NAME
proc centroid::node_named {aliases net} {
    set nodes {}
    dict for {name node} $aliases {
        set tail [string range $name end-[string length $net] end]
        if {($name eq $net || $tail eq ".$net" || $tail eq "/$net") && $node ni $nodes} {
            lappend nodes $node
        }
    }
    if {[llength $nodes] == 0} {
        error "no node is named $net"
    }
    if {[llength $nodes] > 1} {
        error "$net names [llength $nodes] nodes ([join $nodes {, }])"
    }
    return [lindex $nodes 0]
}

# Series gates of one finger share an unlabelled diffusion node that nothing
# else touches. Each finger becomes one unit with its two outer nodes.
proc centroid::fingers {devices} {
    set uses [dict create]
    set index 0
    foreach device $devices {
        foreach role {left right gate substrate} {
            dict lappend uses [dict get $device $role] [list $index $role]
        }
        incr index
    }

    set next [dict create]
    set previous [dict create]
    set index 0
    foreach device $devices {
        set node [dict get $device right]
        if {[string match {*#} $node] && [llength [dict get $uses $node]] == 2} {
            foreach use [dict get $uses $node] {
                lassign $use other role
                if {$role ne "left"} {
                    continue
                }
                set neighbour [lindex $devices $other]
                if {[dict get $neighbour gate] eq [dict get $device gate]
                        && [dict get $neighbour y] == [dict get $device y]
                        && [dict get $neighbour w] == [dict get $device w]} {
                    dict set next $index $other
                    dict set previous $other $index
                }
            }
        }
        incr index
    }

    set result {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        if {[dict exists $previous $index]} {
            continue
        }
        set members [list $index]
        set current $index
        while {[dict exists $next $current]} {
            set current [dict get $next $current]
            lappend members $current
        }
        # centres in half units, weighted by gate area
        set area 0
        set moment_x 0
        set moment_y 0
        set sizes {}
        foreach member $members {
            set device [lindex $devices $member]
            dict with device {
                set gate_area [expr {$l * $w}]
                incr area $gate_area
                incr moment_x [expr {$gate_area * (2 * $x + $l)}]
                incr moment_y [expr {$gate_area * (2 * $y + $w)}]
                lappend sizes [list $l $w]
            }
        }
        set first [lindex $devices [lindex $members 0]]
        set last [lindex $devices [lindex $members end]]
        lappend result [dict create gate [dict get $first gate] left [dict get $first left] \
            right [dict get $last right] area $area moment_x $moment_x moment_y $moment_y \
            sizes $sizes x [dict get $first x] y [dict get $first y]]
    }
    return $result
}

# FINDINGS

proc centroid::finding {cell text} {
    upvar #0 centroid::found found
    lappend found "$cell $text"
    puts "finding: $cell $text"
}

proc centroid::um {value unit} {
    return [format %.3f [expr {$value * $unit / 1000.0}]]
}

proc centroid::place {finger unit} {
    return "[um [dict get $finger x] $unit] [um [dict get $finger y] $unit] um"
}

# Gate sizes, centroid and orientation of the devices of one set, in the
# order given. units holds one entry a finger for each device: gate area,
# moments, source side, gate sizes and place.
proc centroid::compare {cell prefix order units unit} {
    variable tolerance_nm
    set reference ""
    foreach net $order {
        if {![dict exists $units $net]} {
            finding $cell "$prefix$net: no finger of the set drains into it"
            continue
        }
        set area 0
        set moment_x 0
        set moment_y 0
        set source_left 0
        set source_right 0
        foreach entry [dict get $units $net] {
            lassign $entry unit_area unit_x unit_y side sizes place
            incr area $unit_area
            incr moment_x $unit_x
            incr moment_y $unit_y
            incr $side
            if {$reference eq ""} {
                set reference [list $net $sizes $place]
            } elseif {$sizes ne [lindex $reference 1]} {
                finding $cell "$prefix$net: the finger at $place has gates (l w, in [format %g $unit] nm units) $sizes, [lindex $reference 0] at [lindex $reference 2] has [lindex $reference 1]"
            }
        }
        set count [expr {$source_left + $source_right}]
        set centre_x [expr {$moment_x / (2.0 * $area)}]
        set centre_y [expr {$moment_y / (2.0 * $area)}]
        set summary "$prefix$net: $count fingers, $source_left with the source on the left and $source_right on the right"
        if {![info exists base]} {
            set base [list $net $area $moment_x $moment_y $centre_x $centre_y]
            puts "$cell $summary, centroid [um $centre_x $unit] [um $centre_y $unit] um"
        } else {
            lassign $base base_net base_area base_x base_y base_centre_x base_centre_y
            set offset_x [expr {($centre_x - $base_centre_x) * $unit}]
            set offset_y [expr {($centre_y - $base_centre_y) * $unit}]
            puts "$cell $summary, centroid off $base_net by [format %.2f $offset_x] nm in x and [format %.2f $offset_y] nm in y"
            # exact test on integers: |cx - cx0| >= tolerance
            set limit [expr {$tolerance_nm * 2.0 * $area * $base_area}]
            set cross_x [expr {abs($moment_x * $base_area - $base_x * $area) * $unit}]
            set cross_y [expr {abs($moment_y * $base_area - $base_y * $area) * $unit}]
            if {$cross_x >= $limit || $cross_y >= $limit} {
                finding $cell "$prefix$net: centroid off $base_net by [format %.2f $offset_x] nm in x and [format %.2f $offset_y] nm in y (tolerance below $tolerance_nm nm)"
            }
        }
        if {$source_left != $source_right} {
            finding $cell "$prefix$net: the source is on the left in $source_left and on the right in $source_right of $count fingers"
        }
    }
}

proc centroid::entry {finger side unit} {
    dict with finger {
        return [list $area $moment_x $moment_y $side $sizes [place $finger $unit]]
    }
}

# A set given by drain nets: the finger's other side is its source.
proc centroid::check_set {cell nets fingers unit} {
    variable rails
    set units [dict create]
    foreach finger $fingers {
        dict with finger {
            if {$gate in $rails || $gate eq $left || $gate eq $right} {
                continue
            }
            if {$left in $nets && $right in $nets} {
                finding $cell "$left: the finger at [place $finger $unit] joins $left and $right"
                continue
            }
            if {$right in $nets} {
                dict lappend units $right [entry $finger source_left $unit]
            } elseif {$left in $nets} {
                dict lappend units $left [entry $finger source_right $unit]
            }
        }
    }
    compare $cell "" $nets $units $unit
}

# A set the cell carries: a finger on the set's gate whose sides are the
# drain and source of one device belongs to it. Dummies sit on other gates or
# are shorted, and a diode's drain may be the gate.
proc centroid::check_marked {cell name spec fingers unit aliases} {
    set gate_net [dict get $spec gate]
    set gate_node [node_named $aliases $gate_net]
    set ends [dict create]
    set drain_nodes {}
    foreach {drain source} [dict get $spec devices] {
        set drain_node [node_named $aliases $drain]
        if {$drain_node in $drain_nodes} {
            error "$drain and another drain of the set are one node ($drain_node)"
        }
        lappend drain_nodes $drain_node
        dict set ends $drain [list $drain_node [node_named $aliases $source]]
    }

    set units [dict create]
    foreach finger $fingers {
        set left [dict get $finger left]
        set right [dict get $finger right]
        if {[dict get $finger gate] ne $gate_node || $left eq $right} {
            continue
        }
        set owner ""
        dict for {drain nodes} $ends {
            lassign $nodes drain_node source_node
            if {$left eq $source_node && $right eq $drain_node} {
                set owner $drain
                set side source_left
            } elseif {$left eq $drain_node && $right eq $source_node} {
                set owner $drain
                set side source_right
            }
        }
        if {$owner ne ""} {
            dict lappend units $owner [entry $finger $side $unit]
        } elseif {$left in $drain_nodes || $right in $drain_nodes} {
            finding $cell "$name: the finger at [place $finger $unit] on the gate $gate_net joins $left and $right, which are no device of the set"
        }
    }
    compare $cell "$name " [dict keys [dict get $spec devices]] $units $unit
}

proc centroid::check_cell {cell gds_folder mag_folder work} {
    variable sets
    variable marked
    if {![dict exists $sets $cell] && ![dict exists $marked $cell]} {
        finding $cell "has no matched set listed"
        return
    }
    set drain_sets [expr {[dict exists $sets $cell] ? [dict get $sets $cell] : {}}]
    set specs [dict create]
    if {[dict exists $marked $cell]} {
        set specs [marked_sets $cell [file join $mag_folder $cell.mag]]
    }
    if {[llength $drain_sets] == 0 && [dict size $specs] == 0} {
        return
    }

    set path [file join $gds_folder $cell.gds]
    set names [gds_structures $path]
    if {$cell ni $names} {
        error "$path holds no cell $cell (it holds [join $names {, }])"
    }
    gds read $path
    if {[cellname list exists $cell] eq "0"} {
        error "Magic read no cell $cell from $path"
    }
    load $cell
    # Subcell labels are kept (as INSTANCE.NAME), because a marked set may
    # name nets that only a subcell labels.
    set flat ${cell}_centroid_flat
    flatten $flat
    load $flat
    set here [pwd]
    cd $work
    file delete -force $flat.ext
    extract all
    cd $here
    set ext [file join $work $flat.ext]
    if {![file exists $ext]} {
        error "Magic wrote no extraction of $cell"
    }
    lassign [devices $ext] unit devices aliases
    set fingers [fingers $devices]
    foreach nets $drain_sets {
        check_set $cell $nets $fingers $unit
    }
    dict for {name spec} $specs {
        if {[catch {check_marked $cell $name $spec $fingers $unit $aliases} message]} {
            finding $cell "$name: cannot be checked: $message"
        }
    }
}

# RUN

set centroid::found {}
set status [catch {
    drc off
    set matched [centroid::setting CENTROID_MATCHED [file join $root checks matched.tcl]]
    set gds_folder [file normalize [centroid::setting CENTROID_GDS [file join $root build gds]]]
    set mag_folder [file normalize [centroid::setting CENTROID_MAG [file join $root build mag]]]
    set work [file normalize [centroid::setting CENTROID_WORK [file join $root build centroid]]]
    file mkdir $work
    set listed [centroid::read_matched $matched]
    set cells [lsort -unique [centroid::setting CENTROID_CELLS $listed]]
    foreach cell $cells {
        set before [llength $centroid::found]
        if {[catch {centroid::check_cell $cell $gds_folder $mag_folder $work} message]} {
            centroid::finding $cell "cannot be checked: $message"
        }
        set count [expr {[llength $centroid::found] - $before}]
        puts [expr {$count ? "$cell: $count findings" : "$cell: pass"}]
    }
} message]

if {$status} {
    puts "centroid: cannot run: $message"
    exit 2
}
puts "centroid: [llength $cells] cells, [llength $centroid::found] findings"
exit [expr {[llength $centroid::found] > 0}]
