source [file join [file dirname [file normalize [info script]]] vb_hand.tcl]

# the forms are compared on the sweep's limits less the lo estimate
namespace eval choose {
    variable form_limits {}
    foreach {name sense limit margin unit} $limits {
        if {$name ne "lo_est_ma"} {lappend form_limits $name $sense $limit $margin $unit}
    }
    unset name sense limit margin unit
}

namespace eval sizing {
    # vb forms, each with the decoupling and dc block of the network step; the
    # replica is the network the network step chose
    variable forms {
        replica           {vbform 1 rw 0.5u rl 100u wd 200u ngd 40 ld 0.13u}
        falling           {vbform 4 rw 0.5u rl 50u wd 20u ngd 4 ld 0.13u r2 100u wm 20u ngm 4}
        threshold         {vbform 1 rw 0.5u rl 100u wd 2u ngd 1 ld 8u}
        threshold_falling {vbform 4 rw 0.5u rl 12.5u wd 1u ngd 1 ld 1u r2 60u wm 1.7u ngm 1}
        threshold_steep   {vbform 4 rw 0.5u rl 12.5u wd 1u ngd 1 ld 0.7u r2 70u wm 1.4u ngm 1}
    }
    variable form_parameters {vbform rw rl wd ngd ld r2 wm ngm tap}
    variable form_supplies {1.08 1.2 1.32}

    # the stress set at the highest supply with the mim caps at cap_wcs, and
    # iip3 at the lowest supply with them at cap_bcs as well
    variable stress_set {ff_cold ff_hot ss_cold ss_hot}
    variable stress_supply 1.32
    variable mim_large 1.1
    variable mim_small 0.9
    variable mim_small_corners {ss_cold ss_hot}

    # switch points of the sweep run again for the forms that hold the stress set
    variable form_widths {5u 10u 20u}
    variable form_ratios {0.6 0.7 0.8}

    # lo path of the chosen combination, through which the forms are compared
    variable form_candidate nand_medium

