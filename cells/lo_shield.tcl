source [file join [file dirname [info script]] common.tcl]

dict set shelf::defaults lo_shield {name lo_shield points {0 0 50 0} width 0.5 layer Metal2 plane Metal1 spacing 0.5 side 0.5 pitch 5}

namespace eval shelf {
    variable shield_metals {Metal1 metal1 Metal2 metal2 Metal3 metal3 Metal4 metal4 Metal5 metal5}
    variable shield_vias {via1 via2 via3 via4}
}

# least width and spacing of a metal from the kit's rules
# (M1.a, M1.b, M1.e, M1.f and Mn.a, Mn.b, Mn.e, Mn.f)
proc shelf::shield_rules {layer} {
    if {$layer eq "Metal1"} {
        return {width 0.16 space 0.18 wide 0.3 wide_space 0.22}
    }
    return {width 0.2 space 0.21 wide 0.39 wide_space 0.24}
}

# the least spacing of a line beside one of the given width, over a parallel
# run of more than 10 um
proc shelf::shield_space {layer width} {
    set rules [shelf::shield_rules $layer]
    if {$width > 10.0 + 1e-9} {return 0.6}
    if {$width > [dict get $rules wide] + 1e-9} {return [dict get $rules wide_space]}
    return [dict get $rules space]
}

# the point list as x y pairs in um, with straight runs through a point merged
proc shelf::shield_path {points} {
    if {![string is list $points] || [llength $points] % 2 || [llength $points] < 4} {
        error "lo_shield: points '$points' is not a list of at least two x y pairs"
    }
    set path {}
    foreach {x y} $points {
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "lo_shield: points holds '$value', which is not a number in um"
            }
            if {![shelf::on_step $value $shelf::grid]} {
                error "lo_shield: points holds $value um, which is off the $shelf::grid um grid"
            }
        }
        lappend path [list [expr {double($x)}] [expr {double($y)}]]
    }

    set kept [list [lindex $path 0]]
    set direction {}
    for {set index 1} {$index < [llength $path]} {incr index} {
        lassign [lindex $kept end] x0 y0
        lassign [lindex $path $index] x1 y1
        set dx [expr {$x1 - $x0}]
        set dy [expr {$y1 - $y0}]
        if {abs($dx) > 1e-9 && abs($dy) > 1e-9} {
            error "lo_shield: points run from ($x0, $y0) to ($x1, $y1), which is not Manhattan"
        }
        if {abs($dx) < 1e-9 && abs($dy) < 1e-9} {
            error "lo_shield: points repeat ($x1, $y1)"
        }
        set step [list [expr {$dx > 1e-9 ? 1 : ($dx < -1e-9 ? -1 : 0)}] [expr {$dy > 1e-9 ? 1 : ($dy < -1e-9 ? -1 : 0)}]]
        if {$direction ne "" && $step eq $direction} {
            lset kept end [list $x1 $y1]
            continue
        }
        if {$direction ne "" && [lindex $step 0] == -[lindex $direction 0] && [lindex $step 1] == -[lindex $direction 1]} {
            error "lo_shield: points double back at ($x0, $y0)"
        }
        lappend kept [list $x1 $y1]
        set direction $step
    }
    return $kept
}

# unit tangent, left normal and length of every segment of a path
proc shelf::shield_segments {path} {
    set segments {}
    foreach start [lrange $path 0 end-1] end [lrange $path 1 end] {
        lassign $start x0 y0
        lassign $end x1 y1
        set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
        set tx [expr {($x1 - $x0) / $length}]
        set ty [expr {($y1 - $y0) / $length}]
        lappend segments [dict create start $start tx $tx ty $ty nx [expr {-$ty}] ny $tx length $length]
    }
    return $segments
}

# +1 where the path turns left after segment index, -1 where it turns right
proc shelf::shield_turn {segments index} {
    set one [lindex $segments $index]
    set two [lindex $segments $index+1]
    return [expr {[dict get $one tx] * [dict get $two ty] - [dict get $one ty] * [dict get $two tx] > 0 ? 1 : -1}]
}

