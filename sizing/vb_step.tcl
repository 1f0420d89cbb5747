source [file join [file dirname [file normalize [info script]]] start.tcl]
source [file join [file dirname [file normalize [info script]]] stress.tcl]

namespace eval sizing {
    # lo start with vb free: corners, rest levels of the pulse outputs, vb
    # decoupling caps, feed scales and cap forms
    variable vb_corners {ss_cold ff_cold ff_hot}
    variable vb_rests {high 1 low 0}
    variable vb_caps {0.25p 0.5p 1p 2p 4p 6p}
    variable vb_scales {1 2 4}
    variable vb_forms {mim mos}
    variable vb_settle 1440
    variable vb_steps 50

    # hand dip checked against this run, within this share of the simulated dip
    variable vb_check {rest high form mim scale 1 cvb 1p corner ff_cold}
    variable vb_check_share 0.25

    # mos cap: gate length and widest finger in um, sized on the gate
    # capacitance of a reference device at tt with its gate at tt's vb
    variable vb_mos_l 4
    variable vb_mos_finger 5
    variable vb_mos_reference {w 10 ng 2}

    # area bases, lengths in um
    # rppd_array_vb: one 0.5 by 200 um bar between two dummies, bounding box 4.62 by 203.02 um
    variable vb_feed_cell {w 0.5 l 200 width 4.62 length 203.02}
    # switch_quad_w20: four 10 um units, bounding box 23.2 by 7.69 um
    variable vb_device_cell {gate_w 40 width 23.2 length 7.69}
    # contacted diffusion between gates (Cnt_a + 2 Cnt_f) and the gate end cap (Gat_c)
    variable vb_gate_space 0.38
    variable vb_end_cap 0.18
    # the mos cap's allowance is the drawn switch_quad_vb (four 1.26 um fingers
    # 4 um long, one dummy finger at each end, tracks and tap: 203.6 um2) over
    # its gate-pitch area of 29.0 um2, and the mim array is held to twice its
    # plate area
    variable vb_mos_allowance 7.0
    variable vb_mim_allowance 2.0
    variable vb_mim_density 1.5
}

proc sizing::vb_rest_level {rest} {
    variable vb_rests
    if {![dict exists $vb_rests $rest]} {error "unknown rest '$rest', not one of [join [dict keys $vb_rests] {, }]"}
    dict get $vb_rests $rest
}

proc sizing::vb_id {form scale cvb} {
    return "$form s$scale $cvb"
}

proc sizing::vb_parse_id {id} {
    variable vb_forms
    if {![regexp {^(\S+) s([0-9]+) (\S+)$} $id -> form scale cvb] || $form ni $vb_forms} {
        error "'$id' is not a vb variant such as 'mim s1 1p'"
    }
    sizing::si $cvb
    dict create form $form scale $scale cvb $cvb
}

proc sizing::vb_folder {id} {
    string map {{ } _} $id
}

# the point's room between the rest vb and vcm + 0.1 V, and its hand dip, at a corner
proc sizing::vb_room {point corner} {
    variable vcm
    expr {[dict get $point vb $corner] - $vcm - $::start::headroom}
}

proc sizing::vb_hand {point corner cvb} {
    set vdd [dict get [corners::settings $corner] vdd]
    start::hand_dip [dict get $point core cc] [dict get $point cgate_f] [sizing::si $cvb] $vdd
}

# the variants that run, and the reason for each one left out. With a high
# rest a cap whose hand dip exceeds twice the room at some corner cannot hold
# the lowest vb, since the simulated dip stays well above half the hand
# figure, so below that only the hand-dip check runs, and the largest cap left
# out with the mim cap at the largest s, where the feed refills the most during
# the fall. With a low rest the start pushes vb up, so the lowest vb is the
# rest vb less ripple and a larger cap only slows the diode's pull-down and
# adds area: the two smallest caps run at every scale and form, and the
# largest with the mim cap at s 1 for the slowest pull-down.
proc sizing::vb_plan {point} {
    variable vb_rests
    variable vb_caps
    variable vb_scales
    variable vb_forms
    variable vb_corners
    variable vb_check

    # the hand-dip rule for a high rest, on the worst corner of each cap
    set rule {}
    foreach cvb $vb_caps {
        set worst 0
        set reason ""
        foreach corner $vb_corners {
            set hand [sizing::vb_hand $point $corner $cvb]
            set room [sizing::vb_room $point $corner]
            if {$hand > 2 * $room && $hand / $room > $worst} {
                set worst [expr {$hand / $room}]
                set reason [format "hand dip %.0f mV at %s, over twice the %.0f mV room" [expr {1e3 * $hand}] $corner [expr {1e3 * $room}]]
            }
        }
        dict set rule $cvb $reason
        if {$reason ne ""} {set nearest $cvb}
    }
    set kept [list [sizing::vb_id [dict get $vb_check form] [dict get $vb_check scale] [dict get $vb_check cvb]]]
    if {[info exists nearest]} {lappend kept [sizing::vb_id mim [lindex $vb_scales end] $nearest]}

    set runs {}
    set pruned {}
    set small [lrange $vb_caps 0 1]
    set large [lindex $vb_caps end]
    foreach rest [dict keys $vb_rests] {
        foreach form $vb_forms {
            foreach scale $vb_scales {
                foreach cvb $vb_caps {
                    set id [sizing::vb_id $form $scale $cvb]
                    set reason ""
                    if {$rest eq "high"} {
                        if {$id ni $kept} {set reason [dict get $rule $cvb]}
                    } elseif {$cvb ni $small && !($form eq "mim" && $scale == 1 && $cvb eq $large)} {
                        set reason "low rest, cap above the two smallest"
                    }
                    if {$reason eq ""} {
                        lappend runs [list $rest $id]
                    } else {
                        lappend pruned [list $rest $id $reason]
                    }
                }
            }
        }
    }
    dict create runs $runs pruned $pruned
}