    # the lever each form leaves untried, for the report
    variable form_untried {
        replica {A high rest would take the start's excess off the gate, but the pulse gates of the LO path rest low, and the pulse logic is chosen again after this step.}
        falling {A weaker drop keeps VB above VCM + 0.1 V at ff_hot but gives the stress set back at ss_cold, because the subthreshold diode's VB falls by about 0.8 mV/K.}
        threshold {Its VB rises with the supply, and a drop on the same diode is the threshold falling form.}
        threshold_falling {Gain and IIP3 through the LO path are limited by the pulses of the LO path at 1.08 V, which this step leaves as they are; the pulse logic and the first stage are chosen again after it.}
        threshold_steep {A longer drop or a shorter diode lowers VB further at ff_cold, 1.32 V, where it already lies under VCM + 0.1 V.}
    }
}

proc sizing::form_point_name {w ratio} {
    return "w${w}_k$ratio"
}

# the study core of a form at a switch point: the point's switch, coupling and
# bias, the network step's dc block and decoupling, and the form's network
proc sizing::form_core {device network_core form w ratio} {
    variable forms
    variable form_parameters
    if {![dict exists $forms $form]} {error "unknown vb form $form"}
    set core [sizing::core_parameters $w $ratio replica $device]
    foreach name {cdc rdc cvb cvbform cvbw cvbl cvbng} {
        if {[dict exists $network_core $name]} {dict set core $name [dict get $network_core $name]}
    }
    foreach name $form_parameters {dict unset core $name}
    dict merge $core [dict get $forms $form]
}

# vb and feed current of every form at one corner and supply
proc sizing::form_vb_deck {corner supply} {
    variable root
    variable forms
    variable vcm
    set lines [list "vb forms at $corner and $supply V" {*}[corners::header $corner] \
        ".include [file join $root benches study study_core.spice]" "vvcm vcm 0 $vcm"]
    set prints {}
    dict for {form parameters} $forms {
        set arguments [list form=[dict get $parameters vbform]]
        dict for {name value} [dict remove $parameters vbform] {lappend arguments $name=$value}
        lappend lines "vdd_$form vdd_$form 0 $supply" "x$form vb_$form vcm vdd_$form 0 vb_network [join $arguments]"
        lappend prints "echo \"form $form \$&v(vb_$form) \$&i(vdd_$form)\""
    }
    lappend lines .control "set num_threads=1" op {*}$prints "echo \"forms end\"" .endc .end
    return [join $lines \n]\n
}

proc sizing::form_vb_parse {text} {
    variable forms
    set result {}
    lassign [mixer::log_lines $text "forms end"] lines ended
    foreach {index line} $lines {
        if {![string match "form *" $line]} continue
        if {![regexp {^form (\S+) (\S*) (\S*)$} $line -> form vb current]} {error "line $index: cannot read '$line'"}
        if {![dict exists $forms $form]} {error "line $index: unknown form $form"}
        if {[dict exists $result $form]} {error "line $index: form $form given twice"}
        dict set result $form [dict create vb_v [mixer::value $vb "line $index: $form vb"] \
            feed_ua [expr {-1e6 * [mixer::value $current "line $index: $form current"]}]]
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    foreach form [dict keys $forms] {
        if {![dict exists $result $form]} {error "no line for form $form"}
    }
    return $result
}

proc sizing::simulate_form_vb {folder} {
    variable all_corners
    variable form_supplies
    set runs {}
    set keys {}
    foreach corner $all_corners {
        foreach supply $form_supplies {
            set run [file join $folder $corner@$supply]
            lappend runs $run [sizing::form_vb_deck $corner $supply]
            lappend keys [list $corner $supply] $run
        }
    }
    bench::simulate_all $runs
    set records {}
    foreach {key run} $keys {
        if {[catch {sizing::form_vb_parse [mixer::read_log [file join $run run.log]]} parsed]} {error "$run: $parsed"}
        dict for {form figures} $parsed {
            lappend records [list form_vb [list $form {*}$key] $figures]
        }
    }
    return $records
}

proc sizing::form_vb_table {records} {
    set table {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ne "form_vb"} continue
        if {[dict exists $table {*}$key]} {error "form vb $key is recorded twice"}
        dict set table {*}$key $figures
    }
    return $table
}

proc sizing::form_vb {table form corner supply} {
    if {![dict exists $table $form $corner $supply vb_v]} {error "no vb of form $form at $corner and $supply V"}
    dict get $table $form $corner $supply vb_v
}

# stress set and ideal-pulse benches of a form at a switch point, as
# {folder deck ...} and {key folder ...}
proc sizing::form_point_runs {folder table device network_core form w ratio} {
    variable stress_set
    variable stress_supply
    variable mim_large
    variable mim_small
    variable mim_small_corners
    variable bench_corners
    variable settle_steady
    variable settle_start
    set point [sizing::form_point_name $w $ratio]
    set core [sizing::form_core $device $network_core $form $w $ratio]
    set runs {}
    set keys {}
    foreach corner $stress_set {
        set start [list vb_ic [sizing::form_vb $table $form $corner $stress_supply] k_ic $ratio]
        set base [file join $folder $form $point $corner]
        set large [dict merge $core [list mim $mim_large]]
        foreach mode {steady start} {
            set parameters [dict merge $start [expr {$mode eq "steady" ? [list settle $settle_steady] : [list start 1 rest 0 settle $settle_start]}]]
            lappend runs $base.$mode [bench::supply [stress::deck study_core $corner $large $parameters] $stress_supply]
            lappend keys [list form_stress $form $point $corner $mode] $base.$mode
        }
    }
    foreach corner $bench_corners {
        set supply [dict get [corners::settings $corner] vdd]
        set start [list vb_ic [sizing::form_vb $table $form $corner $supply] k_ic $ratio]
        set base [file join $folder $form $point $corner]
        foreach bench {gain iip3} {
            lappend runs $base.$bench [bench::deck benches/$bench.sp study_core $corner $core $start]
            lappend keys [list form_bench $form $point $corner $bench 1] $base.$bench
        }
        if {$corner in $mim_small_corners} {
            set small [dict merge $core [list mim $mim_small]]
            lappend runs $base.iip3_small [bench::deck benches/iip3.sp study_core $corner $small $start]
            lappend keys [list form_bench $form $point $corner iip3 $mim_small] $base.iip3_small
        }
    }
    list $runs $keys
}

# lo start of a form at the bound corners, with the network step's rest
proc sizing::form_start_runs {folder table device network_core form w ratio} {
    variable vb_corners
    variable vb_settle
    variable vb_steps
    set core [sizing::form_core $device $network_core $form $w $ratio]
    set runs {}
    set keys {}
    foreach corner $vb_corners {
        set run [file join $folder $form start $corner]
        lappend runs $run [start::deck study_core $corner $core [list rest 0 settle $vb_settle steps $vb_steps]]
        lappend keys [list form_start $form $corner] $run
    }
    list $runs $keys
}

# gate levels through the lo path at every corner and supply
proc sizing::form_lo_runs {folder table device network_core form w ratio} {
    variable lo_candidates
    variable form_candidate
    variable all_corners
    variable form_supplies
    variable lo_settle
    set point [sizing::form_point_name $w $ratio]
    set core [sizing::form_core $device $network_core $form $w $ratio]
    set candidate [dict get $lo_candidates $form_candidate]
    set runs {}
    set keys {}
    foreach corner $all_corners {
        foreach supply $form_supplies {
            set run [file join $folder $form $point lo $corner@$supply]
            set start [list vb_ic [sizing::form_vb $table $form $corner $supply] k_ic $ratio settle $lo_settle]
            lappend runs $run [lo::deck $candidate study_core $corner $core $start [list supply $supply]]
            lappend keys [list form_lo $form $point $corner $supply] $run
        }
    }
    list $runs $keys
}

# gain and iip3 through the lo path
proc sizing::form_lo_mixer_runs {folder table device network_core form w ratio} {
    variable lo_candidates
    variable form_candidate
    variable bench_corners
    variable mim_small
    variable mim_small_corners
    variable lo_gain_settle
    set point [sizing::form_point_name $w $ratio]
    set core [sizing::form_core $device $network_core $form $w $ratio]
    set candidate [dict get $lo_candidates $form_candidate]
    set runs {}
    set keys {}
    foreach corner $bench_corners {
        set supply [dict get [corners::settings $corner] vdd]
        set start [list vb_ic [sizing::form_vb $table $form $corner $supply] k_ic $ratio]
        set base [file join $folder $form $point lo_mixer $corner]
        lappend runs $base.gain [lo::mixer_deck $candidate benches/gain.sp $corner $core [dict merge $start [list settle $lo_gain_settle]]]
        lappend keys [list form_lo_mixer $form $point $corner gain 1] $base.gain
        lappend runs $base.iip3 [lo::mixer_deck $candidate benches/iip3.sp $corner $core $start]
        lappend keys [list form_lo_mixer $form $point $corner iip3 1] $base.iip3
        if {$corner in $mim_small_corners} {
            set small [dict merge $core [list mim $mim_small]]
            lappend runs $base.iip3_small [lo::mixer_deck $candidate benches/iip3.sp $corner $small $start]
            lappend keys [list form_lo_mixer $form $point $corner iip3 $mim_small] $base.iip3_small
        }
    }
    list $runs $keys
}

# the records of finished runs, each read by the reader of its kind
proc sizing::form_read {keys} {
    set records {}
    foreach {key run} $keys {
        set kind [lindex $key 0]
        set name [lrange $key 1 end]
        switch -- $kind {
            form_stress {set figures [stress::summary $run]}
            form_bench - form_lo_mixer {
                set bench [lindex $key 4]
                set figures [bench::figures [bench::post benches/post/$bench.tcl $run]]
            }
            form_start {
                if {[catch {start::read $run} parsed]} {error "$run: $parsed"}
                if {[catch {start::figures $parsed} figures options]} {
                    if {[dict get $options -errorcode] ne {START UNRECOVERED}} {error "$run: $figures"}
                    set figures [dict create unrecovered $figures vb_rest_v [dict get $parsed vb_rest_v] feed_ua [dict get $parsed feed_ua]]
                }
            }
            form_lo {
                if {[catch {
                    set parsed [lo::read_run $run]
                    set levels [lo::gate_levels $parsed]
                    set lo [lo::figures $parsed]
                } message]} {error "$run: $message"}
                set figures [dict create \
                    gate_peak_v [tcl::mathfunc::min {*}[lmap {gate pair} $levels {lindex $pair 0}]] \
                    gate_top_v [tcl::mathfunc::max {*}[lmap {gate pair} $levels {lindex $pair 0}]] \
                    gate_low_v [tcl::mathfunc::min {*}[lmap {gate pair} $levels {lindex $pair 1}]] \
                    pulse_peak_v [sizing::lo_peak [dict get $lo peak_v] $run] \
                    idd_ma [dict get $lo idd_ma]]
            }
            default {error "unknown form run $kind"}
        }
        lappend records [list $kind $name $figures]
    }
    return $records
}

proc sizing::form_simulate {runs keys} {
    bench::simulate_all $runs
    sizing::form_read $keys
}

# the figures of one form at one switch point from the records
proc sizing::form_point {records form point} {
    variable stress_set
    variable bench_corners
    variable mim_small
    variable mim_small_corners
    set stress {}
    set bench {}
    foreach record $records {
        lassign $record kind key figures
        if {[lrange $key 0 1] ne [list $form $point]} continue
        switch -- $kind {
            form_stress {dict set stress {*}[lrange $key 2 end] $figures}
            form_bench {dict set bench {*}[lrange $key 2 end] $figures}
        }
    }
    set worst {}
    foreach corner $stress_set {
        foreach mode {steady start} {
            if {![dict exists $stress $corner $mode vgs_max_v]} {error "$form $point: no $mode stress run at $corner"}
            set value [choose::number "$form $point $corner $mode" [dict get $stress $corner $mode vgs_max_v]]
            if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $corner $mode]}
        }
    }
    set gains {}
    set iip3s {}
    foreach corner $bench_corners {
        foreach {name figure mim} {gain cg_db 1 iip3 iip3_dbm 1} {
            if {![dict exists $bench $corner $name $mim $figure]} {error "$form $point: no $name run at $corner"}
            set value [sizing::lowest [dict get $bench $corner $name $mim $figure] "$form $point $name at $corner"]
            dict set levels $name $corner $mim $value
            lappend [expr {$name eq "gain" ? "gains" : "iip3s"}] $value
        }
        if {$corner in $mim_small_corners} {
            if {![dict exists $bench $corner iip3 $mim_small iip3_dbm]} {error "$form $point: no iip3 run at $corner with the smaller mim"}
            set value [sizing::lowest [dict get $bench $corner iip3 $mim_small iip3_dbm] "$form $point iip3 at $corner"]
            dict set levels iip3 $corner $mim_small $value
            lappend iip3s $value
        }
    }
    dict create stress $stress worst $worst bench $levels \
        gain_db [tcl::mathfunc::min {*}$gains] iip3_dbm [tcl::mathfunc::min {*}$iip3s] \
        vgs_max_v [lindex $worst 0]
}

