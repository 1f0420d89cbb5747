source [file join [file dirname [info script]] common.tcl]

# unit positions of each group, filled in mirrored pairs about the array's
# centre so that every group has its centroid there
proc shelf::cmim_groups {rows columns groups} {
    set total [expr {$rows * $columns}]
    set owner [lrepeat $total -1]
    set pair 0
    for {set position 0} {$position < $total} {incr position} {
        if {[lindex $owner $position] >= 0} continue
        set group [expr {$pair % $groups}]
        lset owner $position $group
        lset owner [expr {$total - 1 - $position}] $group
        incr pair
    }
    return $owner
}

dict set shelf::defaults cmim_array {name cmim_array unit 5 units 2 groups 2 rows 2 track 0.3}

proc shelf::cmim_array {args} {
    set p [shelf::parameters cmim_array [dict get $shelf::defaults cmim_array] $args]
    dict with p {}

    # parameter checks
    shelf::need_name cmim_array name $name
    foreach key {unit track} {set $key [shelf::need_number cmim_array $key [set $key]]}
    foreach key {units groups rows} {shelf::need_count cmim_array $key [set $key] 1}
    foreach key {units groups rows} {set $key [scan [set $key] %d]}
    shelf::need_minimum cmim_array unit $unit 2.0
    if {$unit > 30.0 + 1e-9} {
        error "cmim_array: unit $unit um is over the 30 um maximum"
    }
    shelf::need_step cmim_array unit $unit 0.01
    shelf::need_minimum cmim_array track $track 0.3
    shelf::need_step cmim_array track $track 0.01
    set total [expr {$units * $groups}]
    if {$total % $rows} {
        error "cmim_array: rows $rows does not divide the $total units"
    }
    if {$groups > 1 && $units % 2} {
        error "cmim_array: units $units is odd, so $groups groups cannot share one centroid"
    }
    set columns [expr {$total / $rows}]
    set owner [shelf::cmim_groups $rows $columns $groups]

    # drop and channel geometry
    # each plate drops into the channel under its row, the top plate through
    # a topvia1 pad at the left and the bottom plate through a metal5 tab at
    # the right, and the channel holds one metal3 track for each port
    set plate [expr {$unit + 1.2}]
    set pitch [expr {$plate + 0.6}]
    set pad [expr {max(0.62, $track)}]
    set tab [expr {max(1.64, $pad + 0.64)}]
    set lug [expr {max(0.5, $track)}]
    # the tab starts at the left edge of the kit's topmetal1 plate, which is
    # never narrower than 1.64 um
    set tab_x [expr {0.6 + $unit / 2.0 - max($unit / 2.0 - 0.2, 0.82)}]
    if {$tab_x + $tab / 2.0 + $pad / 2.0 + 0.6 + $lug > $plate + 1e-9 || $tab_x + $tab > 0.6 + $unit + 1e-9} {
        error "cmim_array: track $track um does not fit beside a $unit um unit"
    }
    set tracks [expr {2 * $groups}]
    set track_pitch [expr {$track + 0.5}]
    set band [expr {$plate + 0.6 + $pad + $tracks * $track_pitch + 0.5}]
    set width [expr {$columns * $pitch - 0.6}]

    # one unit from the kit generator, placed as instances and flattened
    # guard stays 0, because a guard ring makes the kit draw a cap_rfcmim
    load ${name}_unit
    magic::box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $unit l $unit nx 1 ny 1 guard 0 doports 0]]
    load ${name}_placed
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cx [shelf::snap [expr {$column * $pitch + $plate / 2.0}]]
            set cy [shelf::snap [expr {-$row * $band - $plate / 2.0}]]
            getcell ${name}_unit child 0 0 parent ${cx}um ${cy}um
        }
    }
    flatten $name
    load $name
    foreach cell [list ${name}_unit ${name}_placed] {cellname delete $cell}

    # drops, with their via4 areas kept for the stubs
    # magic cuts vias from a contact area only where the area holds the cut
    # and its border, so topvia1 areas are at least 0.62 um and the via3 and
    # via4 areas sit 0.05 um inside their metals
    set stubs {}
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [expr {-$row * $band - $plate}]
        set pad_y [expr {$bottom - 0.6 - $pad / 2.0}]
        set pad_y1 [expr {$pad_y - $pad / 2.0}]
        set pad_y2 [expr {$pad_y + $pad / 2.0}]
        for {set column 0} {$column < $columns} {incr column} {
            set group [expr {[lindex $owner [expr {$row * $columns + $column}]] + 1}]
            set left [expr {$column * $pitch}]
            set right [expr {$left + $plate}]
            set plus_x [expr {$left + $tab_x + $tab / 2.0}]

            shelf::rect m6 [expr {$left + $tab_x}] [expr {$pad_y1 - 0.32}] [expr {$left + $tab_x + $tab}] [expr {$bottom + 0.9}]
            shelf::rect via5 [expr {$plus_x - $pad / 2.0}] $pad_y1 [expr {$plus_x + $pad / 2.0}] $pad_y2
            shelf::rect m5 [expr {$right - $lug}] $pad_y1 $right [expr {$bottom + 0.1}]

            set plus [list [expr {$plus_x - $pad / 2.0 + 0.05}] [expr {$pad_y1 + 0.05}] \
                           [expr {$plus_x + $pad / 2.0 - 0.05}] [expr {$pad_y2 - 0.05}]]
            set minus [list [expr {$right - $lug + 0.05}] [expr {$pad_y1 + 0.05}] \
                            [expr {$right - 0.05}] [expr {$pad_y2 - 0.05}]]
            foreach {side area} [list PLUS $plus MINUS $minus] {
                shelf::rect via4 {*}$area
                lappend stubs [list $row $side$group $area]
            }
        }
    }

    # metal3 tracks, metal4 stubs down to them, and metal4 buses at the sides,
    # PLUS on the left and MINUS on the right
    set nets {}
    for {set group 1} {$group <= $groups} {incr group} {lappend nets PLUS$group MINUS$group}
    set index 0
    foreach net $nets {
        regexp {^([A-Z]+)([0-9]+)$} $net -> side group
        set offset [expr {0.6 + $track / 2.0 + ($group - 1) * $track_pitch}]
        set bus_x [expr {$side eq "PLUS" ? -$offset : $width + $offset}]
        set bus_x1 [expr {$bus_x - $track / 2.0}]
        set bus_x2 [expr {$bus_x + $track / 2.0}]
        set bus_ys {}
        for {set row 0} {$row < $rows} {incr row} {
            set mine [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $stubs $row] $net]
            if {![llength $mine]} continue
            set pad_y1 [lindex $mine 0 2 1]
            set track_y2 [expr {$pad_y1 - 0.55 - $index * $track_pitch}]
            set track_y1 [expr {$track_y2 - $track}]
            set xs [list $bus_x1 $bus_x2]
            foreach stub $mine {
                lassign [lindex $stub 2] x1 y1 x2 y2
                lappend xs $x1 $x2
                shelf::rect metal4 [expr {$x1 - 0.05}] $track_y1 [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
                shelf::rect via3 $x1 [expr {$track_y1 + 0.05}] $x2 [expr {$track_y2 - 0.05}]
            }
            set xs [lsort -real $xs]
            shelf::rect metal3 [lindex $xs 0] $track_y1 [lindex $xs end] $track_y2
            shelf::rect via3 [expr {$bus_x1 + 0.05}] [expr {$track_y1 + 0.05}] [expr {$bus_x2 - 0.05}] [expr {$track_y2 - 0.05}]
            lappend bus_ys $track_y1 $track_y2
        }
        # a bus of one track is stretched up to the 0.144 um2 minimum area (M4.d)
        set bus_ys [lsort -real $bus_ys]
        set bus_y2 [expr {max([lindex $bus_ys end], [lindex $bus_ys 0] + 0.6)}]
        dict set buses $net [list $bus_x1 [lindex $bus_ys 0] $bus_x2 $bus_y2]
        shelf::rect metal4 {*}[dict get $buses $net]
        incr index
    }

    # ports on the buses
    set index 1
    foreach net $nets {
        shelf::pin $net metal4 {*}[dict get $buses $net] $index
        incr index
    }
    return $name
}