# gate capacitance and gate current of the reference mos cap, its gate at vb
proc sizing::vb_mos_deck {corner vb} {
    variable vb_mos_l
    variable vb_mos_reference
    set lines [list "mos decoupling cap of vb at $corner" {*}[corners::header $corner] \
        "xcap 0 g 0 0 sg13_lv_nmos w=[dict get $vb_mos_reference w]u l=${vb_mos_l}u ng=[dict get $vb_mos_reference ng]" \
        "vg g 0 dc $vb ac 1" \
        .control "set num_threads=1" "set numdgt=12" op \
        "let igate_a = -i(vg)" "print igate_a" \
        "ac lin 1 1e6 1e6" \
        "let cgg_f = -imag(i(vg)) / (2 * pi * 1e6)" "print cgg_f" \
        "echo \"mos end\"" .endc .end]
    return [join $lines \n]\n
}

proc sizing::vb_mos_parse {text} {
    set result [bench::printed $text "mos end" {igate_a cgg_f}]
    foreach name {igate_a cgg_f} {
        if {![dict exists $result $name]} {error "no $name"}
    }
    if {[dict get $result cgg_f] <= 0} {error "cgg_f is not positive ([dict get $result cgg_f])"}
    return $result
}

# the reference cap at tt, which sizes every mos cap, and at each corner of the sweep
proc sizing::simulate_vb_mos {folder point {workers {}}} {
    variable vb_corners
    variable vb_mos_l
    variable vb_mos_reference
    set corners [list tt {*}$vb_corners]
    set runs {}
    foreach corner $corners {
        lappend runs [file join $folder $corner] [sizing::vb_mos_deck $corner [dict get $point vb $corner]]
    }
    bench::simulate_all $runs $workers
    set records {}
    foreach corner $corners {
        set run [file join $folder $corner]
        if {[catch {sizing::vb_mos_parse [mixer::read_log [file join $run run.log]]} figures]} {error "$run: $figures"}
        dict set figures vb_v [dict get $point vb $corner]
        dict set figures w_um [dict get $vb_mos_reference w]
        dict set figures l_um $vb_mos_l
        lappend records [list vb_mos $corner $figures]
    }
    return $records
}

# width and fingers of the mos cap for cvb, from the reference at tt
proc sizing::vb_mos_size {mos cvb} {
    variable vb_mos_finger
    if {![dict exists $mos tt cgg_f] || ![dict exists $mos tt w_um]} {error "no mos cap reference at tt"}
    set per_um [expr {[dict get $mos tt cgg_f] / [dict get $mos tt w_um]}]
    set width [expr {[sizing::si $cvb] / $per_um}]
    # the cap is drawn as a switch quad, four equal units, on the 10 nm grid
    set fingers [expr {4 * max(1, int(ceil($width / (4 * $vb_mos_finger) - 1e-9)))}]
    set finger [expr {max(0.3, round(100 * $width / $fingers) / 100.0)}]
    dict create w_um [format %.2f [expr {$fingers * $finger}]] ng $fingers
}

