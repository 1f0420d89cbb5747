source [file join [file dirname [info script]] common.tcl]

dict set shelf::defaults inverter_chain {name inverter_chain stages 3 first 0.5 taper 3 ratio 2 finger 1.0 track 0.3 rail 0.5}

# returns the value as a decimal, like shelf::need_number, for a factor
# without unit
proc shelf::need_factor {generator key value} {
    if {![regexp {^[0-9]+(\.[0-9]*)?$|^\.[0-9]+$} $value]} {
        error "$generator: $key '$value' is not a positive number"
    }
    return [scan $value %f]
}

# fingers and finger width of one device, split as lo::device in
# sizing/lo.tcl splits it
proc shelf::chain_split {width finger} {
    set fingers [expr {max(1, int(ceil(double($width) / $finger - 1e-9)))}]
    set each [expr {round(double($width) / $fingers * 100) / 100.0}]
    return [list $fingers $each]
}

# nmos fingers, nmos finger width, pmos fingers and pmos finger width of each
# stage, refused where a finger falls under the kit's 0.15 um
proc shelf::chain_plan {stages first taper ratio finger} {
    set plan {}
    for {set stage 0} {$stage < $stages} {incr stage} {
        set nmos [expr {$first * $taper ** $stage}]
        set pmos [expr {$nmos * $ratio}]
        if {$pmos < 0.15 - 1e-9} {
            error "inverter_chain: ratio $ratio gives a [format %.4g $pmos] um pmos in stage $stage, under 0.15 um"
        }
        set row {}
        foreach {kind width} [list nmos $nmos pmos $pmos] {
            lassign [shelf::chain_split $width $finger] fingers each
            if {$each < 0.15 - 1e-9} {
                error "inverter_chain: finger $finger splits the [format %.4g $width] um $kind of stage $stage into $fingers fingers of [format %.2f $each] um, under 0.15 um"
            }
            lappend row $fingers $each
        }
        lappend plan $row
    }
    return $plan
}

# geometry of a device drawn by the kit, read back from the scratch cell
proc shelf::chain_measure {gate contact} {
    select top cell
    set all [box values]
    set found {}
    foreach {key layer} [list gate $gate strips $contact heads pc poly poly diffusion [string range $contact 0 0]diff] {
        box values {*}$all
        select clear
        select area $layer
        dict set found $key [select bbox]
    }
    select clear
    return $found
}

