source [file join [file dirname [info script]] common.tcl]

dict set shelf::defaults rppd_array {name rppd_array count 4 w 0.5 l 10 dummies 1}

proc shelf::rppd_array {args} {
    set p [shelf::parameters rppd_array [dict get $shelf::defaults rppd_array] $args]
    dict with p {}

    # parameter checks
    shelf::need_name rppd_array name $name
    foreach key {w l} {set $key [shelf::need_number rppd_array $key [set $key]]}
    shelf::need_count rppd_array count $count 1
    shelf::need_count rppd_array dummies $dummies 1
    set count [scan $count %d]
    set dummies [scan $dummies %d]
    shelf::need_minimum rppd_array w $w 0.5
    shelf::need_step rppd_array w $w 0.01
    shelf::need_step rppd_array l $l 0.01
    # the salicide block over the body must be 0.5 um long (Rppd.e)
    shelf::need_minimum rppd_array l $l 0.5

    # bar geometry from the kit's rppd rules
    set spacing 0.48
    set head 0.28
    set poly_end 0.43
    set implant 0.18
    set pitch [expr {$w + $spacing}]
    set bars [expr {$count + 2 * $dummies}]
    set half_row [expr {($bars - 1) * $pitch / 2.0}]
    set head_y [expr {$l / 2.0 + $head}]
    set via_y [expr {$l / 2.0 + 0.24}]
    set block_x [expr {$half_row + $w / 2.0 + $implant}]
    set block_y [expr {$l / 2.0 + $poly_end + $implant}]

    # bars in one row from the kit generator
    # bar 0 keeps square head contacts, as signoff's list of IHP traps asks
    # (CntB.h1), although a trial with bar contacts also passed the kit deck
    load $name
    magic::box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l nx $bars m 1 guard 0 bar 0 vias 1 doports 0]]

    # magic writes rppd without the EXTBlock layer (111/0), so it goes in as
    # a mask hint over every bar and both heads
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {-$block_x}] [expr {-$block_y}] $block_x $block_y]
    units {*}$units

    # substrate tap ring, 0.5 um outside the EXTBlock (EXTB.c asks 0.31)
    set ring 0.4
    set inner_x [expr {$block_x + 0.5}]
    set inner_y [expr {$block_y + 0.5}]
    set outer_x [expr {$inner_x + $ring}]
    set outer_y [expr {$inner_y + $ring}]
    set sides [list \
        [list [expr {-$outer_x}] [expr {-$outer_y}] $outer_x [expr {-$inner_y}]] \
        [list [expr {-$outer_x}] $inner_y $outer_x $outer_y] \
        [list [expr {-$outer_x}] [expr {-$outer_y}] [expr {-$inner_x}] $outer_y] \
        [list $inner_x [expr {-$outer_y}] $outer_x $outer_y]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        shelf::rect psd $x1 $y1 $x2 $y2
        shelf::rect metal1 $x1 $y1 $x2 $y2
    }
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        shelf::rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # dummy heads strapped to the ring on metal1
    set strap [expr {$w / 2.0 - 0.02}]
    for {set bar 0} {$bar < $bars} {incr bar} {
        if {$bar >= $dummies && $bar < $bars - $dummies} continue
        set xc [expr {$bar * $pitch - $half_row}]
        shelf::rect metal1 [expr {$xc - $strap}] [expr {$head_y - 0.1}] [expr {$xc + $strap}] $outer_y
        shelf::rect metal1 [expr {$xc - $strap}] [expr {-$outer_y}] [expr {$xc + $strap}] [expr {-$head_y + 0.1}]
    }

    # the kit's metal2 head pads are under the 0.144 um2 minimum area (M2.d)
    for {set bar 0} {$bar < $bars} {incr bar} {
        set xc [expr {$bar * $pitch - $half_row}]
        shelf::square metal2 $xc $via_y 0.2
        shelf::square metal2 $xc [expr {-$via_y}] 0.2
    }

    # ports on the metal2 head pads, top end A and bottom end B
    set index 1
    for {set resistor 1} {$resistor <= $count} {incr resistor} {
        set xc [expr {($dummies + $resistor - 1) * $pitch - $half_row}]
        foreach {end y} [list A $via_y B [expr {-$via_y}]] {
            shelf::pin R$resistor$end metal2 [expr {$xc - 0.2}] [expr {$y - 0.2}] \
                [expr {$xc + 0.2}] [expr {$y + 0.2}] $index
            incr index
        }
    }
    shelf::pin VSS metal1 [expr {-$outer_x}] [expr {-$outer_y}] $outer_x [expr {-$inner_y}] $index
    return $name
}