# off-state vgs at ff_hot by hand from the form's vb, as the sweep takes it
proc sizing::form_off {table form ratio threshold} {
    variable vcm
    set supply [dict get [corners::settings ff_hot] vdd]
    set off [expr {[sizing::form_vb $table $form ff_hot $supply] - 0.25 * $ratio * $supply - $vcm}]
    dict create off_vgs_v $off off_margin_v [expr {$threshold - $off}]
}

# which forms hold the stress set, the off margin and the start bounds at a
# switch point of the sweep
proc sizing::form_holds {row} {
    expr {[choose::score vgs_max_v [dict get $row vgs_max_v]] >= 1
        && [choose::score off_margin_v [dict get $row off_margin_v]] >= 1
        && [dict get $row start_holds]}
}

proc sizing::form_start_figures {records form} {
    variable vb_corners
    set result [dict create holds 1]
    foreach record $records {
        lassign $record kind key figures
        if {$kind eq "form_start" && [lindex $key 0] eq $form} {dict set result corners [lindex $key 1] $figures}
    }
    foreach corner $vb_corners {
        if {![dict exists $result corners $corner]} {error "$form: no start run at $corner"}
        set figures [dict get $result corners $corner]
        set bounds [expr {[dict exists $figures unrecovered] ? [dict create result fail] : [start::bounds $figures]}]
        dict set result bounds $corner $bounds
        if {[dict get $bounds result] ne "pass"} {dict set result holds 0}
    }
    return $result
}

# the chosen combination's switch point, as w and ratio
proc sizing::form_chosen_point {derived pick} {
    set name [lindex [split [dict get $pick id] /] 0]
    set point [dict get $derived points $name]
    list [dict get $point w] [dict get $point ratio]
}

