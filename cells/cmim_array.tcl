source [file join [file dirname [info script]] common.tcl]

# group of each column, left to right: every group fills a block of columns in
# the left half and the mirror of that block in the right half, so that every
# group has its centroid at the array's centre and the groups nest, the
# outermost first
proc shelf::cmim_columns {groups per_group} {
    set half {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend half {*}[lrepeat [expr {$per_group / 2}] $group]
    }
    if {$groups == 1} {return [lrepeat $per_group 0]}
    return [concat $half [lreverse $half]]
}

dict set shelf::defaults cmim_array {name cmim_array unit 5 units 2 groups 2 rows 1 track 0.3 space 0.6}

proc shelf::cmim_array {args} {
    set p [shelf::parameters cmim_array [dict get $shelf::defaults cmim_array] $args]
    dict with p {}

    # parameter checks
    shelf::need_name cmim_array name $name
    foreach key {unit track space} {set $key [shelf::need_number cmim_array $key [set $key]]}
    foreach key {units groups rows} {shelf::need_count cmim_array $key [set $key] 1}
    foreach key {units groups rows} {set $key [scan [set $key] %d]}
    shelf::need_minimum cmim_array unit $unit 2.0
    if {$unit > 30.0 + 1e-9} {
        error "cmim_array: unit $unit um is over the 30 um maximum"
    }
    shelf::need_step cmim_array unit $unit 0.01
    shelf::need_minimum cmim_array track $track 0.3
    shelf::need_step cmim_array track $track 0.01
    shelf::need_minimum cmim_array space $space 0.6
    shelf::need_step cmim_array space $space 0.01
    if {$units % $rows} {
        error "cmim_array: rows $rows does not divide the $units units of a group"
    }
    set per_group [expr {$units / $rows}]
    if {$groups > 1 && $per_group % 2} {
        error "cmim_array: units $units make $per_group columns of $rows, an odd count, so $groups groups cannot share one centroid"
    }
    set owner [shelf::cmim_columns $groups $per_group]
    set columns [llength $owner]

    # drop geometry at a column's end
    # the top plate leaves through a topmetal1 tab and a topvia1 pad at the
    # left, the bottom plate through a metal5 lug at the right, and both go on
    # through via4 to metal4 stubs
    set plate [expr {$unit + 1.2}]
    set pad [expr {max(0.62, $track)}]
    set tab [expr {max(1.64, $pad + 0.64)}]
    set lug [expr {max(0.5, $track)}]
    # the tab starts at the left edge of the kit's topmetal1 plate, which is
    # never narrower than 1.64 um
    set tab_x [expr {0.6 + $unit / 2.0 - max($unit / 2.0 - 0.2, 0.82)}]
    if {$tab_x + $tab / 2.0 + $pad / 2.0 + 0.6 + $lug > $plate + 1e-9 || $tab_x + $tab > 0.6 + $unit + 1e-9} {
        error "cmim_array: track $track um does not fit beside a $unit um unit"
    }
    set track_pitch [expr {$track + $space}]
    set height [expr {$rows * $unit + ($rows - 1) * 1.8 + 1.2}]

    # column positions, spaced wider between groups
    set lefts {}
    set left 0.0
    for {set column 0} {$column < $columns} {incr column} {
        if {$column > 0} {
            set apart [expr {[lindex $owner $column] != [lindex $owner $column-1]}]
            set left [expr {$left + $plate + ($apart ? $space : 0.6)}]
        }
        lappend lefts $left
    }

    # one unit from the kit generator, placed as instances and flattened
    # guard stays 0, because a guard ring makes the kit draw a cap_rfcmim
    load ${name}_unit
    magic::box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $unit l $unit nx 1 ny 1 guard 0 doports 0]]
    load ${name}_placed
    foreach left $lefts {
        for {set row 0} {$row < $rows} {incr row} {
            set cx [shelf::snap [expr {$left + $plate / 2.0}]]
            set cy [shelf::snap [expr {-$row * ($unit + 1.8) - $plate / 2.0}]]
            getcell ${name}_unit child 0 0 parent ${cx}um ${cy}um
        }
    }
    flatten $name
    load $name
    foreach cell [list ${name}_unit ${name}_placed] {cellname delete $cell}

    # one bottom plate and one top plate a column
    # the topmetal1 bridges cross the mim gap over the column's own metal5
    set top_width [expr {max($unit - 0.4, 1.64)}]
    foreach left $lefts {
        shelf::rect m5 $left -$height [expr {$left + $plate}] 0
        set x1 [expr {$left + 0.6 + ($unit - $top_width) / 2.0}]
        for {set row 1} {$row < $rows} {incr row} {
            set above [expr {-($row - 1) * ($unit + 1.8) - 0.6 - $unit + 0.2}]
            shelf::rect m6 $x1 [expr {$above - 2.2}] [expr {$x1 + $top_width}] [expr {$above + 1.0}]
        }
    }

    # drops at the end of each column, even groups at the top and odd groups at
    # the bottom, so that no two neighbouring groups share a row of tracks
    # depth is measured outwards from the column's plate edge
    set stubs {}
    foreach left $lefts group $owner {
        set group [expr {$group + 1}]
        set edge [expr {$group % 2 ? 1 : -1}]
        set base [expr {$edge > 0 ? 0.0 : -$height}]
        set right [expr {$left + $plate}]
        set plus_x [expr {$left + $tab_x + $tab / 2.0}]
        set y [list apply {{base edge depth} {expr {$base + $edge * $depth}}} $base $edge]

        shelf::rect m6 [expr {$left + $tab_x}] [{*}$y [expr {0.6 + $pad + 0.32}]] [expr {$left + $tab_x + $tab}] [{*}$y -0.9]
        shelf::rect via5 [expr {$plus_x - $pad / 2.0}] [{*}$y 0.6] [expr {$plus_x + $pad / 2.0}] [{*}$y [expr {0.6 + $pad}]]
        shelf::rect m5 [expr {$right - $lug}] [{*}$y [expr {0.6 + $pad}]] $right [{*}$y -0.1]

        foreach {side x1 x2} [list PLUS [expr {$plus_x - $pad / 2.0}] [expr {$plus_x + $pad / 2.0}] \
                                   MINUS [expr {$right - $lug}] $right] {
            set area [list [expr {$x1 + 0.05}] [{*}$y 0.65] [expr {$x2 - 0.05}] [{*}$y [expr {0.55 + $pad}]]]
            shelf::rect via4 {*}$area
            lappend stubs [list $side$group $edge $area]
        }
    }

    # metal3 tracks outside each end, the innermost group nearest the array,
    # and metal4 stubs out to them
    set ports {}
    foreach edge {1 -1} {
        set base [expr {$edge > 0 ? 0.0 : -$height}]
        set nets {}
        for {set group $groups} {$group >= 1} {incr group -1} {
            if {($group % 2 ? 1 : -1) == $edge} {lappend nets PLUS$group MINUS$group}
        }
        set depth [expr {0.6 + $pad + 0.55}]
        foreach net $nets {
            set near [expr {$base + $edge * $depth}]
            set far [expr {$base + $edge * ($depth + $track)}]
            set track_y1 [expr {min($near, $far)}]
            set track_y2 [expr {max($near, $far)}]
            set xs {}
            foreach stub [lsearch -all -inline -index 0 $stubs $net] {
                lassign [lindex $stub 2] x1 y1 x2 y2
                lappend xs $x1 $x2
                set pad_edge [expr {$edge > 0 ? $y1 - 0.05 : $y2 + 0.05}]
                shelf::rect metal4 [expr {$x1 - 0.05}] [expr {min($pad_edge, $track_y1)}] \
                    [expr {$x2 + 0.05}] [expr {max($pad_edge, $track_y2)}]
                shelf::rect via3 $x1 [expr {$track_y1 + 0.05}] $x2 [expr {$track_y2 - 0.05}]
            }
            # a track of one stub is stretched to the 0.144 um2 minimum area (M3.d)
            set xs [lsort -real $xs]
            set x1 [lindex $xs 0]
            set x2 [expr {max([lindex $xs end], $x1 + 0.6)}]
            shelf::rect metal3 $x1 $track_y1 $x2 $track_y2
            dict set ports $net [list $x1 $track_y1 $x2 $track_y2]
            set depth [expr {$depth + $track_pitch}]
        }
    }

    # ports on the tracks
    set index 1
    for {set group 1} {$group <= $groups} {incr group} {
        foreach net [list PLUS$group MINUS$group] {
            shelf::pin $net metal3 {*}[dict get $ports $net] $index
            incr index
        }
    }
    return $name
}