# study core parameters of a variant: the feed scaled by s keeps vb, and the
# cap is ideal (mim) or an nmos with its gate on vb (mos)
proc sizing::vb_core {point id mos} {
    variable vb_mos_l
    set variant [sizing::vb_parse_id $id]
    set core [dict get $point core]
    if {[dict get $core vbform] != 1} {error "the point's vb network is form [dict get $core vbform], not the replica"}
    set scale [dict get $variant scale]
    dict set core rl [format %.6gu [expr {1e6 * [sizing::si [dict get $core rl]] / $scale}]]
    dict set core wd [format %.6gu [expr {1e6 * [sizing::si [dict get $core wd]] * $scale}]]
    dict set core ngd [expr {[dict get $core ngd] * $scale}]
    dict set core cvb [dict get $variant cvb]
    if {[dict get $variant form] eq "mos"} {
        set size [sizing::vb_mos_size $mos [dict get $variant cvb]]
        dict set core cvbform 1
        dict set core cvbw [dict get $size w_um]u
        dict set core cvbl ${vb_mos_l}u
        dict set core cvbng [dict get $size ng]
    }
    return $core
}

proc sizing::vb_mos_records {records} {
    set mos {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ne "vb_mos"} continue
        if {[dict exists $mos $key]} {error "the mos cap at $key is recorded twice"}
        dict set mos $key $figures
    }
    return $mos
}

# the start runs of the plan, as {folder deck ...} and {key folder ...}
proc sizing::vb_start_runs {folder point mos} {
    variable vb_corners
    variable vb_settle
    variable vb_steps
    set runs {}
    set keys {}
    foreach entry [dict get [sizing::vb_plan $point] runs] {
        lassign $entry rest id
        set core [sizing::vb_core $point $id $mos]
        foreach corner $vb_corners {
            set run [file join $folder start $rest [sizing::vb_folder $id] $corner]
            set parameters [list rest [sizing::vb_rest_level $rest] settle $vb_settle steps $vb_steps]
            lappend runs $run [start::deck study_core $corner $core $parameters]
            lappend keys [list $rest $id $corner] $run
        }
    }
    list $runs $keys
}

# {vb_start key figures} of each run; a run that does not settle back is
# recorded as unrecovered with its reason, any other fault stops the step
proc sizing::read_vb_start {keys} {
    set records {}
    foreach {key run} $keys {
        if {[catch {start::read $run} parsed]} {error "$run: $parsed"}
        if {[catch {start::figures $parsed} figures options]} {
            if {[dict get $options -errorcode] ne {START UNRECOVERED}} {error "$run: $figures"}
            set figures [dict create unrecovered $figures vb_rest_v [dict get $parsed vb_rest_v] feed_ua [dict get $parsed feed_ua]]
        }
        lappend records [list vb_start $key $figures]
    }
    return $records
}

# the mos cap reference and the lo start of every variant of the plan at every corner
proc sizing::simulate_vb {folder point {workers {}}} {
    set records [sizing::simulate_vb_mos [file join $folder mos] $point $workers]
    lassign [sizing::vb_start_runs $folder $point [sizing::vb_mos_records $records]] runs keys
    bench::simulate_all $runs $workers
    lappend records {*}[sizing::read_vb_start $keys]
    return $records
}

# the gate voltage with the rated tone from lo start and steady, at ff_cold
# and ff_hot, with the variant's network, as sizing::simulate reads it
proc sizing::simulate_vb_stress {folder point variant rest {workers {}}} {
    variable stress_corners
    variable settle_steady
    variable settle_start
    set level [sizing::vb_rest_level $rest]
    set mos {}
    if {[dict get [sizing::vb_parse_id $variant] form] eq "mos"} {
        set mos [sizing::vb_mos_records [sizing::simulate_vb_mos [file join $folder mos] $point $workers]]
    }
    set core [sizing::vb_core $point $variant $mos]
    set runs {}
    set keys {}
    foreach corner $stress_corners {
        set start [list vb_ic [dict get $point vb $corner] k_ic [dict get $point ratio]]
        set base [file join $folder stress $rest [sizing::vb_folder $variant] $corner]
        lappend runs $base.steady [stress::deck study_core $corner $core [dict merge $start [list settle $settle_steady]]]
        lappend runs $base.start [stress::deck study_core $corner $core [dict merge $start [list start 1 rest $level settle $settle_start]]]
        lappend keys [list $rest $variant $corner steady] $base.steady [list $rest $variant $corner start] $base.start
    }
    bench::simulate_all $runs $workers
    set records {}
    foreach {key run} $keys {
        lappend records [list vb_stress $key [stress::summary $run]]
    }
    return $records
}