# every run of the forms step: vb of each form at every corner and supply,
# the stress set, start and benches of each form at the chosen point, the
# sweep again for the forms that hold there, and the lo path at the chosen
# point and at each holding form's best point
proc sizing::simulate_forms {folder derived pick network} {
    variable forms
    variable form_widths
    variable form_ratios
    set device [dict get $derived device]
    set network_core [dict get $network core]
    lassign [sizing::form_chosen_point $derived $pick] w ratio
    set chosen [sizing::form_point_name $w $ratio]

    set records [sizing::simulate_form_vb [file join $folder vb]]
    set table [sizing::form_vb_table $records]
    lappend records {*}[sizing::simulate_forms_hand [file join $folder hand] $table]

    set runs {}
    set keys {}
    foreach form [dict keys $forms] {
        foreach maker {form_point_runs form_start_runs form_lo_runs} {
            lassign [sizing::$maker $folder $table $device $network_core $form $w $ratio] more named
            lappend runs {*}$more
            lappend keys {*}$named
        }
    }
    lappend records {*}[sizing::form_simulate $runs $keys]

    # the sweep again for the forms that hold at the chosen point
    set holding [dict get [sizing::derive_forms_at $derived $records $chosen] holding]
    set runs {}
    set keys {}
    foreach form $holding {
        foreach width $form_widths {
            foreach value $form_ratios {
                if {$width eq $w && $value == $ratio} continue
                lassign [sizing::form_point_runs $folder $table $device $network_core $form $width $value] more named
                lappend runs {*}$more
                lappend keys {*}$named
            }
        }
    }
    lappend records {*}[sizing::form_simulate $runs $keys]

    # through the lo path: the replica as it stands, and each holding form at
    # the chosen point and at its best point of the sweep
    set runs {}
    set keys {}
    set sweep [sizing::derive_forms_sweep $derived $records $holding $w $ratio]
    set cases [list [list replica $w $ratio]]
    foreach form $holding {
        lappend cases [list $form $w $ratio]
        lassign [dict get $sweep $form best] width value
        if {$width ne $w || $value != $ratio} {
            lappend cases [list $form $width $value]
            lassign [sizing::form_lo_runs $folder $table $device $network_core $form $width $value] more named
            lappend runs {*}$more
            lappend keys {*}$named
        }
    }
    foreach case [lsort -unique $cases] {
        lassign [sizing::form_lo_mixer_runs $folder $table $device $network_core {*}$case] more named
        lappend runs {*}$more
        lappend keys {*}$named
    }
    lappend records {*}[sizing::form_simulate $runs $keys]
    return $records
}

# the hand vb of every form at ss_cold and ss_hot at the lowest and highest supply
proc sizing::simulate_forms_hand {folder table} {
    variable forms
    variable form_supplies
    set records {}
    foreach form [dict keys $forms] {
        foreach corner {ss_cold ss_hot} {
            foreach supply [list [lindex $form_supplies 0] [lindex $form_supplies end]] {
                set hand [vb_hand::figure [file join $folder $form $corner@$supply] $corner [dict get $forms $form] $supply]
                lappend records [list form_hand [list $form $corner $supply] $hand]
            }
        }
    }
    return $records
}

# the forms at one switch point: stress set, benches, off margin, and at the
# chosen point the start bounds
proc sizing::derive_forms_at {derived records point {start 1}} {
    variable forms
    variable form_ratios
    set table [sizing::form_vb_table $records]
    if {![regexp {^w(\S+)_k(\S+)$} $point -> w ratio]} {error "'$point' is not a switch point"}
    set threshold [dict get $derived vb ff_hot vth $w]
    set rows {}
    set holding {}
    foreach form [dict keys $forms] {
        if {[catch {sizing::form_point $records $form $point} row]} {
            if {$start} {error $row}
            continue
        }
        set row [dict merge $row [sizing::form_off $table $form $ratio $threshold]]
        if {$start} {
            set figures [sizing::form_start_figures $records $form]
            dict set row start $figures
            dict set row start_holds [dict get $figures holds]
            if {[sizing::form_holds $row]} {lappend holding $form}
        }
        dict set rows $form $row
    }
    dict create rows $rows holding $holding
}

# each holding form's best switch point of the sweep run again, on the
# sweep's own figures and pick
proc sizing::derive_forms_sweep {derived records holding w ratio} {
    variable form_widths
    variable form_ratios
    set result {}
    foreach form $holding {
        set candidates {}
        set rows {}
        foreach width $form_widths {
            foreach value $form_ratios {
                set point [sizing::form_point_name $width $value]
                set row [dict get [sizing::derive_forms_at $derived $records $point 0] rows $form]
                set name [sizing::point_name $width $value replica]
                dict set row lo_est_ma [dict get $derived points $name figures lo_est_ma]
                dict set rows $point $row
                dict set candidates $point [dict filter $row key gain_db iip3_dbm vgs_max_v off_margin_v lo_est_ma]
            }
        }
        set pick [choose::pick $candidates]
        regexp {^w(\S+)_k(\S+)$} [dict get $pick id] -> width value
        dict set result $form [dict create rows $rows pick $pick best [list $width $value]]
    }
    return $result
}

# gate levels and lo path benches of a form at a point
proc sizing::form_lo_rows {records form point} {
    variable bench_corners
    variable mim_small
    variable mim_small_corners
    set levels {}
    set mixer {}
    foreach record $records {
        lassign $record kind key figures
        if {[lrange $key 0 1] ne [list $form $point]} continue
        switch -- $kind {
            form_lo {dict set levels {*}[lrange $key 2 end] $figures}
            form_lo_mixer {dict set mixer {*}[lrange $key 2 end] $figures}
        }
    }
    set result [dict create levels $levels]
    if {![dict size $mixer]} {return $result}
    set gains {}
    set iip3s {}
    foreach corner $bench_corners {
        set cases [list gain 1 cg_db iip3 1 iip3_dbm]
        if {$corner in $mim_small_corners} {lappend cases iip3 $mim_small iip3_dbm}
        foreach {bench mim figure} $cases {
            if {![dict exists $mixer $corner $bench $mim $figure]} {error "$form $point: no $bench run through the lo path at $corner with mim $mim"}
            set value [sizing::lowest [dict get $mixer $corner $bench $mim $figure] "$form $point $bench through the lo path at $corner"]
            dict set result mixer $bench $corner $mim $value
            lappend [expr {$bench eq "gain" ? "gains" : "iip3s"}] $value
        }
    }
    dict set result gain_db [tcl::mathfunc::min {*}$gains]
    dict set result iip3_dbm [tcl::mathfunc::min {*}$iip3s]
    return $result
}