# one strip along the path between the normal offsets low and high
# each segment is painted as the bounding box of its mitred piece, which fills
# the outside corner of a bend and stops short on the inside
proc shelf::shield_strip {layer segments low high} {
    set last [expr {[llength $segments] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set segment [lindex $segments $index]
        dict with segment {}
        set before 0.0
        set after 0.0
        if {$index > 0} {
            set before [expr {[shelf::shield_turn $segments [expr {$index - 1}]] > 0 ? -$low : $high}]
        }
        if {$index < $last} {
            set after [expr {[shelf::shield_turn $segments $index] > 0 ? -$low : $high}]
        }
        lassign $start x0 y0
        set corners {}
        foreach along [list [expr {-$before}] [expr {$length + $after}]] across [list $low $high] {
            lappend corners [expr {$x0 + $along * $tx + $across * $nx}] [expr {$y0 + $along * $ty + $across * $ny}]
        }
        lassign $corners xa ya xb yb
        shelf::rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    }
}

# the path offset to the left by offset, as points
proc shelf::shield_offset {path segments offset} {
    set points {}
    set last [expr {[llength $segments] - 1}]
    for {set index 0} {$index <= $last + 1} {incr index} {
        lassign [lindex $path $index] x y
        set nx 0.0
        set ny 0.0
        foreach neighbour [list [expr {$index - 1}] $index] {
            if {$neighbour < 0 || $neighbour > $last} continue
            set nx [expr {$nx + [dict get [lindex $segments $neighbour] nx]}]
            set ny [expr {$ny + [dict get [lindex $segments $neighbour] ny]}]
        }
        lappend points [list [expr {$x + $offset * $nx}] [expr {$y + $offset * $ny}]]
    }
    return $points
}

proc shelf::shield_length {points} {
    set length 0.0
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        set length [expr {$length + abs([lindex $end 0] - [lindex $start 0]) + abs([lindex $end 1] - [lindex $start 1])}]
    }
    return $length
}

proc shelf::shield_point {points distance} {
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        lassign $start x0 y0
        lassign $end x1 y1
        set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
        if {$distance <= $length + 1e-9} {
            set share [expr {$distance / $length}]
            return [list [expr {$x0 + $share * ($x1 - $x0)}] [expr {$y0 + $share * ($y1 - $y0)}]]
        }
        set distance [expr {$distance - $length}]
    }
    return [lindex $points end]
}