# area of a variant in um2 by part: feed, diode and cap
proc sizing::vb_area {point id mos} {
    variable vb_feed_cell
    variable vb_device_cell
    variable vb_gate_space
    variable vb_end_cap
    variable vb_mos_allowance
    variable vb_mim_allowance
    variable vb_mim_density
    variable vb_mos_l
    set core [sizing::vb_core $point $id $mos]

    # feed: the cell's area over its bar and heads, on the scaled bar
    dict with vb_feed_cell {}
    set head [expr {($length - $l) / 2}]
    set ratio [expr {$width * $length / ($w * ($l + 2 * $head))}]
    set rw [expr {1e6 * [sizing::si [dict get $core rw]]}]
    set rl [expr {1e6 * [sizing::si [dict get $core rl]]}]
    set feed [expr {$ratio * $rw * ($rl + 2 * $head)}]

    # diode: the switch quad's area per um of gate width
    set per_um [expr {[dict get $vb_device_cell width] * [dict get $vb_device_cell length] / [dict get $vb_device_cell gate_w]}]
    set diode [expr {$per_um * 1e6 * [sizing::si [dict get $core wd]]}]

    if {[dict exists $core cvbform] && [dict get $core cvbform] == 1} {
        set fingers [dict get $core cvbng]
        set finger [expr {1e6 * [sizing::si [dict get $core cvbw]] / $fingers}]
        set cap [expr {$vb_mos_allowance * ($fingers * ($vb_mos_l + $vb_gate_space) + $vb_gate_space) * ($finger + 2 * $vb_end_cap)}]
    } else {
        set cap [expr {$vb_mim_allowance * 1e15 * [sizing::si [dict get $core cvb]] / $vb_mim_density}]
    }
    dict create feed $feed diode $diode cap $cap total [expr {$feed + $diode + $cap}]
}

# the variant of least area among those that hold, or "" when none does; on
# equal areas the smaller id in text order, so the pick never hangs on the order
proc sizing::vb_choose {variants} {
    set best ""
    dict for {id row} $variants {
        if {![dict exists $row holds] || ![dict exists $row area]} {error "$id has no holds or area"}
        if {![dict get $row holds]} continue
        set area [mixer::value [dict get $row area] "$id area"]
        if {$best eq "" || $area < $best_area || ($area == $best_area && [string compare $id $best] < 0)} {
            set best $id
            set best_area $area
        }
    }
    return $best
}

# whether the hand dip lies within the check's share of the simulated dip,
# above or below it; both sides are taken in whole nanovolts, because a hand
# dip of 0.15 V reads 0.05000000000000002 V under a simulated 0.2 V
proc sizing::vb_within {hand dip} {
    variable vb_check_share
    set hand [mixer::value $hand "hand dip"]
    set dip [mixer::value $dip "simulated dip"]
    expr {round(1e9 * abs($hand - $dip)) <= round(1e9 * $vb_check_share * $dip)}
}

# figures of every variant of the plan from the records, the choice of each
# rest state and the hand-dip check; a run of the plan that is missing, or a
# run that is not in the plan, is an error
proc sizing::derive_vb {records point} {
    variable vb_corners
    variable vb_rests
    variable vb_check
    set plan [sizing::vb_plan $point]
    set mos [sizing::vb_mos_records $records]
    set runs {}
    set stress {}
    foreach record $records {
        lassign $record kind key figures
        switch -- $kind {
            vb_start {
                if {[dict exists $runs {*}$key]} {error "vb start run $key is recorded twice"}
                dict set runs {*}$key $figures
            }
            vb_stress {
                if {[dict exists $stress {*}$key]} {error "vb stress run $key is recorded twice"}
                dict set stress {*}$key $figures
            }
        }
    }
    foreach corner [list tt {*}$vb_corners] {
        if {![dict exists $mos $corner]} {error "no mos cap reference at $corner"}
    }
    set planned [dict get $plan runs]
    dict for {rest rows} $runs {
        dict for {id corners} $rows {
            if {[list $rest $id] ni $planned} {error "the record holds vb start runs of $rest $id, which is not in the plan"}
            foreach corner [dict keys $corners] {
                if {$corner ni $vb_corners} {error "the record holds a vb start run of $rest $id at $corner, which is no corner of the step"}
            }
        }
    }

    set variants {}
    foreach entry $planned {
        lassign $entry rest id
        set row [dict merge [sizing::vb_parse_id $id] [dict create rest $rest]]
        set holds 1
        foreach corner $vb_corners {
            if {![dict exists $runs $rest $id $corner]} {error "$rest $id: no vb start run at $corner"}
            set figures [dict get $runs $rest $id $corner]
            if {[dict exists $figures unrecovered]} {
                set bounds [dict create result fail]
            } else {
                set bounds [start::bounds $figures]
                dict set figures hand_dip_v [sizing::vb_hand $point $corner [dict get $row cvb]]
            }
            if {[dict get $bounds result] ne "pass"} {set holds 0}
            dict set row corners $corner [dict create figures $figures bounds $bounds]
        }
        dict set row holds $holds
        dict set row parts [sizing::vb_area $point $id $mos]
        dict set row area [dict get $row parts total]
        dict set variants $rest $id $row
    }

    set choice {}
    foreach rest [dict keys $vb_rests] {
        dict set choice $rest [expr {[dict exists $variants $rest] ? [sizing::vb_choose [dict get $variants $rest]] : ""}]
    }

    # hand dip against every rest-high run at the check's corner
    set corner [dict get $vb_check corner]
    set check_id [sizing::vb_id [dict get $vb_check form] [dict get $vb_check scale] [dict get $vb_check cvb]]
    set rest [dict get $vb_check rest]
    if {![dict exists $variants $rest $check_id]} {error "the hand-dip check's run $rest $check_id is not in the record"}
    set rows {}
    dict for {id row} [dict get $variants $rest] {
        set figures [dict get $row corners $corner figures]
        if {[dict exists $figures unrecovered]} {
            lappend rows $id [dict create unrecovered [dict get $figures unrecovered]]
            continue
        }
        set dip [expr {[dict get $figures vb_rest_v] - [dict get $figures vb_lowest_v]}]
        set hand [dict get $figures hand_dip_v]
        lappend rows $id [dict create dip_v $dip hand_v $hand ratio [expr {$hand / $dip}]]
    }
    set checked [dict get $rows $check_id]
    if {[dict exists $checked unrecovered]} {error "the hand-dip check's run has not recovered: [dict get $checked unrecovered]"}
    set within [sizing::vb_within [dict get $checked hand_v] [dict get $checked dip_v]]
    set check [dict create id $check_id rest $rest corner $corner within $within figures $checked rows $rows]

    dict create point $point plan $plan mos $mos variants $variants choice $choice check $check stress $stress
}