proc shelf::inverter_chain {args} {
    set p [shelf::parameters inverter_chain [dict get $shelf::defaults inverter_chain] $args]
    dict with p {}

    # parameter checks
    shelf::need_name inverter_chain name $name
    shelf::need_count inverter_chain stages $stages 1
    set stages [scan $stages %d]
    foreach key {first finger track rail} {set $key [shelf::need_number inverter_chain $key [set $key]]}
    foreach key {taper ratio} {set $key [shelf::need_factor inverter_chain $key [set $key]]}
    foreach key {first finger} {
        shelf::need_minimum inverter_chain $key [set $key] 0.15
        shelf::need_step inverter_chain $key [set $key] 0.01
    }
    if {$taper < 1} {
        error "inverter_chain: taper $taper is under 1"
    }
    foreach key {track rail} {
        shelf::need_minimum inverter_chain $key [set $key] 0.3
        shelf::need_step inverter_chain $key [set $key] 0.01
    }
    set plan [shelf::chain_plan $stages $first $taper $ratio $finger]

    # one scratch cell for each device size, measured after drawing
    set common [list l 0.13 m 1 guard 0 full_metal 1 doports 0 \
                    viasrc 0 viadrn 0 viagate 0 gate_ring 0]
    set scratch [list ${name}_placed]
    set devices {}
    foreach row $plan {
        foreach {kind fingers each} [list nmos {*}[lrange $row 0 1] pmos {*}[lrange $row 2 3]] {
            set cell ${name}_${kind}_${fingers}_[expr {round($each * 1000)}]
            if {[dict exists $devices $cell]} continue
            lappend scratch $cell
            load $cell
            magic::box values 0 0 0 0
            if {$kind eq "nmos"} {
                set heads {topc 1 botc 0}
                set gate nfet
                set contact ndc
            } else {
                set heads {topc 0 botc 1}
                set gate pfet
                set contact pdc
            }
            sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
                $common [list w $each nf $fingers] $heads]
            dict set devices $cell [shelf::chain_measure $gate $contact]
            dict set devices $cell kind $kind
        }
    }

    # spacings
    set gap 0.3
    set strip 0.13
    set endcap 0.15
    set heads_n 0.0
    set heads_p 0.0
    set depth_n 0.0
    set depth_p 0.0
    dict for {cell found} $devices {
        lassign [dict get $found gate] - g1 - g2
        lassign [dict get $found poly] - h1 - h2
        lassign [dict get $found diffusion] - d1 - d2
        if {[dict get $found kind] eq "nmos"} {
            set heads_n [expr {max($heads_n, $h2 - $g2)}]
            set depth_n [expr {max($depth_n, $g2 - $d1)}]
        } else {
            set heads_p [expr {max($heads_p, $g1 - $h1)}]
            set depth_p [expr {max($depth_p, $d2 - $g1)}]
        }
    }

    # rows, bottom to top: vss rail, nmos drain bar, nmos gates aligned at
    # their top, pmos gates aligned at their bottom, pmos drain bar, vdd rail
    set bar_n [expr {$rail + $gap}]
    set top_n [expr {$bar_n + $track + $gap + $depth_n}]
    set bottom_p [shelf::snap [expr {$top_n + $heads_n + $heads_p + $gap}]]
    set well [shelf::snap [expr {$top_n + $heads_n + $gap / 2.0}]]
    set bar_p [expr {$bottom_p + $depth_p + $gap}]
    set vdd [expr {$bar_p + $track + $gap}]
    set height [expr {$vdd + $rail}]
    set middle [shelf::snap [expr {($top_n + $bottom_p) / 2.0}]]

    # stages left to right, each followed by its output riser
    set x 0.0
    set columns {}
    foreach row $plan {
        lassign $row fingers_n each_n fingers_p each_p
        set cell_n ${name}_nmos_${fingers_n}_[expr {round($each_n * 1000)}]
        set cell_p ${name}_pmos_${fingers_p}_[expr {round($each_p * 1000)}]
        set half 0.0
        foreach cell [list $cell_n $cell_p] {
            lassign [dict get $devices $cell diffusion] d1 - d2
            set half [expr {max($half, -$d1, $d2)}]
        }
        set centre [shelf::snap [expr {$x + $half}]]
        set riser [expr {$x + 2 * $half + $gap}]
        lappend columns [list $cell_n $cell_p $centre $x [expr {$x + 2 * $half}] $riser]
        set x [expr {$riser + $track + $gap}]
    }
    set right [expr {$x - $gap}]

    load ${name}_placed
    foreach column $columns {
        lassign $column cell_n cell_p centre
        lassign [dict get $devices $cell_n gate] - - - g2
        getcell $cell_n child 0 0 parent ${centre}um [shelf::snap [expr {$top_n - $g2}]]um
        lassign [dict get $devices $cell_p gate] - g1
        getcell $cell_p child 0 0 parent ${centre}um [shelf::snap [expr {$bottom_p - $g1}]]um
    }
    flatten $name
    load $name
    foreach cell $scratch {cellname delete $cell}

    # rails, with a substrate and a well tap under them in every stage
    shelf::rect metal1 0 0 $right $rail
    shelf::rect metal1 0 $vdd $right $height
    shelf::rect nwell -0.31 $well [expr {$right + 0.31}] [expr {$height + 0.31}]
    foreach column $columns {
        lassign $column - - - x1 x2
        shelf::rect psd $x1 0 $x2 $rail
        shelf::rect psc [expr {$x1 + 0.07}] [expr {$rail / 2.0 - 0.08}] [expr {$x2 - 0.07}] [expr {$rail / 2.0 + 0.08}]
        shelf::rect nsd $x1 $vdd $x2 $height
        shelf::rect nsc [expr {$x1 + 0.07}] [expr {$vdd + $rail / 2.0 - 0.08}] [expr {$x2 - 0.07}] [expr {$vdd + $rail / 2.0 + 0.08}]
    }

    # strips: sources to the rails, drains to the metal2 bars
    set index 0
    set last [expr {[llength $columns] - 1}]
    foreach column $columns {
        lassign $column cell_n cell_p centre x1 x2 riser
        set rows [list $cell_n [expr {$top_n - [lindex [dict get $devices $cell_n gate] 3]}] \
                       0 [expr {$bar_n + $track / 2.0}] \
                       $cell_p [expr {$bottom_p - [lindex [dict get $devices $cell_p gate] 1]}] \
                       $height [expr {$bar_p + $track / 2.0}]]
        foreach {cell base rail_y drain_y} $rows {
            lassign [dict get $devices $cell strips] s1 c1 s2 c2
            set fingers [lindex [split $cell _] end-1]
            set pitch [expr {($s2 - $s1 - 0.16) / $fingers}]
            set contact_y [expr {$base + ($c1 + $c2) / 2.0}]
            set first_x [expr {$centre + $s1 + 0.08}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set xc [expr {$first_x + $k * $pitch}]
                if {$k % 2} {
                    shelf::rect metal1 [expr {$xc - $strip}] [expr {min($rail_y, $contact_y)}] \
                        [expr {$xc + $strip}] [expr {max($rail_y, $contact_y)}]
                } else {
                    shelf::rect metal1 [expr {$xc - $strip}] [expr {min($drain_y - $endcap, $contact_y)}] \
                        [expr {$xc + $strip}] [expr {max($drain_y + $endcap, $contact_y)}]
                    shelf::square via1 $xc $drain_y $strip
                }
            }
            shelf::rect metal2 [expr {$first_x - $strip}] [expr {$drain_y - $track / 2.0}] \
                [expr {$riser + $track}] [expr {$drain_y + $track / 2.0}]
        }

        # output riser between the bars
        shelf::rect metal2 $riser $bar_n [expr {$riser + $track}] [expr {$bar_p + $track}]

        # gate bar over both rows of heads
        set gate_x1 Inf
        set gate_x2 -Inf
        foreach {cell base} [list $cell_n [expr {$top_n - [lindex [dict get $devices $cell_n gate] 3]}] \
                                  $cell_p [expr {$bottom_p - [lindex [dict get $devices $cell_p gate] 1]}]] {
            lassign [dict get $devices $cell heads] h1 k1 h2 k2
            set gate_x1 [expr {min($gate_x1, $centre + $h1 - 0.05)}]
            set gate_x2 [expr {max($gate_x2, $centre + $h2 + 0.05)}]
            dict set head_y $cell [list [expr {$base + $k1}] [expr {$base + $k2}]]
        }
        set gate_y1 [lindex [dict get $head_y $cell_n] 0]
        set gate_y2 [lindex [dict get $head_y $cell_p] 1]
        shelf::rect metal1 $gate_x1 $gate_y1 $gate_x2 $gate_y2
        dict set gate_bars $index [list $gate_x1 $gate_y1 $gate_x2 $gate_y2]

        # the previous riser drives this gate bar
        if {$index > 0} {
            set previous [expr {[lindex $columns $index-1 5] + $track / 2.0}]
            shelf::square via1 $previous $middle $strip
            shelf::rect metal1 [expr {$previous - $endcap}] [expr {$middle - $strip}] $gate_x1 [expr {$middle + $strip}]
        }
        incr index
    }

    # ports
    shelf::pin IN metal1 {*}[dict get $gate_bars 0] 1
    set riser [lindex $columns end 5]
    shelf::pin OUT metal2 $riser $bar_n [expr {$riser + $track}] [expr {$bar_p + $track}] 2
    shelf::pin VDD metal1 0 $vdd $right $height 3
    shelf::pin VSS metal1 0 0 $right $rail 4
    return $name
}
