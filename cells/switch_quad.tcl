source [file join [file dirname [info script]] common.tcl]

dict set shelf::defaults switch_quad {name switch_quad w 5 l 0.13 nf 4 dummies 2 track 0.6}

proc shelf::switch_quad {args} {
    set p [shelf::parameters switch_quad [dict get $shelf::defaults switch_quad] $args]
    dict with p {}

    # parameter checks
    shelf::need_name switch_quad name $name
    foreach key {w l track} {set $key [shelf::need_number switch_quad $key [set $key]]}
    shelf::need_count switch_quad nf $nf 1
    shelf::need_count switch_quad dummies $dummies 1
    set nf [scan $nf %d]
    set dummies [scan $dummies %d]
    shelf::need_minimum switch_quad l $l 0.13
    shelf::need_step switch_quad l $l 0.01
    set finger [expr {double($w) / $nf}]
    if {$finger < 0.3 - 1e-9} {
        error "switch_quad: w/nf gives a finger of [format %.4g $finger] um, under 0.3 um"
    }
    if {![shelf::on_step $finger 0.01]} {
        error "switch_quad: w/nf gives a finger of [format %.4g $finger] um, no multiple of 10 nm"
    }
    shelf::need_minimum switch_quad track $track 0.3

    # kit rules
    foreach key {gate_to_diffcont contact_size diff_surround gate_to_polycont
                 poly_surround gate_extension metal_surround} {
        set $key [dict get $sg13g2::ruleset $key]
    }
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set edge [expr {$diff_surround + $contact_size / 2.0}]
    set strip [expr {$contact_size / 2.0 + $metal_surround}]
    set head_y [expr {$finger + $gate_to_polycont}]
    set head_top [expr {$head_y + $contact_size / 2.0 + $poly_surround}]
    set device_y [expr {($head_top - $gate_extension) / 2.0}]

    # row of units, ABBA between dummies
    set gap 0.60
    set fence 0.24
    set space 0.30
    set shield 0.40
    set units [list [list dummy $dummies 0] [list a $nf 0] [list b $nf 0] \
                    [list b $nf 1] [list a $nf 1] [list dummy $dummies 1]]

    # a dummy's tie-down metal is wider than 0.3 um, so the gap beside it
    # grows until its fence is 0.22 um from the dummy (M1.e) and as far from
    # the unit as the fences between units are
    set fence_space [expr {($gap - $fence) / 2.0 + $edge - $strip}]
    set widen [expr {max(0.0, 0.22 - $fence_space)}]
    set x 0.0
    set rows {}
    foreach unit $units {
        lassign $unit role fingers mirrored
        if {[llength $rows]} {
            set x [expr {$x + $gap}]
            if {$role eq "dummy" || [lindex $rows end 0] eq "dummy"} {
                set x [expr {$x + $widen}]
            }
        }
        set width [expr {$fingers * $pitch + 2 * $edge}]
        lappend rows [list $role $fingers $mirrored $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
    }
    set right $x

    # devices from the kit generator, placed as instances and flattened
    set device [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $finger l $l m 1 guard 0 topc 1 botc 0 full_metal 1 doports 0 \
             viasrc 0 viadrn 0 viagate 0 gate_ring 0]]
    set scratch [list ${name}_placed]
    foreach fingers [lsort -unique [list $nf $dummies]] {
        lappend scratch ${name}_nf$fingers
        load ${name}_nf$fingers
        magic::box values 0 0 0 0
        sg13g2::sg13_lv_nmos_draw [dict replace $device nf $fingers]
    }
    load ${name}_placed
    foreach row $rows {
        lassign $row role fingers mirrored x1 x2
        set centre [shelf::snap [expr {($x1 + $x2) / 2.0}]]
        getcell ${name}_nf$fingers child 0 0 parent ${centre}um [shelf::snap $device_y]um
    }
    flatten $name
    load $name
    foreach cell $scratch {cellname delete $cell}

    # metal2 tracks under the row, top to bottom
    # VSS shields sit above DA, between DB and SB, and over the tap, so every
    # signal track has one signal and one VSS neighbour and A sees what B sees
    set stack [list VSS $shield DA $track DB $track VSS $shield SB $track SA $track]
    set top [expr {-($gate_extension + 0.32)}]
    set first [lindex $rows 1]
    set last [lindex $rows 4]
    set track_x1 [expr {[lindex $first 3] + $edge - $strip - 0.2}]
    set track_x2 [expr {[lindex $last 4] - $edge + $strip + 0.2}]
    set left_dummy [lindex $rows 0]
    set right_dummy [lindex $rows 5]
    set shield_x1 [expr {[lindex $left_dummy 3] + $edge - $strip}]
    set shield_x2 [expr {[lindex $right_dummy 4] - $edge + $strip}]
    set shields {}
    foreach {net width} $stack {
        set y2 $top
        set y1 [expr {$top - $width}]
        if {$net eq "VSS"} {
            lappend shields [list $y1 $y2]
            shelf::rect metal2 $shield_x1 $y1 $shield_x2 $y2
        } else {
            dict set track_y $net [list $y1 $y2]
            shelf::rect metal2 $track_x1 $y1 $track_x2 $y2
        }
        set top [expr {$y1 - $space}]
    }
    set bottom [expr {$top + $space}]

    # strips, all of one length so that every strip crosses every track
    # the mirrored units start on the other net, so each switch has as many
    # drain strips as source strips whatever the finger count
    foreach row $rows {
        lassign $row role fingers mirrored x1 x2
        if {$role eq "dummy"} continue
        set name_a [expr {$role eq "a" ? "A" : "B"}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set index [expr {$mirrored ? $fingers - $k + 1 : $k}]
            set net [expr {$index % 2 ? "S$name_a" : "D$name_a"}]
            set xc [expr {$x1 + $edge + $k * $pitch}]
            lassign [dict get $track_y $net] y1 y2
            shelf::rect metal1 [expr {$xc - $strip}] $bottom [expr {$xc + $strip}] [expr {$finger / 2.0}]
            shelf::square via1 $xc [expr {($y1 + $y2) / 2.0}] $strip
        }
    }

    # shields down to the dummies
    foreach band $shields {
        set yc [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        foreach row [list $left_dummy $right_dummy] {
            shelf::square via1 [expr {([lindex $row 3] + [lindex $row 4]) / 2.0}] $yc $strip
        }
    }

    # gate bar over the unit heads
    set head_x1 [expr {[lindex $first 3] + $edge + $gate_to_diffcont + $l / 2.0 - $strip}]
    set head_x2 [expr {[lindex $last 4] - $edge - $gate_to_diffcont - $l / 2.0 + $strip}]
    set gate_y1 [expr {$head_y - $contact_size / 2.0}]
    set gate_y2 [expr {$gate_y1 + 0.4}]
    shelf::rect metal1 $head_x1 $gate_y1 $head_x2 $gate_y2

    # substrate tap along the bottom
    set tap_y2 [expr {$bottom - $space}]
    set tap_y1 [expr {$tap_y2 - $shield}]
    shelf::rect psd 0 $tap_y1 $right $tap_y2
    shelf::rect psc 0.07 [expr {$tap_y1 + 0.12}] [expr {$right - 0.07}] [expr {$tap_y2 - 0.12}]
    shelf::rect metal1 0 $tap_y1 $right $tap_y2
    shelf::rect metal2 0 $tap_y1 $right $tap_y2
    shelf::rect via1 0.1 [expr {$tap_y1 + 0.07}] [expr {$right - 0.1}] [expr {$tap_y2 - 0.07}]

    # dummies tied to the tap
    foreach row [list $left_dummy $right_dummy] {
        lassign $row role fingers mirrored x1 x2
        shelf::rect metal1 [expr {$x1 + $edge - $strip}] $tap_y1 [expr {$x2 - $edge + $strip}] [expr {$head_y + $contact_size / 2.0}]
    }

    # grounded metal1 fences between neighbouring units, so that every unit,
    # A or B, sees VSS on both sides and no strip of the other switch
    set fence_y2 [expr {$gate_y1 - 0.18}]
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        set xc [expr {([lindex $row 4] + [lindex $next 3]) / 2.0}]
        if {[lindex $row 0] eq "dummy"} {
            set xc [expr {$xc + $widen / 2.0}]
        } elseif {[lindex $next 0] eq "dummy"} {
            set xc [expr {$xc - $widen / 2.0}]
        }
        shelf::rect metal1 [expr {$xc - $fence / 2.0}] $tap_y1 [expr {$xc + $fence / 2.0}] $fence_y2
    }

    # ports
    set index 1
    foreach net {DA SA DB SB} {
        lassign [dict get $track_y $net] y1 y2
        shelf::pin $net metal2 $track_x1 $y1 $track_x2 $y2 $index
        incr index
    }
    shelf::pin G metal1 $head_x1 $gate_y1 $head_x2 $gate_y2 5
    shelf::pin VSS metal1 0 $tap_y1 $right $tap_y2 6
    return $name
}