# every figure of the forms step, and the chosen form: of the forms run
# through the lo path at the chosen point, the one whose least margin over
# gain and iip3 through the lo path, the stress set and the off margin is
# greatest and whose start holds; on a tie the smaller feed current
proc sizing::derive_forms {derived records pick} {
    variable forms
    variable stress_supply
    set found 0
    foreach record $records {
        if {[string match form_* [lindex $record 0]]} {set found 1; break}
    }
    if {!$found} {return {}}
    lassign [sizing::form_chosen_point $derived $pick] w ratio
    set chosen [sizing::form_point_name $w $ratio]
    set table [sizing::form_vb_table $records]
    foreach form [dict keys $forms] {
        foreach corner [dict keys [dict get $table $form]] {
            foreach supply [dict keys [dict get $table $form $corner]] {
                sizing::form_vb $table $form $corner $supply
            }
        }
    }

    set hand {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ne "form_hand"} continue
        lassign $key form corner supply
        set simulated [sizing::form_vb $table $form $corner $supply]
        dict set hand $form $corner $supply [dict merge $figures [vb_hand::compare [dict get $figures vb_v] $simulated]]
    }

    set at [sizing::derive_forms_at $derived $records $chosen]
    set holding [dict get $at holding]
    set sweep [sizing::derive_forms_sweep $derived $records $holding $w $ratio]
    set lo {}
    set candidates {}
    foreach form [dict keys $forms] {
        set points [list $chosen]
        if {[dict exists $sweep $form]} {
            lassign [dict get $sweep $form best] width value
            lappend points [sizing::form_point_name $width $value]
        }
        foreach point [lsort -unique $points] {
            dict set lo $form $point [sizing::form_lo_rows $records $form $point]
        }
        set row [dict get $at rows $form]
        if {![dict exists $lo $form $chosen gain_db] || ![dict get $row start_holds]} continue
        set figures [dict create gain_db [dict get $lo $form $chosen gain_db] iip3_dbm [dict get $lo $form $chosen iip3_dbm] \
            vgs_max_v [dict get $row vgs_max_v] off_margin_v [dict get $row off_margin_v]]
        set scores [choose::scores $figures form_limits]
        lassign [choose::least $scores] name score
        set feed [dict get $table $form ff_cold $stress_supply feed_ua]
        dict set candidates $form [dict create figures $figures scores $scores least $name score $score feed_ua $feed]
    }
    set best [sizing::form_pick $candidates]

    # the stress bench against its hand figure at one case
    set case {replica ss_cold steady}
    lassign $case form corner mode
    set simulated [dict get $at rows $form stress $corner $mode vgs_max_v]
    set vb [sizing::form_vb $table $form $corner $stress_supply]
    set cg [expr {2 * [dict get $derived device $corner $w cgate_f]}]
    set cc [dict get [sizing::core_parameters $w $ratio replica [dict get $derived device]] cc]
    set iip3 [dict get $at rows $form bench iip3 $corner 1]
    variable mim_large
    set figure [stress_hand::figure $vb $stress_supply $cc $cg $mim_large $mode iip3_dbm $iip3]
    set stress_check [dict merge [dict create form $form corner $corner mode $mode simulated_v $simulated iip3_dbm $iip3 cg_f $cg cc_f $cc vb_v $vb] \
        $figure [stress_hand::compare [dict get $figure figure_v] $simulated]]

    dict create point $chosen w $w ratio $ratio table $table hand $hand at $at holding $holding \
        sweep $sweep lo $lo candidates $candidates chosen $best stress_check $stress_check
}

# the form whose least score is greatest, on a tie the smaller feed current,
# then the name that sorts first
proc sizing::form_pick {candidates} {
    if {![dict size $candidates]} {error "no vb form with its lo path runs holds the start bounds"}
    set best ""
    foreach form [lsort [dict keys $candidates]] {
        set row [dict get $candidates $form]
        foreach name {score feed_ua} {
            if {![dict exists $row $name]} {error "$form has no $name"}
            choose::number "$form $name" [dict get $row $name]
        }
        if {$best eq "" || [dict get $row score] > [dict get $candidates $best score]
                || ([dict get $row score] == [dict get $candidates $best score] && [dict get $row feed_ua] < [dict get $candidates $best feed_ua])} {
            set best $form
        }
    }
    return $best
}


proc sizing::form_parts {parameters} {
    set text [format "feed %s um" [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters rl]]}]]]
    append text [format ", diode %s/%s um in %s" \
        [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters wd]]}]] \
        [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters ld]]}]] [dict get $parameters ngd]]
    if {[dict get $parameters vbform] == 4} {
        append text [format ", drop %s um, mirror %s/%s um in %s" \
            [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters r2]]}]] \
            [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters wm]]}]] \
            [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $parameters ld]]}]] [dict get $parameters ngm]]
    }
    return $text
}

