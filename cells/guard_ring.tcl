source [file join [file dirname [info script]] common.tcl]

dict set shelf::defaults guard_ring {name guard_ring w 10 h 10 ring 0.8 pitch 0.36 around none space 1}

namespace eval shelf {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the bounding box of a built cell, read from its GDS with klayout, in um
proc shelf::gds_outline {generator cell} {
    variable root
    set path [file join $root build gds $cell.gds]
    if {![file exists $path]} {
        error "$generator: around $cell has no GDS at $path, build it first"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
}
    if {[catch {exec $python -c $script $path 2>@1} outline]} {
        error "$generator: around $cell, $path cannot be read: $outline"
    }
    if {[llength $outline] != 4 || [lindex $outline 2] <= [lindex $outline 0]
            || [lindex $outline 3] <= [lindex $outline 1]} {
        error "$generator: around $cell, $path gives no outline: $outline"
    }
    return $outline
}

# start and count of contacts centred along a span, on the grid
proc shelf::ring_row {start span pitch contact} {
    set count [expr {int(floor(($span - $contact) / $pitch + 1e-6)) + 1}]
    set used [expr {($count - 1) * $pitch + $contact}]
    set first [expr {$start + floor(($span - $used) / 2.0 / $shelf::grid + 1e-6) * $shelf::grid}]
    return [list $first $count]
}

proc shelf::guard_ring {args} {
    set p [shelf::parameters guard_ring [dict get $shelf::defaults guard_ring] $args]
    dict with p {}

    # parameter checks
    shelf::need_name guard_ring name $name
    foreach key {w h ring pitch space} {set $key [shelf::need_number guard_ring $key [set $key]]}
    if {$around ne "none"} {
        shelf::need_name guard_ring around $around
        if {![info exists shelf::library] || ![dict exists $shelf::library $around]} {
            error "guard_ring: around $around is no cell of cells/library.tcl"
        }
        foreach key {w h} {
            if {[dict exists $args $key]} {error "guard_ring: $key is taken from the around cell $around"}
        }
        if {[lindex [dict get $shelf::library $around] 0] eq "guard_ring"} {
            error "guard_ring: around $around is itself a guard ring"
        }
    }

    # the ring is centred on the origin, so w and h on 10 nm keep both halves
    # on the grid and the sides meet
    shelf::need_step guard_ring w $w 0.01
    shelf::need_step guard_ring h $h 0.01
    shelf::need_step guard_ring ring $ring $shelf::grid
    shelf::need_step guard_ring pitch $pitch $shelf::grid
    shelf::need_step guard_ring space $space $shelf::grid

    # kit rules
    set contact 0.16
    set contact_space 0.18
    set activ_surround 0.07
    set psd_surround 0.03
    set wide_space 0.20
    set psd_hole 0.25
    shelf::need_minimum guard_ring ring $ring [format %g [expr {$contact + 2 * $activ_surround}]]
    shelf::need_minimum guard_ring pitch $pitch [format %g [expr {$contact + $contact_space}]]
    # the pSD hole lies psd_surround inside the Activ hole and must enclose
    # 0.25 um2 (pSD.l), so each inner side is held to 0.56 um
    set inner_minimum [format %g [expr {sqrt($psd_hole) + 2 * $psd_surround}]]
    # the space also keeps the ring's pSD off the cell's own (pSD.b)
    shelf::need_minimum guard_ring space $space 0.31

    # inner rectangle
    if {$around eq "none"} {
        shelf::need_minimum guard_ring w $w $inner_minimum
        shelf::need_minimum guard_ring h $h $inner_minimum
        set x1 [expr {-$w / 2.0}]
        set y1 [expr {-$h / 2.0}]
        set x2 [expr {$w / 2.0}]
        set y2 [expr {$h / 2.0}]
    } else {
        lassign [shelf::gds_outline guard_ring $around] left bottom right top
        set x1 [expr {$left - $space}]
        set y1 [expr {$bottom - $space}]
        set x2 [expr {$right + $space}]
        set y2 [expr {$top + $space}]
    }
    set outer_x1 [expr {$x1 - $ring}]
    set outer_y1 [expr {$y1 - $ring}]
    set outer_x2 [expr {$x2 + $ring}]
    set outer_y2 [expr {$y2 + $ring}]

    # rows across the ring; Cnt.b1 asks 0.20 um between contacts in one
    # direction of an array over four rows and columns, so rows keep that
    set across [expr {max($pitch, $contact + $wide_space)}]
    lassign [shelf::ring_row 0 [expr {$ring - 2 * $activ_surround}] $across $contact] inset rows
    set inset [expr {$inset + $activ_surround}]

    # sides, top and bottom over the corners
    load $name
    set sides [list \
        [list $outer_x1 $outer_y1 $outer_x2 $y1] \
        [list $outer_x1 $y2 $outer_x2 $outer_y2] \
        [list $outer_x1 $y1 $x1 $y2] \
        [list $x2 $y1 $outer_x2 $y2]]
    foreach side $sides {
        shelf::rect psd {*}$side
        shelf::rect metal1 {*}$side
    }

    # contacts along the top and bottom, then along the sides between their
    # corner contacts
    set half [expr {$contact / 2.0}]
    lassign [shelf::ring_row [expr {$outer_x1 + $activ_surround}] \
        [expr {$outer_x2 - $outer_x1 - 2 * $activ_surround}] $pitch $contact] start_x count_x
    set corner [expr {$ring - $inset - ($rows - 1) * $across - $contact - $contact_space}]
    lassign [shelf::ring_row [expr {$y1 - $corner}] [expr {$y2 - $y1 + 2 * $corner}] \
        $pitch $contact] start_y count_y
    for {set row 0} {$row < $rows} {incr row} {
        set offset [expr {$inset + $row * $across + $half}]
        for {set column 0} {$column < $count_x} {incr column} {
            set x [expr {$start_x + $column * $pitch + $half}]
            shelf::square psc $x [expr {$outer_y1 + $offset}] $half
            shelf::square psc $x [expr {$outer_y2 - $offset}] $half
        }
        for {set column 0} {$column < $count_y} {incr column} {
            set y [expr {$start_y + $column * $pitch + $half}]
            shelf::square psc [expr {$outer_x1 + $offset}] $y $half
            shelf::square psc [expr {$outer_x2 - $offset}] $y $half
        }
    }

    shelf::pin VSS metal1 $outer_x1 $outer_y1 $outer_x2 $y1 1
    return $name
}