# one figure of a variant at each corner, joined for a table cell
proc sizing::vb_cells {row corners name scale format} {
    set cells {}
    foreach corner $corners {
        set figures [dict get $row corners $corner figures]
        if {[dict exists $figures unrecovered]} {
            lappend cells "not recovered"
        } else {
            lappend cells [format $format [expr {$scale * [dict get $figures $name]}]]
        }
    }
    join $cells " / "
}

# markdown lines of the vb start study for docs/sizing.md
proc sizing::report_vb {derived} {
    variable vb_corners
    variable vb_caps
    variable vb_settle
    variable vb_steps
    variable vb_mos_l
    variable vb_mos_finger
    variable vb_check_share
    variable vb_feed_cell
    variable vb_device_cell
    variable vb_gate_space
    variable vb_end_cap
    variable vb_mos_allowance
    variable vb_mim_allowance
    variable vb_mim_density
    variable vcm
    variable rest
    set point [dict get $derived point]
    set variants [dict get $derived variants]
    set choice [dict get $derived choice]
    set mos [dict get $derived mos]
    set tail $::start::tail
    set limit [expr {1e9 * $::start::recovery_limit}]
    set floor [expr {$vcm + $::start::headroom}]
    set corners [join $vb_corners {, }]

    set out {}
    lappend out "## VB at LO start" ""
    lappend out "VB is left free at LO start. While the LO inputs are low the pulse outputs rest, all high or all low, and the gates sit at VB. Once the LO runs, each pulse output averages VDD/4. With a high rest the four coupling caps then draw about 3 Cc VDD out of VB, which the feed refills slowly, and with a low rest they push about Cc VDD into VB, which the diode takes back. The deck sizing/start.sp starts the study core from its operating point at rest, with no initial condition, and runs ideal 25% pulses for $vb_settle LO periods ([sizing::f %.0f [expr {1e9 * $vb_settle / $::sizing::flo}]] ns) at $vb_steps steps a period after one period at rest, with no RF input."
    lappend out ""
    lappend out "The settled VB is the mean of the per-period means of VB over the last $tail LO periods, and the recovery time runs from the start to the end of the last period whose mean lies more than 10 mV from it. A run whose last $tail period means spread more than 10 mV about their mean, or whose settled VB lies more than 10 mV from its rest VB, has not recovered and fails. A network must keep VB at or above VCM + [sizing::f %.1f $::start::headroom] V ([sizing::f %.2f $floor] V) after the start and recover within [sizing::f %.0f $limit] ns at $corners."
    lappend out ""
    set feed [dict get $point core]
    lappend out "Each variant scales the replica's feed by s, a feed bar of length [sizing::f %.3g [expr {1e6 * [sizing::si [dict get $feed rl]]}]]/s um and a diode s times [sizing::f %.3g [expr {1e6 * [sizing::si [dict get $feed wd]]}]] um wide in s times [dict get $feed ngd] fingers, which keeps VB, and decouples VB with Cvb. Cvb is either a MIM array, an ideal cap in the study core, or an sg13_lv_nmos with its gate on VB and drain, source and body on VSS, [sizing::f %.3g $vb_mos_l] um long in fingers of at most [sizing::f %.3g $vb_mos_finger] um, whose width gives Cvb at tt with the gate at tt's VB. The MOS cap's gate capacitance and gate current follow, per um of width, from the kit's model on a [dict get $::sizing::vb_mos_reference w] um reference in [dict get $::sizing::vb_mos_reference ng] fingers at each corner's VB (1 MHz)."
    lappend out ""
    lappend out "| Corner | VB (V) | Gate capacitance (fF/um) | Gate current (nA/um) |"
    lappend out "|---|---|---|---|"
    dict for {corner figures} $mos {
        set width [dict get $figures w_um]
        lappend out "| $corner | [sizing::f %.3f [dict get $figures vb_v]] | [sizing::f %.2f [expr {1e15 * [dict get $figures cgg_f] / $width}]] | [sizing::f %.3f [expr {1e9 * [dict get $figures igate_a] / $width}]] |"
    }
    lappend out ""

    # plan
    set plan [dict get $derived plan]
    set ran [llength [dict get $plan runs]]
    set left [llength [dict get $plan pruned]]
    set high_left {}
    set low_left 0
    foreach entry [dict get $plan pruned] {
        lassign $entry state id
        if {$state eq "high"} {lappend high_left [sizing::si [dict get [sizing::vb_parse_id $id] cvb]]} else {incr low_left}
    }
    set shares {}
    set worst {}
    if {[dict exists $variants high]} {
        dict for {id row} [dict get $variants high] {
            dict for {corner run} [dict get $row corners] {
                set figures [dict get $run figures]
                if {![dict exists $figures unrecovered]} {
                    lappend shares [list [expr {([dict get $figures vb_rest_v] - [dict get $figures vb_lowest_v]) / [dict get $figures hand_dip_v]}] $id $corner]
                }
            }
        }
    }
    lappend out "The sweep takes Cvb from [string map {p { pF}} [lindex $vb_caps 0]] to [string map {p { pF}} [lindex $vb_caps end]] and s from 1 to 4. Of its [expr {$ran + $left}] variants $ran ran at every corner, [expr {3 * $ran}] runs, and $left were left out where the outcome follows from the physics."
    lappend out ""
    if {[llength $high_left] && [llength $shares]} {
        set largest [tcl::mathfunc::max {*}$high_left]
        set shares [lsort -real -index 0 $shares]
        lassign [lindex $shares 0] least least_id least_corner
        set most [lindex $shares end 0]

        # the largest share of its hand dip that a variant left out may show
        # and still hold, at its worst corner
        set needed ""
        foreach cap [lsort -unique -real $high_left] {
            foreach corner $vb_corners {
                set share [expr {[sizing::vb_room $point $corner] / [sizing::vb_hand $point $corner [format %gp [expr {1e12 * $cap}]]]}]
                if {![dict exists $worst $cap] || $share < [lindex [dict get $worst $cap] 0]} {dict set worst $cap [list $share $corner]}
            }
        }
        dict for {cap entry} $worst {
            if {$needed eq "" || [lindex $entry 0] > [lindex $needed 0]} {set needed [list {*}$entry $cap]}
        }
        lassign $needed share corner cap
        set verdict [expr {$least > $share ? "below every run, so none of these [llength $high_left] variants can hold the lowest VB" : "which some runs reach, so the rule does not rule out every one of these [llength $high_left] variants"}]
        lappend out "With a high rest the hand dip 3 Cc VDD / (Cvb + 4 (Cc + Cg)) exceeds twice the room between the rest VB and [sizing::f %.2f $floor] V at some corner for every Cvb up to [sizing::f %.3g [expr {1e12 * $largest}]] pF. The simulated dip of the runs lies between [sizing::f %.2f $least] ($least_id at $least_corner) and [sizing::f %.2f $most] of the hand figure, because the feed refills VB during the fall, the more so the larger s. A variant left out would hold only with a dip under [sizing::f %.2f $share] of its hand figure (Cvb [sizing::f %.3g [expr {1e12 * $cap}]] pF at $corner), $verdict. Among them only the hand-dip check's variant runs, and the MIM cap of [sizing::f %.3g [expr {1e12 * $largest}]] pF at s [lindex $::sizing::vb_scales end], the nearest case to holding."
        lappend out ""
    }
    lappend out "With a low rest the start pushes VB up, so the lowest VB is the rest VB less the LO ripple, and a larger cap only slows the diode's pull-down and adds area. The two smallest caps therefore run at every scale and form, and the largest with the MIM cap at s 1 for the slowest pull-down, which leaves out $low_left variants."
    lappend out ""

    # every variant
    lappend out "| Rest | Cap | s | Cvb (pF) | Lowest VB, $corners (V) | Recovery, $corners (ns) | Area (um2) | Holds |"
    lappend out "|---|---|---|---|---|---|---|---|"
    dict for {state rows} $variants {
        dict for {id row} $rows {
            set lowest [sizing::vb_cells $row $vb_corners vb_lowest_v 1 %.3f]
            set recovery [sizing::vb_cells $row $vb_corners recovery_s 1e9 %.0f]
            set form [dict get {mim MIM mos MOS} [dict get $row form]]
            lappend out "| $state | $form | [dict get $row scale] | [sizing::f %.3g [expr {1e12 * [sizing::si [dict get $row cvb]]}]] | $lowest | $recovery | [sizing::f %.0f [dict get $row area]] | [expr {[dict get $row holds] ? "yes" : "no"}] |"
        }
    }
    lappend out ""

    # area bases
    dict with vb_feed_cell {}
    set head [expr {($length - $l) / 2}]
    set per_um [expr {[dict get $vb_device_cell width] * [dict get $vb_device_cell length] / [dict get $vb_device_cell gate_w]}]
    lappend out "The area of each variant is an estimate for each part from cells drawn earlier, since the variants themselves are not drawn."
    lappend out ""
    lappend out "| Part | Basis |"
    lappend out "|---|---|"
    lappend out "| feed | rppd bar width times its length plus two heads of [sizing::f %.2f $head] um, times [sizing::f %.2f [expr {$width * $length / ($w * $length)}]] for the dummy bars and spacing, both from rppd_array_vb as drawn at the earlier sizes ($width by $length um for a $w by $l um bar) |"
    lappend out "| diode | [sizing::f %.2f $per_um] um2 per um of gate width, from switch_quad_w20 ([dict get $vb_device_cell width] by [dict get $vb_device_cell length] um for [dict get $vb_device_cell gate_w] um of switch gate width) |"
    lappend out "| MIM Cvb | [sizing::f %.3g $vb_mim_allowance] times the plate area at [sizing::f %.3g $vb_mim_density] fF/um2 |"
    lappend out "| MOS Cvb | fingers at a pitch of the gate length plus [sizing::f %.2f $vb_gate_space] um of contacted diffusion, each as wide as its gate plus two [sizing::f %.2f $vb_end_cap] um end caps, times [sizing::f %.3g $vb_mos_allowance] for the dummy fingers, Metal2 tracks and substrate tap of the switch quad that draws it (switch_quad_vb, 203.6 um2 for 29.0 um2 of gate pitch) |"
    lappend out ""

    # choice
    lappend out "### Chosen VB network of each rest state" ""
    lappend out "The choice of each rest state is the variant of least area whose start holds both bounds at every corner. The LO path's pulse gates rest $rest (sizing::rest)."
    lappend out ""
    lappend out "| Rest | Variant | Feed (um2) | Diode (um2) | Cvb (um2) | Area (um2) |"
    lappend out "|---|---|---|---|---|---|"
    dict for {state id} $choice {
        if {$id eq ""} {
            lappend out "| $state | none holds | | | | |"
            continue
        }
        set parts [dict get $variants $state $id parts]
        lappend out "| $state | $id | [sizing::f %.0f [dict get $parts feed]] | [sizing::f %.0f [dict get $parts diode]] | [sizing::f %.0f [dict get $parts cap]] | [sizing::f %.0f [dict get $parts total]] |"
    }
    lappend out ""
    lappend out "| Rest | Corner | VB at rest (V) | Lowest VB (V) | Highest VB (V) | Settled VB (V) | Recovery (ns) | Recovery to rest VB (ns) | Feed current (uA) |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    dict for {state id} $choice {
        if {$id eq ""} continue
        foreach corner $vb_corners {
            set figures [dict get $variants $state $id corners $corner figures]
            lappend out "| $state | $corner | [sizing::f %.3f [dict get $figures vb_rest_v]] | [sizing::f %.3f [dict get $figures vb_lowest_v]] | [sizing::f %.3f [dict get $figures vb_highest_v]] | [sizing::f %.3f [dict get $figures vb_settled_v]] | [sizing::f %.1f [expr {1e9 * [dict get $figures recovery_s]}]] | [sizing::f %.1f [expr {1e9 * [dict get $figures recovery_rest_s]}]] | [sizing::f %.2f [dict get $figures feed_ua]] |"
        }
    }
    lappend out ""
    dict for {state id} $choice {
        if {$id eq ""} continue
        set order [lsort -real -index 1 [lmap {other row} [dict get $variants $state] {
            if {![dict get $row holds] || $other eq $id} continue
            list $other [dict get $row area]
        }]]
        set sentence "With a $state rest the next smallest network that holds is [expr {[llength $order] ? "[lindex $order 0 0] at [sizing::f %.0f [lindex $order 0 1]] um2" : "none"}]."
        if {[dict get $variants $state $id form] eq "mos"} {
            set width [dict get [sizing::vb_mos_size $mos [dict get $variants $state $id cvb]] w_um]
            set largest {0 ""}
            foreach corner $vb_corners {
                set gate [expr {1e6 * [dict get $mos $corner igate_a] / [dict get $mos $corner w_um] * $width}]
                set share [expr {$gate / [dict get $variants $state $id corners $corner figures feed_ua]}]
                if {$share > [lindex $largest 0]} {set largest [list $share $corner $gate]}
            }
            lassign $largest share corner gate
            append sentence " The MOS cap of $id is [sizing::f %.2f $width] um wide and draws at most [sizing::f %.1f [expr {1e3 * $gate}]] nA of gate current ($corner), [sizing::f %.1f [expr {100 * $share}]]% of the feed current there."
        }
        lappend out $sentence ""
    }
    lappend out "With ideal pulses only the VB network draws from VDD, so the feed current is the mean VDD current over the last $tail periods. The recovery to the rest VB counts the periods whose mean lies more than 10 mV from the rest VB instead of the settled one, and it is the longer of the two where VB still creeps back at the end of the run."
    lappend out ""

    # hand dip
    set check [dict get $derived check]
    set figures [dict get $check figures]
    lappend out "### Cross-check of the dip" ""
    lappend out "With a high rest the hand dip of VB is 3 Cc VDD / (Cvb + 4 (Cc + Cg)), with Cc = [sizing::f %.1f [expr {1e15 * [dict get $point core cc]}]] fF and Cg = [sizing::f %.1f [expr {1e15 * [dict get $point cgate_f]}]] fF, the gate charge of the two switches on a gate net at tt. For [dict get $check id] at [dict get $check corner] it is [sizing::f %.3f [dict get $figures hand_v]] V against a simulated dip (rest VB less lowest VB) of [sizing::f %.3f [dict get $figures dip_v]] V[expr {[dict get $check within] ? ", within the [sizing::f %.0f [expr {100 * $vb_check_share}]]% of the cross-check" : ", beyond the [sizing::f %.0f [expr {100 * $vb_check_share}]]% of the cross-check"}]. The feed already refills VB during the fall, which the hand figure leaves out, so the hand figure lies above the simulated one. Every run with a high rest at [dict get $check corner]:"
    lappend out ""
    lappend out "| Variant | Dip (V) | Hand dip (V) | Hand over simulated |"
    lappend out "|---|---|---|---|"
    dict for {id row} [dict get $check rows] {
        if {[dict exists $row unrecovered]} {
            lappend out "| $id | not recovered | | |"
        } else {
            lappend out "| $id | [sizing::f %.3f [dict get $row dip_v]] | [sizing::f %.3f [dict get $row hand_v]] | [sizing::f %.2f [dict get $row ratio]] |"
        }
    }
    lappend out ""

    # gate voltage with the chosen network
    set stress [dict get $derived stress]
    if {[dict size $stress]} {
        lappend out "### Gate voltage from LO start with the chosen network" ""
        lappend out "The gate-stress bench (sizing/stress.sp) runs again with the chosen network in the study core, with the +2.68 dBm tone, steady and from LO start at the network's own rest, as in the sweep of the switch point. The limit is 1.65 V."
        lappend out ""
        set largest ""
        lappend out "| Rest | Variant | Corner | Steady (V) | From LO start (V) | Gate peak from start (V) | Gate low from start (V) | Mean VB from start (V) |"
        lappend out "|---|---|---|---|---|---|---|---|"
        dict for {state ids} $stress {
            dict for {id corners} $ids {
                dict for {corner modes} $corners {
                    foreach mode {steady start} {
                        if {![dict exists $modes $mode vgs_max_v]} {error "$state $id: no $mode gate run at $corner"}
                    }
                    set start [dict get $modes start]
                    foreach mode {steady start} {
                        set value [dict get $modes $mode vgs_max_v]
                        if {$largest eq "" || $value > [lindex $largest 0]} {set largest [list $value $state $corner $mode]}
                    }
                    lappend out "| $state | $id | $corner | [sizing::f %.3f [dict get $modes steady vgs_max_v]] | [sizing::f %.3f [dict get $start vgs_max_v]] | [sizing::f %.3f [dict get $start gate_peak_v]] | [sizing::f %.3f [dict get $start gate_low_v]] | [sizing::f %.3f [dict get $start vb_mean_v]] |"
                }
            }
        }
        lassign $largest value state corner mode
        set limit [choose::limit vgs_max_v]
        lappend out "" "The largest is [sizing::f %.3f $value] V ($state rest, $corner, [expr {$mode eq "start" ? "from LO start" : "steady"}]), [sizing::f %.0f [expr {1e3 * ([dict get $limit limit] - $value)}]] mV under the limit, against the [sizing::f %.0f [expr {1e3 * [dict get $limit margin]}]] mV that the chosen point keeps."
        lappend out ""
    }
    return $out
}