proc sizing::report_forms {forms} {
    variable all_corners
    variable form_supplies
    variable stress_set
    variable stress_supply
    variable mim_large
    variable mim_small
    variable bench_corners
    variable vb_corners
    variable form_candidate
    set out {}
    if {![dict size $forms]} {return $out}
    set point [dict get $forms point]
    set table [dict get $forms table]
    set names [dict keys $sizing::forms]
    set at [dict get $forms at rows]

    lappend out "## VB forms over the supply range" ""
    lappend out "The replica's VB follows the switch threshold and rises with the supply, so it is highest at ss at 1.32 V, where the gate stress binds, and low at ss_hot at 1.08 V, where IIP3 through the LO path binds. [string totitle [lindex {zero one two three four five six seven eight nine} [llength $names]]] forms are compared at the chosen switch point ($point), each with the network step's DC-block cap and MOS decoupling cap and with the pulse gates resting low. The replica is the network step's choice. The falling replica takes VB below its diode through an rppd drop that carries a mirrored copy of the diode current, so VB falls as the feed current rises with VDD (form 4 of vb_network). The threshold form runs a long, narrow diode near its zero-temperature-coefficient current density, so its VB holds up at hot. The threshold falling form combines the two, and the threshold steep form is the same with a shorter diode and a longer drop, so that VB falls faster with VDD. Every figure of this section was recorded by `tclsh sizing/size_iq_mixer.tcl --forms` on the recorded sweep."
    lappend out ""
    lappend out "| Form | vb_network form | Parts, rppd 0.5 um wide, W/L of the devices |"
    lappend out "|---|---|---|"
    foreach name $names {
        set parameters [dict get $sizing::forms $name]
        lappend out "| $name | [dict get $parameters vbform] | [sizing::form_parts $parameters] |"
    }
    lappend out ""

    lappend out "| VB (V) | Supply (V) | [join $all_corners { | }] | Feed current, largest (uA) |"
    lappend out "|---|---|[string repeat ---| [llength $all_corners]]---|"
    foreach name $names {
        foreach supply $form_supplies {
            set cells [lmap corner $all_corners {sizing::f %.3f [sizing::form_vb $table $name $corner $supply]}]
            set feed [tcl::mathfunc::max {*}[lmap corner $all_corners {dict get $table $name $corner $supply feed_ua}]]
            lappend out "| $name | $supply | [join $cells { | }] | [sizing::f %.1f $feed] |"
        }
    }
    lappend out ""

    # hand cross-check
    set hand [dict get $forms hand]
    if {[dict size $hand]} {
        lappend out "The hand figure of VB takes the diode's I-V from the kit's model at the corner (one device, drain on gate, source at VCM) and each rppd's resistance at the corner, and solves the network for the diode's operating current (sizing/vb_hand.tcl). It must lie within 25 mV of the operating point of the whole network."
        lappend out ""
        lappend out "| Form | Corner | Supply (V) | Hand (V) | Simulated (V) | Difference (mV) | Within 25 mV |"
        lappend out "|---|---|---|---|---|---|---|"
        foreach name $names {
            if {![dict exists $hand $name]} continue
            dict for {corner supplies} [dict get $hand $name] {
                dict for {supply row} $supplies {
                    set simulated [sizing::form_vb $table $name $corner $supply]
                    lappend out "| $name | $corner | $supply | [sizing::f %.3f [dict get $row vb_v]] | [sizing::f %.3f $simulated] | [sizing::f %+.1f [expr {1e3 * ([dict get $row vb_v] - $simulated)}]] | [expr {[dict get $row holds] ? "yes" : "no"}] |"
                }
            }
        }
        lappend out ""

        # slopes over supply and temperature, by hand and simulated
        lappend out "The slopes of VB over the supply (1.08 to 1.32 V) and over temperature (ss_cold to ss_hot) follow, each cell the hand figure and then the simulated one."
        lappend out ""
        lappend out "| Form | dVB/dVDD ss_cold (V/V) | dVB/dVDD ss_hot (V/V) | dVB/dT at 1.08 V (mV/K) | dVB/dT at 1.32 V (mV/K) |"
        lappend out "|---|---|---|---|---|"
        foreach name $names {
            if {![dict exists $hand $name]} continue
            set by_hand {}
            set by_run {}
            dict for {corner supplies} [dict get $hand $name] {
                dict for {supply row} $supplies {
                    lappend by_hand [list $corner $supply] [dict get $row vb_v]
                    lappend by_run [list $corner $supply] [sizing::form_vb $table $name $corner $supply]
                }
            }
            set slopes_hand [vb_hand::slopes $by_hand]
            set slopes_run [vb_hand::slopes $by_run]
            set cells {}
            foreach corner {ss_cold ss_hot} {
                lappend cells "[sizing::f %.3f [dict get $slopes_hand dvb_dvdd $corner]], [sizing::f %.3f [dict get $slopes_run dvb_dvdd $corner]]"
            }
            foreach supply {1.08 1.32} {
                lappend cells "[sizing::f %.2f [expr {1e3 * [dict get $slopes_hand dvb_dt $supply]}]], [sizing::f %.2f [expr {1e3 * [dict get $slopes_run dvb_dt $supply]}]]"
            }
            lappend out "| $name | [join $cells { | }] |"
        }
        lappend out ""
    }

    # stress set
    lappend out "### Stress set" ""
    lappend out "The stress set is the largest gate-to-channel voltage of the gate-stress bench with the +2.68 dBm tone over a whole beat, steady and from LO start at the low rest, at ff_cold, ff_hot, ss_cold and ss_hot, each with the supply at $stress_supply V and the MIM caps at [sizing::f %.2f $mim_large] times nominal (cap_wcs). These runs stand beside the locked corners. The off margin is the threshold at ff_hot less the off-state VGS, VB - 0.25 k VDD - VCM, and the start bounds are those of the section on VB at LO start (lowest VB at least VCM + 0.1 V and back within 10 mV in 500 ns at [join $vb_corners {, }]). The limit is 1.65 V and the study keeps 0.05 V."
    lappend out ""
    set header {}
    foreach corner $stress_set {lappend header "$corner steady" "$corner start"}
    lappend out "| Form | [join $header { | }] | Largest (V) | Off margin (V) | Start bounds | Holds |"
    lappend out "|---|[string repeat ---| [llength $header]]---|---|---|---|"
    foreach name $names {
        set row [dict get $at $name]
        set cells {}
        foreach corner $stress_set {
            foreach mode {steady start} {lappend cells [sizing::f %.3f [dict get $row stress $corner $mode vgs_max_v]]}
        }
        set start [expr {[dict get $row start_holds] ? "hold" : "fail"}]
        set holds [expr {$name in [dict get $forms holding] ? "yes" : "no"}]
        lappend out "| $name | [join $cells { | }] | [sizing::f %.3f [dict get $row vgs_max_v]] | [sizing::f %.3f [dict get $row off_margin_v]] | $start | $holds |"
    }
    lappend out ""
    lappend out "| Form | Corner | Lowest VB (V) | Highest VB (V) | Recovery (ns) | Feed current (uA) |"
    lappend out "|---|---|---|---|---|---|"
    foreach name $names {
        set start [dict get $at $name start]
        foreach corner $vb_corners {
            set figures [dict get $start corners $corner]
            if {[dict exists $figures unrecovered]} {
                lappend out "| $name | $corner | not recovered | | | [sizing::f %.2f [dict get $figures feed_ua]] |"
            } else {
                lappend out "| $name | $corner | [sizing::f %.3f [dict get $figures vb_lowest_v]] | [sizing::f %.3f [dict get $figures vb_highest_v]] | [sizing::f %.1f [expr {1e9 * [dict get $figures recovery_s]}]] | [sizing::f %.2f [dict get $figures feed_ua]] |"
            }
        }
    }
    lappend out ""

    set check [dict get $forms stress_check]
    lappend out "By hand, the [dict get $check form] form's steady figure at [dict get $check corner] is VB ([sizing::f %.3f [dict get $check vb_v]] V) plus 0.75 k VDD with k = [sizing::f %.3f [dict get $check k]] of the larger MIM, a gate peak of [sizing::f %.3f [dict get $check gate_peak_v]] V, less the channel's lowest level. The channel swings by the tone's share that reaches half the mixer's differential input impedance (1009.7 ohm at -46.7 degrees, the DC-block section at 1.5 pF and tt) behind 50 ohm and the DC block, [sizing::f %.3f [dict get $check linear_swing_v]] V, less a cubic compression by the run's own IIP3 at that corner ([sizing::f %.2f [dict get $check iip3_dbm]] dBm), which leaves [sizing::f %.3f [dict get $check swing_v]] V (sizing/vb_hand.tcl, stress_hand). The hand figure is [sizing::f %.3f [dict get $check figure_v]] V against [sizing::f %.3f [dict get $check simulated_v]] V simulated, [sizing::f %+.1f [expr {1e3 * [dict get $check difference_v]}]] mV, [expr {[dict get $check holds] ? "within" : "outside"}] the 50 mV of the cross-check. Without the compression the hand figure would read [sizing::f %.3f [expr {[dict get $check gate_peak_v] - [dict get $check channel_low_v] - [dict get $check swing_v] + [dict get $check linear_swing_v]}]] V, [sizing::f %+.1f [expr {1e3 * ([dict get $check gate_peak_v] - [dict get $check channel_low_v] - [dict get $check swing_v] + [dict get $check linear_swing_v] - [dict get $check simulated_v])}]] mV from the run, because the tone compresses the channel's swing."
    lappend out ""

    # ideal pulses at the chosen point
    lappend out "With ideal 25% pulses at $point, gain and IIP3 read as follows, IIP3 also with the MIM caps at [sizing::f %.2f $mim_small] times nominal (cap_bcs) at ss_cold and ss_hot."
    lappend out ""
    lappend out "| Form | Gain, worst (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 ss_cold, smaller MIM (dBm) | IIP3 ss_hot, smaller MIM (dBm) |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach name $names {
        set bench [dict get $at $name bench]
        lappend out "| $name | [sizing::f %.2f [dict get $at $name gain_db]] | [sizing::f %.2f [dict get $bench iip3 tt 1]] | [sizing::f %.2f [dict get $bench iip3 ss_cold 1]] | [sizing::f %.2f [dict get $bench iip3 ss_hot 1]] | [sizing::f %.2f [dict get $bench iip3 ss_cold $mim_small]] | [sizing::f %.2f [dict get $bench iip3 ss_hot $mim_small]] |"
    }
    lappend out ""

    # sweep again
    dict for {name sweep} [dict get $forms sweep] {
        lappend out "### Switch points with the $name form" ""
        lappend out "The sweep's gain, IIP3 and stress benches ran again with the $name form at the switch points below, with ideal pulses, the stress set in place of the sweep's ff_cold and ff_hot runs and IIP3 with the smaller MIM as well. The start bounds were run at $point only. The LO estimate is the sweep's."
        lappend out ""
        lappend out "| Point | Gain, worst (dB) | IIP3, worst (dBm) | Stress set, largest (V) | Off margin (V) | LO estimate (mA) | Least margin |"
        lappend out "|---|---|---|---|---|---|---|"
        dict for {id row} [dict get $sweep rows] {
            lassign [choose::least [choose::scores $row]] least score
            lappend out "| $id | [sizing::f %.2f [dict get $row gain_db]] | [sizing::f %.2f [dict get $row iip3_dbm]] | [sizing::f %.3f [dict get $row vgs_max_v]] | [sizing::f %.3f [dict get $row off_margin_v]] | [sizing::f %.2f [dict get $row lo_est_ma]] | [sizing::f %.2f $score] ($least) |"
        }
        lappend out ""
        lappend out "The best of these on the sweep's rule is [dict get $sweep pick id]."
        lappend out ""
    }

    # gate levels through the lo path
    lappend out "### Gate levels through the LO path" ""
    lappend out "Each switch gate's high and low level through the LO path ($form_candidate, sizing/lo.sp without RF) at every corner and supply, with the lowest of the four gate peaks as the gate high, the lowest gate level as its low and the lowest pulse peak. The supply current is the whole VDD current of the run, the LO path with the VB network's feed. Gain and IIP3 through the LO path stand beside the rows where they were run, at each corner's own supply with nominal MIM."
    lappend out ""
    lappend out "| Form | Point | Corner | Supply (V) | VB (V) | Gate high (V) | Gate low (V) | Pulse peak (V) | Supply current (mA) | Gain (dB) | IIP3 (dBm) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name points} [dict get $forms lo] {
        dict for {id rows} $points {
            if {![dict size [dict get $rows levels]]} continue
            foreach corner $all_corners {
                foreach supply $form_supplies {
                    set level [dict get $rows levels $corner $supply]
                    set gain ""
                    set iip3 ""
                    if {[dict exists $rows mixer gain $corner 1] && $supply == [dict get [corners::settings $corner] vdd]} {
                        set gain [sizing::f %.2f [dict get $rows mixer gain $corner 1]]
                        set iip3 [sizing::f %.2f [dict get $rows mixer iip3 $corner 1]]
                    }
                    lappend out "| $name | $id | $corner | $supply | [sizing::f %.3f [sizing::form_vb $table $name $corner $supply]] | [sizing::f %.3f [dict get $level gate_peak_v]] | [sizing::f %.3f [dict get $level gate_low_v]] | [sizing::f %.3f [dict get $level pulse_peak_v]] | [sizing::f %.3f [dict get $level idd_ma]] | $gain | $iip3 |"
                }
            }
        }
    }
    lappend out ""

    lappend out "| Form | Point | Gain, worst (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 ss_cold, smaller MIM (dBm) | IIP3 ss_hot, smaller MIM (dBm) |"
    lappend out "|---|---|---|---|---|---|---|---|"
    dict for {name points} [dict get $forms lo] {
        dict for {id rows} $points {
            if {![dict exists $rows gain_db]} continue
            set mixer [dict get $rows mixer]
            lappend out "| $name | $id | [sizing::f %.2f [dict get $rows gain_db]] | [sizing::f %.2f [dict get $mixer iip3 tt 1]] | [sizing::f %.2f [dict get $mixer iip3 ss_cold 1]] | [sizing::f %.2f [dict get $mixer iip3 ss_hot 1]] | [sizing::f %.2f [dict get $mixer iip3 ss_cold $mim_small]] | [sizing::f %.2f [dict get $mixer iip3 ss_hot $mim_small]] |"
        }
    }
    lappend out ""

    # what each form holds, and what it leaves untried
    lappend out "### What each form leaves" ""
    foreach name $names {
        set row [dict get $at $name]
        set faults {}
        if {[choose::score vgs_max_v [dict get $row vgs_max_v]] < 1} {
            lassign [dict get $row worst] value corner mode
            lappend faults "its stress set reads [sizing::f %.3f $value] V at $corner ($mode), over the 1.60 V that keeps the margin"
        }
        if {[choose::score off_margin_v [dict get $row off_margin_v]] < 1} {
            lappend faults "its off margin is [sizing::f %.3f [dict get $row off_margin_v]] V, under the 0.1 V kept"
        }
        foreach corner $vb_corners {
            if {[dict get $row start bounds $corner result] eq "pass"} continue
            set figures [dict get $row start corners $corner]
            if {[dict exists $figures unrecovered]} {
                lappend faults "its VB does not recover after the start at $corner"
            } else {
                lappend faults "its VB falls to [sizing::f %.3f [dict get $figures vb_lowest_v]] V at $corner, under VCM + 0.1 V"
            }
        }
        set verdict [expr {[llength $faults] ? "fails: [join $faults {, and }]" : "holds the stress set, the off margin and the start bounds"}]
        lappend out "The $name form $verdict. [dict get $sizing::form_untried $name]"
        lappend out ""
    }

    # choice
    set chosen [dict get $forms chosen]
    set row [dict get $forms candidates $chosen]
    lappend out "### Chosen form" ""
    lappend out "Of the forms run through the LO path whose start holds its bounds, the one chosen has the greatest least margin over gain and IIP3 through the LO path, the stress set and the off margin, each in units of the margin it must keep, and on a tie the smaller feed current."
    lappend out ""
    lappend out "| Form | Gain (dB) | IIP3 (dBm) | Stress set (V) | Off margin (V) | Least margin | Feed current at ff_cold, $stress_supply V (uA) |"
    lappend out "|---|---|---|---|---|---|---|"
    dict for {name candidate} [dict get $forms candidates] {
        set figures [dict get $candidate figures]
        lappend out "| $name | [sizing::f %.2f [dict get $figures gain_db]] | [sizing::f %.2f [dict get $figures iip3_dbm]] | [sizing::f %.3f [dict get $figures vgs_max_v]] | [sizing::f %.3f [dict get $figures off_margin_v]] | [sizing::f %.2f [dict get $candidate score]] ([dict get $candidate least]) | [sizing::f %.1f [dict get $candidate feed_ua]] |"
    }
    lappend out ""
    lappend out "The $chosen form is chosen, with its least margin on [dict get $row least] ([sizing::f %.2f [dict get $row score]] of the margin it must keep). The sizes carry it at $point with the network step's decoupling, and the switch point and LO path stay as the LO path step chose them."
    lappend out ""
    return $out
}