proc shelf::lo_shield {args} {
    variable shield_metals
    variable shield_vias
    set p [shelf::parameters lo_shield [dict get $shelf::defaults lo_shield] $args]
    dict with p {}

    # parameter checks
    shelf::need_name lo_shield name $name
    foreach key {layer plane} {
        if {![dict exists $shield_metals [set $key]]} {
            error "lo_shield: $key '[set $key]' is none of [join [dict keys $shield_metals] {, }]"
        }
    }
    set route_level [lsearch [dict keys $shield_metals] $layer]
    set plane_level [lsearch [dict keys $shield_metals] $plane]
    if {$plane_level >= $route_level} {
        error "lo_shield: plane $plane is not below the route's layer $layer"
    }
    foreach key {width spacing side pitch} {
        set $key [shelf::need_number lo_shield $key [set $key]]
        shelf::need_step lo_shield $key [set $key] 0.01
    }
    set rules [shelf::shield_rules $layer]
    shelf::need_minimum lo_shield width $width [dict get $rules width]
    # a side wire must hold a via, 0.19 um with 5 nm of metal each side
    shelf::need_minimum lo_shield side $side [expr {max([dict get $rules width], 0.2)}]
    shelf::need_minimum lo_shield spacing $spacing [shelf::shield_space $layer [expr {max($width, $side)}]]
    # ties are spread evenly along a side wire, so neighbours can come as
    # close as half the pitch, which must still clear the via spacing
    shelf::need_minimum lo_shield pitch $pitch 0.82

    # shield cross-section, offsets from the route's centre line
    # the plane reaches 0.1 um past the side wires, which keeps the metal1
    # enclosure of a via at the side wire's outer edge
    set inner [expr {$width / 2.0 + $spacing}]
    set outer [expr {$inner + $side}]
    set centre [expr {$inner + $side / 2.0}]
    set half [expr {$outer + 0.1}]

    set path [shelf::shield_path $points]
    set segments [shelf::shield_segments $path]
    if {[llength $segments] > 1} {
        set least [expr {2 * $half + $spacing}]
        set index 0
        foreach segment $segments {
            incr index
            if {[dict get $segment length] < $least - 1e-9} {
                error "lo_shield: points give segment $index a length of [format %.3f [dict get $segment length]] um, under the [format %.3f $least] um that a bend needs"
            }
        }
    }

    # end ties 0.15 um in from each end, so the via keeps the 0.05 um endcap
    set inset 0.15
    set needed [expr {2 * $inset + 0.41}]
    set wires {}
    foreach offset [list $centre [expr {-$centre}]] {
        set wire [shelf::shield_offset $path $segments $offset]
        set length [shelf::shield_length $wire]
        if {$length < $needed - 1e-9} {
            error "lo_shield: points give a route of [format %.3f [shelf::shield_length $path]] um, whose side wire of [format %.3f $length] um is under the [format %.2f $needed] um that its end vias need"
        }
        lappend wires $wire $length
    }

    # route, side wires and plane
    load $name
    set route [dict get $shield_metals $layer]
    shelf::shield_strip [dict get $shield_metals $plane] $segments [expr {-$half}] $half
    for {set level [expr {$plane_level + 1}]} {$level <= $route_level} {incr level} {
        set metal [lindex $shield_metals [expr {2 * $level + 1}]]
        shelf::shield_strip $metal $segments $inner $outer
        shelf::shield_strip $metal $segments [expr {-$outer}] [expr {-$inner}]
    }
    shelf::shield_strip $route $segments [expr {-$width / 2.0}] [expr {$width / 2.0}]

    # ties at both ends and at most pitch apart, one stacked via each
    set vias [lrange $shield_vias $plane_level [expr {$route_level - 1}]]
    foreach {wire length} $wires {
        set span [expr {$length - 2 * $inset}]
        set gaps [expr {max(1, int(ceil($span / $pitch - 1e-9)))}]
        for {set tie 0} {$tie <= $gaps} {incr tie} {
            lassign [shelf::shield_point $wire [expr {$inset + $tie * $span / $gaps}]] x y
            set x [shelf::snap $x]
            set y [shelf::snap $y]
            foreach via $vias {shelf::square $via $x $y 0.1}
        }
    }

    # LO at both ends of the route, VSS on the left side wire at the start
    set label [expr {min($width, 0.5)}]
    foreach {end along} [list 0 0.0 end [expr {[dict get [lindex $segments end] length] - $label}]] {
        set segment [lindex $segments $end]
        dict with segment {}
        lassign $start x0 y0
        set corners {}
        foreach step [list $along [expr {$along + $label}]] across [list [expr {-$width / 2.0}] [expr {$width / 2.0}]] {
            lappend corners [expr {$x0 + $step * $tx + $across * $nx}] [expr {$y0 + $step * $ty + $across * $ny}]
        }
        lassign $corners xa ya xb yb
        shelf::pin LO $route [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}] 1
    }
    set segment [lindex $segments 0]
    dict with segment {}
    lassign $start x0 y0
    set corners {}
    foreach step {0.0 0.5} across [list $inner $outer] {
        lappend corners [expr {$x0 + $step * $tx + $across * $nx}] [expr {$y0 + $step * $ty + $across * $ny}]
    }
    lassign $corners xa ya xb yb
    shelf::pin VSS $route [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}] 2
    return $name
}
