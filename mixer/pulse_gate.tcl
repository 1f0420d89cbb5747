source [file join [file dirname [file dirname [file normalize [info script]]]] cells common.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

if {$sizes::lo_logic ne "nand2_inv"} {
    error "pulse_gate: mixer/sizes.tcl holds a $sizes::lo_logic LO path, and this generator draws nand2_inv"
}
dict set shelf::defaults pulse_gate [list name pulse_gate \
    gate_n $sizes::lo_gate_n gate_p $sizes::lo_gate_p hold $sizes::lo_hold \
    final_n $sizes::lo_final_n final_p $sizes::lo_final_p finger $sizes::lo_finger]

# fingers of one device as lo::device splits it: count, then width of each
proc shelf::pulse_split {key width finger} {
    set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    set each [expr {round($width / $fingers * 100) / 100.0}]
    if {$each < 0.3 - 1e-9} {
        error "pulse_gate: $key $width um gives fingers of [format %.3g $each] um, under 0.3 um"
    }
    list $fingers $each
}

proc shelf::pulse_gate {args} {
    set p [shelf::parameters pulse_gate [dict get $shelf::defaults pulse_gate] $args]
    dict with p {}

    # parameter checks
    shelf::need_name pulse_gate name $name
    foreach key {gate_n gate_p hold final_n final_p finger} {
        set $key [shelf::need_number pulse_gate $key [set $key]]
    }
    shelf::need_minimum pulse_gate finger $finger 0.3
    shelf::need_step pulse_gate finger $finger 0.01

    # devices: kind, width key, gate, then the nets of the even and odd strips;
    # xna's even strips face the stack, so START sits next to bar
    set devices {
        xnb nmos gate_n END   VSS   stack
        xna nmos gate_n START stack bar
        xnf nmos final_n bar  VSS   OUT
        xpb pmos gate_p END   VDD   bar
        xpa pmos hold   START VDD   bar
        xpf pmos final_p bar  VDD   OUT
    }
    set split {}
    foreach {device kind key gate even odd} $devices {
        dict set split $device [shelf::pulse_split $key [set $key] $finger]
    }

    # kit rules
    foreach key {gate_to_diffcont contact_size diff_surround gate_to_polycont
                 poly_surround gate_extension metal_surround} {
        set $key [dict get $sg13g2::ruleset $key]
    }
    set l 0.13
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set edge [expr {$diff_surround + $contact_size / 2.0}]
    set strip [expr {$contact_size / 2.0 + $metal_surround}]
    set head [expr {$gate_to_polycont + $contact_size / 2.0 + $poly_surround}]
    set head_metal [list [expr {$gate_to_polycont - $contact_size / 2.0}] [expr {$gate_to_polycont + $contact_size / 2.0}]]

    # nmos diffusions end at y 0 and pmos diffusions start at y channel, with
    # the gate heads of both rows facing each other across the channel
    set gap 0.30
    set channel 1.0
    set track 0.26
    set lane 0.26
    set space 0.22
    set endcap 0.05
    set rail 0.40
    set well 0.31

    # columns: END devices, START devices, then the inverter; the inverter's
    # pmos follows the narrow hold device, so the rows stay about equal
    set width [dict create]
    dict for {device pair} $split {
        dict set width $device [expr {[lindex $pair 0] * $pitch + 2 * $edge}]
    }
    set start_x [expr {max([dict get $width xnb], [dict get $width xpb]) + $gap}]
    set x [dict create xnb 0.0 xpb 0.0 xna $start_x xpa $start_x]
    dict set x xnf [expr {$start_x + [dict get $width xna] + $gap}]
    dict set x xpf [expr {$start_x + [dict get $width xpa] + $gap}]

    # the inverter's gates join in one riser, so its two devices must overlap
    set overlap [expr {min([dict get $x xnf] + [dict get $width xnf], [dict get $x xpf] + [dict get $width xpf]) \
        - max([dict get $x xnf], [dict get $x xpf])}]
    if {$overlap < 2 * $edge + $pitch} {
        set column [expr {max([dict get $x xnf], [dict get $x xpf])}]
        dict set x xnf $column
        dict set x xpf $column
    }

    # devices from the kit generator, placed as instances and flattened
    set scratch [list ${name}_placed]
    set placed {}
    foreach {device kind key gate even odd} $devices {
        lassign [dict get $split $device] fingers each
        set cell ${name}_${kind}_[expr {round($each * 1000)}]_$fingers
        if {$cell ni $scratch} {
            lappend scratch $cell
            load $cell
            magic::box values 0 0 0 0
            if {$kind eq "nmos"} {
                sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
                    [list w $each l $l m 1 nf $fingers guard 0 topc 1 botc 0 full_metal 1 doports 0 \
                         viasrc 0 viadrn 0 viagate 0 gate_ring 0]]
            } else {
                sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] \
                    [list w $each l $l m 1 nf $fingers guard 0 topc 0 botc 1 full_metal 1 doports 0 \
                         viasrc 0 viadrn 0 viagate 0 gate_ring 0]]
            }
        }
        lappend placed $device $cell
    }
    load ${name}_placed
    foreach {device kind key gate even odd} $devices {
        lassign [dict get $split $device] fingers each
        set centre_x [expr {[dict get $x $device] + [dict get $width $device] / 2.0}]
        # the kit centres a device on its poly, from the far gate end to the heads
        if {$kind eq "nmos"} {
            set centre_y [expr {-$each + ($each + $head - $gate_extension) / 2.0}]
        } else {
            set centre_y [expr {$channel + ($each - $head + $gate_extension) / 2.0}]
        }
        getcell [dict get $placed $device] child 0 0 parent [shelf::snap $centre_x]um [shelf::snap $centre_y]um
    }
    flatten $name
    load $name
    foreach cell $scratch {cellname delete $cell}

    # track and rail heights; drains go to metal2 tracks outside the rows,
    # sources run on to the rails
    set deepest_n [tcl::mathfunc::max {*}[lmap device {xnb xna xnf} {lindex [dict get $split $device] 1}]]
    set tallest_p [tcl::mathfunc::max {*}[lmap device {xpb xpa xpf} {lindex [dict get $split $device] 1}]]
    set level_b [list [expr {-$deepest_n - $track}] [expr {-$deepest_n}]]
    set level_a [list [expr {[lindex $level_b 0] - $space - $track}] [expr {[lindex $level_b 0] - $space}]]
    set level_c [list [expr {$channel + $tallest_p}] [expr {$channel + $tallest_p + $track}]]
    set rail_space [expr {$space + $endcap}]
    set vss_rail [list [expr {[lindex $level_a 0] - $rail_space - $rail}] [expr {[lindex $level_a 0] - $rail_space}]]
    set vdd_rail [list [expr {[lindex $level_c 1] + $rail_space}] [expr {[lindex $level_c 1] + $rail_space + $rail}]]
    set level [dict create stack $level_a bar_n $level_b OUT_n $level_b bar_p $level_c OUT_p $level_c]

    # strips
    set spans {}
    set heads {}
    foreach {device kind key gate even odd} $devices {
        lassign [dict get $split $device] fingers each
        set x1 [dict get $x $device]
        set row [expr {$kind eq "nmos" ? "n" : "p"}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $odd : $even}]
            set xc [expr {$x1 + $edge + $k * $pitch}]
            if {$kind eq "nmos"} {
                set inner [expr {-$each / 2.0}]
            } else {
                set inner [expr {$channel + $each / 2.0}]
            }
            switch -- $net {
                VSS {shelf::rect metal1 [expr {$xc - $strip}] [lindex $vss_rail 1] [expr {$xc + $strip}] $inner}
                VDD {shelf::rect metal1 [expr {$xc - $strip}] $inner [expr {$xc + $strip}] [lindex $vdd_rail 0]}
                default {
                    set track_name [expr {$net eq "stack" ? "stack" : "${net}_$row"}]
                    lassign [dict get $level $track_name] y1 y2
                    shelf::rect metal1 [expr {$xc - $strip}] [expr {min($y1 - $endcap, $inner)}] [expr {$xc + $strip}] [expr {max($y2 + $endcap, $inner)}]
                    shelf::square via1 $xc [expr {($y1 + $y2) / 2.0}] $strip
                    dict lappend spans $track_name $xc
                }
            }
        }
        set first [expr {$x1 + $edge + $pitch / 2.0}]
        set last [expr {$first + ($fingers - 1) * $pitch}]
        dict set heads $device [list [expr {$first - $strip}] [expr {$last + $strip}]]
    }

    # gate lanes over the heads, nmos lane above y 0 and pmos lane below the
    # channel's top, each a metal1 bar grown towards the middle for a via
    set lane_n [list [lindex $head_metal 0] [expr {[lindex $head_metal 0] + $lane}]]
    set lane_p [list [expr {$channel - [lindex $head_metal 0] - $lane}] [expr {$channel - [lindex $head_metal 0]}]]
    foreach {device kind key gate even odd} $devices {
        lassign [dict get $heads $device] x1 x2
        lassign [expr {$kind eq "nmos" ? $lane_n : $lane_p}] y1 y2
        shelf::rect metal1 $x1 $y1 $x2 $y2
    }

    # risers join each input's two lanes where its devices overlap
    set risers {}
    foreach {net nmos pmos} {END xnb xpb START xna xpa bar xnf xpf} {
        lassign [dict get $heads $nmos] n1 n2
        lassign [dict get $heads $pmos] p1 p2
        set riser [list [expr {max($n1, $p1)}] [lindex $lane_n 0] [expr {min($n2, $p2)}] [lindex $lane_p 1]]
        shelf::rect metal1 {*}$riser
        dict set risers $net $riser
    }

    # metal2 tracks along their strips
    set tracks {}
    dict for {track_name centres} $spans {
        lassign [dict get $level $track_name] y1 y2
        set x1 [expr {[tcl::mathfunc::min {*}$centres] - $strip - $endcap}]
        set x2 [expr {[tcl::mathfunc::max {*}$centres] + $strip + $endcap}]
        dict set tracks $track_name [list $x1 $y1 $x2 $y2]
    }

    # bar: both rows' tracks rise through the gaps next to the inverter to one
    # metal2 bar in the pmos lane; the inverter's pmos lane reaches back into
    # the gap after the hold device for the via, away from the OUT riser
    set stub_n [expr {[dict get $x xna] + [dict get $width xna] + $gap / 2.0}]
    set stub_p [expr {[dict get $x xpa] + [dict get $width xpa] + $gap / 2.0}]
    lassign [dict get $heads xpf] gate_x1
    shelf::rect metal1 [expr {$stub_p - $strip - $endcap}] [lindex $lane_p 0] $gate_x1 [lindex $lane_p 1]
    shelf::square via1 $stub_p [expr {([lindex $lane_p 0] + [lindex $lane_p 1]) / 2.0}] $strip
    shelf::rect metal2 [expr {min($stub_n, $stub_p - $endcap) - $strip}] [lindex $lane_p 0] [expr {max($stub_n, $stub_p + $endcap) + $strip}] [lindex $lane_p 1]
    shelf::rect metal2 [expr {$stub_n - $strip}] [lindex $level_b 0] [expr {$stub_n + $strip}] [lindex $lane_p 1]
    shelf::rect metal2 [expr {$stub_p - $strip}] [lindex $lane_p 0] [expr {$stub_p + $strip}] [lindex $level_c 1]
    lassign [dict get $tracks bar_n] x1 y1 x2 y2
    dict set tracks bar_n [list [expr {min($x1, $stub_n - $strip)}] $y1 [expr {max($x2, $stub_n + $strip)}] $y2]
    lassign [dict get $tracks bar_p] x1 y1 x2 y2
    dict set tracks bar_p [list [expr {min($x1, $stub_p - $strip)}] $y1 [expr {max($x2, $stub_p + $strip)}] $y2]

    dict for {track_name box} $tracks {shelf::rect metal2 {*}$box}

    # OUT: one metal2 riser from the nmos track to the pmos track, at the
    # middle of the span that both share
    lassign [dict get $tracks OUT_n] n1 - n2
    lassign [dict get $tracks OUT_p] p1 - p2
    set out_x [expr {(max($n1, $p1) + min($n2, $p2)) / 2.0}]
    set out [list [expr {$out_x - $strip}] [lindex $level_b 0] [expr {$out_x + $strip}] [lindex $level_c 1]]
    shelf::rect metal2 {*}$out

    # substrate tap and vss rail, n-well tap and vdd rail
    set left 0.0
    set right [tcl::mathfunc::max {*}[lmap device {xnb xna xnf xpb xpa xpf} {expr {[dict get $x $device] + [dict get $width $device]}}]]
    lassign $vss_rail y1 y2
    shelf::rect psd $left $y1 $right $y2
    shelf::rect psc [expr {$left + 0.07}] [expr {$y1 + 0.12}] [expr {$right - 0.07}] [expr {$y2 - 0.12}]
    shelf::rect metal1 $left $y1 $right $y2
    lassign $vdd_rail y1 y2
    shelf::rect nwell [expr {$left - $well}] [expr {$channel - $well}] [expr {$right + $well}] [expr {$y2 + $well}]
    shelf::rect nsd $left $y1 $right $y2
    shelf::rect nsc [expr {$left + 0.07}] [expr {$y1 + 0.12}] [expr {$right - 0.07}] [expr {$y2 - 0.12}]
    shelf::rect metal1 $left $y1 $right $y2

    # ports
    shelf::pin START metal1 {*}[dict get $risers START] 1
    shelf::pin END metal1 {*}[dict get $risers END] 2
    shelf::pin OUT metal2 {*}$out 3
    shelf::pin VDD metal1 $left [lindex $vdd_rail 0] $right [lindex $vdd_rail 1] 4
    shelf::pin VSS metal1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1] 5
    return $name
}
