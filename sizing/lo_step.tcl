source [file join [file dirname [file normalize [info script]]] lo.tcl]
source [file join [file dirname [file normalize [info script]]] lo_spread.tcl]

namespace eval sizing {
    # lo path candidates, each resting in the study's rest state; widths in um:
    # the first stage's nmos and the chain's taper, pmos over nmos in the chain,
    # then the pulse gate's nmos and pmos, the start input's device that only
    # holds the output, and for nand2_inv the inverter after it. A chain ends
    # at the same last stage as the three-stage chain of the earlier step (two
    # stages with the gates resting low).
    variable lo_candidates {
        nor2        {logic nor2 stages 3 first 1.0 taper 3.26 ratio 2 gate_n 4 gate_p 16 hold 1}
        nand_small  {logic nand2_inv stages 2 first 1.5 taper 1.99 ratio 2 gate_n 4.5 gate_p 4.5 hold 1 final_n 6 final_p 9}
        nand_mid    {logic nand2_inv stages 2 first 1.5 taper 2.5 ratio 2 gate_n 5 gate_p 5 hold 1 final_n 7 final_p 10.5}
        nand_medium {logic nand2_inv stages 2 first 1.5 taper 2.99 ratio 2 gate_n 6 gate_p 6 hold 1 final_n 8 final_p 12}
        nand_large  {logic nand2_inv stages 2 first 1.5 taper 4 ratio 2 gate_n 8 gate_p 8 hold 1 final_n 11 final_p 16}
    }

    # duty rows are read at 1.2 V at every corner, the rest at the corner's supply
    variable lo_supply 1.2
    variable lo_settle 12
    variable lo_sample_settle 8
    variable lo_samples 40
    variable lo_screen 4
    variable lo_mixer_corners {tt ss_cold ss_hot}
    variable lo_gain_settle 48
    variable lo_input_limit 10.0
}

# the lo runs of one combination: every corner at its own supply, and those
# whose supply is not 1.2 V again at 1.2 V
proc sizing::lo_cases {} {
    variable all_corners
    variable lo_supply
    set cases {}
    foreach corner $all_corners {
        dict set cases $corner [list $corner {}]
        if {[dict get [corners::settings $corner] vdd] != $lo_supply} {
            dict set cases ${corner}_1v2 [list $corner [list supply $lo_supply]]
        }
    }
    return $cases
}

# the cases that stand for the duty rows: each corner once, at 1.2 V
proc sizing::lo_duty_cases {} {
    variable all_corners
    variable lo_supply
    lmap corner $all_corners {
        expr {[dict get [corners::settings $corner] vdd] == $lo_supply ? $corner : "${corner}_1v2"}
    }
}

# switch points of the sweep that still hold gain, iip3, gate voltage and
# threshold margin with the margins they must keep
proc sizing::lo_points {derived} {
    set points {}
    dict for {name point} [dict get $derived points] {
        set holds 1
        foreach figure {gain_db iip3_dbm vgs_max_v off_margin_v} {
            if {[choose::score $figure [dict get $point figures $figure]] < 1} {set holds 0}
        }
        if {$holds} {lappend points $name}
    }
    if {![llength $points]} {error "no switch point holds its margins with ideal pulses"}
    return $points
}

proc sizing::lo_start {point corner} {
    list vb_ic [dict get $point vb $corner] k_ic [dict get $point ratio]
}

proc sizing::lo_flat {figures} {
    set flat {}
    dict for {name value} $figures {
        if {[llength $value] > 1} {
            dict for {phase number} $value {dict set flat $name.$phase $number}
        } else {
            dict set flat $name $value
        }
    }
    return $flat
}

# corner runs of every combination of point and candidate
proc sizing::simulate_lo_corners {folder derived} {
    variable lo_candidates
    variable lo_settle
    set runs {}
    set keys {}
    foreach name [sizing::lo_points $derived] {
        set point [dict get $derived points $name]
        dict for {candidate parameters} $lo_candidates {
            dict for {case setting} [sizing::lo_cases] {
                lassign $setting corner options
                set run [file join $folder lo $name $candidate $case]
                set start [dict merge [sizing::lo_start $point $corner] [list settle $lo_settle]]
                lappend runs $run [lo::deck $parameters study_core $corner [dict get $point core] $start $options]
                lappend keys [list $name $candidate $case] $run
            }
        }
    }
    bench::simulate_all $runs
    set records {}
    foreach {key run} $keys {
        if {[catch {lo::figures [lo::read_run $run]} figures]} {error "$run: $figures"}
        lappend records [list lo $key $figures]
    }
    return $records
}

# mismatch samples and mixer benches through the lo path, for the screened
# combinations
proc sizing::simulate_lo_screened {folder derived screened} {
    variable lo_candidates
    variable lo_samples
    variable lo_sample_settle
    variable lo_mixer_corners
    variable lo_gain_settle
    set runs {}
    set samples {}
    set posts {}
    foreach combination $screened {
        lassign [split $combination /] name candidate
        set point [dict get $derived points $name]
        set parameters [dict get $lo_candidates $candidate]
        set core [dict get $point core]
        for {set seed 1} {$seed <= $lo_samples} {incr seed} {
            set run [file join $folder lo_samples $name $candidate $seed]
            set start [dict merge [sizing::lo_start $point tt] [list settle $lo_sample_settle]]
            lappend runs $run [lo::deck $parameters study_core tt $core $start [list seed $seed]]
            lappend samples [list $name $candidate $seed] $run
        }
        foreach corner $lo_mixer_corners {
            foreach bench {gain iip3} {
                set run [file join $folder lo_mixer $name $candidate $corner.$bench]
                set start [sizing::lo_start $point $corner]
                # the gates start at the levels of ideal 25% pulses, and the lo
                # path's own duty moves them, so the gain bench settles twice as long
                if {$bench eq "gain"} {lappend start settle $lo_gain_settle}
                lappend runs $run [lo::mixer_deck $parameters benches/$bench.sp $corner $core $start]
                lappend posts [list $name $candidate $corner $bench] $run
            }
        }
    }
    bench::simulate_all $runs
    set records {}
    foreach {key run} $samples {
        if {[catch {lo::figures [lo::read_run $run]} figures]} {error "$run: $figures"}
        lappend records [list lo_sample $key [dict filter $figures key phase_error_deg idd_ma chain_rise_s chain_fall_s duty_pct duty_edge_pct]]
    }
    foreach {key run} $posts {
        set output [bench::post benches/post/[lindex $key 3].tcl $run]
        lappend records [list lo_mixer $key [bench::figures $output]]
    }
    return $records
}

# every candidate must rest as the study chose, since the vb network is sized for it
proc sizing::lo_check_rest {} {
    variable lo_candidates
    variable rest
    dict for {candidate parameters} $lo_candidates {
        if {[lo::rest $parameters] ne $rest} {error "lo candidate $candidate rests [lo::rest $parameters], not $rest"}
    }
}

proc sizing::simulate_lo {folder derived} {
    sizing::lo_check_rest
    set records [sizing::simulate_lo_corners $folder $derived]
    set lo [sizing::derive_lo $derived $records 0]
    lappend records {*}[sizing::simulate_lo_screened $folder $derived [dict get $lo screened]]
    return $records
}

proc sizing::mean_sigma {values what} {
    set count [llength $values]
    if {$count < 2} {error "$what: $count values, too few for a spread"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# pulse peak of a run, the lowest of its phases
proc sizing::lo_peak {peaks what} {
    if {![dict size $peaks]} {error "$what: no pulse peak"}
    tcl::mathfunc::min {*}[lmap {phase value} $peaks {choose::number "$what peak $phase" $value}]
}

# figures of every combination from the records; complete says whether the
# screened combinations must have their samples and mixer runs
proc sizing::derive_lo {derived records {complete 1}} {
    sizing::lo_check_rest
    variable lo_candidates
    variable lo_samples
    variable lo_screen
    variable lo_mixer_corners
    variable lo_input_limit
    set points [sizing::lo_points $derived]
    set cases [sizing::lo_cases]
    set duty_cases [sizing::lo_duty_cases]
    variable all_corners

    set runs {}
    set samples {}
    set mixer {}
    set checks {}
    foreach record $records {
        lassign $record kind key figures
        switch -- $kind {
            lo {
                if {[dict exists $runs {*}$key]} {error "lo run $key is recorded twice"}
                dict set runs {*}$key $figures
            }
            lo_sample {
                lassign $key name candidate seed
                if {[dict exists $samples $name/$candidate $seed]} {error "lo sample $key is recorded twice"}
                dict set samples $name/$candidate $seed $figures
            }
            lo_check {
                lassign $key check name candidate
                if {[dict exists $checks $check]} {error "the $check check is recorded twice"}
                dict set checks $check [dict create id $name/$candidate key $key figures $figures]
            }
            lo_mixer {
                lassign $key name candidate corner bench
                if {[dict exists $mixer $name/$candidate $corner $bench]} {error "lo mixer run $key is recorded twice"}
                dict set mixer $name/$candidate $corner $bench $figures
            }
        }
    }

    # a run that the step would not make is an error, not a figure left unread
    foreach table [list $runs $samples $mixer] {
        foreach key [dict keys $table] {
            set name [lindex [split $key /] 0]
            if {$name ni $points} {error "the record holds lo runs of $name, which is no point of the step"}
        }
    }
    dict for {name rows} $runs {
        dict for {candidate cases_run} $rows {
            if {![dict exists $lo_candidates $candidate]} {error "the record holds lo runs of $candidate, which is no candidate of the step"}
            foreach case [dict keys $cases_run] {
                if {![dict exists $cases $case]} {error "the record holds a lo run at $case, which is no case of the step"}
            }
        }
    }

    set combinations {}
    foreach name $points {
        set point [dict get $derived points $name]
        dict for {candidate parameters} $lo_candidates {
            set id $name/$candidate
            set row [dict create point $name candidate $candidate rest [lo::rest $parameters]]
            foreach case [dict keys $cases] {
                if {![dict exists $runs $name $candidate $case]} {error "$id: no lo run at $case"}
                dict set row cases $case [dict get $runs $name $candidate $case]
            }

            # duty by both measures over the 1.2 V cases
            set duties {}
            foreach case $duty_cases {
                foreach measure {duty_pct duty_edge_pct} {
                    dict for {phase value} [dict get $row cases $case $measure] {
                        lappend duties [choose::number "$id $case $measure $phase" $value]
                    }
                }
            }
            dict set row duty_min [tcl::mathfunc::min {*}$duties]
            dict set row duty_max [tcl::mathfunc::max {*}$duties]

            # phase error at every corner at its own supply, current, peaks and inputs
            set phases [lmap corner $all_corners {choose::number "$id $corner phase" [dict get $row cases $corner phase_error_deg]}]
            dict set row phase_deg [tcl::mathfunc::max {*}[lmap value $phases {expr {abs($value)}}]]
            set currents [lmap case [dict keys $cases] {choose::number "$id $case idd_ma" [dict get $row cases $case idd_ma]}]
            dict set row idd_ma [tcl::mathfunc::max {*}$currents]
            foreach corner {ss_cold ss_hot} {
                dict set row peak_$corner [sizing::lo_peak [dict get $row cases $corner peak_v] "$id $corner"]
            }
            set inputs {}
            foreach case [dict keys $cases] {lappend inputs {*}[dict values [dict get $row cases $case input_ff]]}
            dict set row input_ff [tcl::mathfunc::max {*}$inputs]

            set figures [dict create \
                gain_db [dict get $point figures gain_db] \
                iip3_dbm [dict get $point figures iip3_dbm] \
                vgs_max_v [dict get $point figures vgs_max_v] \
                off_margin_v [dict get $point figures off_margin_v] \
                duty_margin [expr {min([dict get $row duty_min] - 20, 30 - [dict get $row duty_max])}] \
                phase_deg [dict get $row phase_deg] \
                idd_ma [dict get $row idd_ma]]
            set screen {}
            dict for {figure value} $figures {lappend screen [choose::score $figure $value lo_limits]}
            dict set row screen [tcl::mathfunc::min {*}$screen]
            dict set row screen_figures $figures
            dict set row figures $figures
            dict set combinations $id $row
        }
    }

    # the combinations with the greatest least margin on the corner figures
    # get the mismatch samples and the mixer benches through the lo path; a
    # candidate that loads its input with more than the limit is never screened
    set order {}
    dict for {id row} $combinations {
        if {[dict get $row input_ff] <= $lo_input_limit} {lappend order [list $id [dict get $row screen]]}
    }
    set order [lsort -real -decreasing -index 1 $order]
    set screened [lmap entry [lrange $order 0 [expr {$lo_screen - 1}]] {lindex $entry 0}]
    set result [dict create combinations $combinations screened $screened]
    if {!$complete} {return $result}

    foreach id $screened {
        set row [dict get $combinations $id]
        set errors {}
        for {set seed 1} {$seed <= $lo_samples} {incr seed} {
            if {![dict exists $samples $id $seed]} {error "$id: no mismatch sample $seed"}
            lappend errors [choose::number "$id sample $seed" [dict get $samples $id $seed phase_error_deg]]
        }
        if {[dict size [dict get $samples $id]] != $lo_samples} {error "$id: samples beyond the $lo_samples seeds"}
        lassign [sizing::mean_sigma $errors "$id phase error"] mean sigma
        dict set row sample_mean $mean
        dict set row sample_sigma $sigma
        foreach edge {rise fall} {
            set delays [lmap seed [dict keys [dict get $samples $id]] {choose::number "$id sample $seed chain $edge" [dict get $samples $id $seed chain_${edge}_s]}]
            dict set row chain_$edge [sizing::mean_sigma $delays "$id chain $edge"]
        }
        dict set row figures phase_3sigma [expr {abs($mean) + 3 * $sigma}]

        foreach {bench figure} {gain cg_db iip3 iip3_dbm} {
            set values {}
            foreach corner $lo_mixer_corners {
                if {![dict exists $mixer $id $corner $bench $figure]} {error "$id: the $bench run through the lo path at $corner gave no $figure"}
                set value [sizing::lowest [dict get $mixer $id $corner $bench $figure] "$id $bench through the lo path at $corner"]
                dict set row mixer $bench $corner $value
                lappend values $value
            }
            dict set row figures [dict get {gain gain_db iip3 iip3_dbm} $bench] [tcl::mathfunc::min {*}$values]
        }
        dict set combinations $id $row
    }
    dict set result combinations $combinations
    dict set result checks $checks
    return $result
}

proc sizing::chosen_lo {lo} {
    set candidates {}
    foreach id [dict get $lo screened] {
        dict set candidates $id [dict get $lo combinations $id figures]
    }
    choose::pick $candidates lo_limits
}

proc sizing::report_lo {derived lo pick} {
    variable rest
    variable lo_candidates
    variable lo_settle
    variable lo_sample_settle
    variable lo_samples
    variable lo_screen
    variable lo_mixer_corners
    variable lo_input_limit
    variable all_corners
    set combinations [dict get $lo combinations]
    set out {}

    lappend out "## LO path" ""
    lappend out "Four equal inverter chains buffer the four 50% inputs, and four equal pulse gates form the 25% phases from them, each from the two 50% phases that bound its pulse. Each pulse gate takes the input whose edge starts its pulse on the device next to its output (the top of a NAND2's nmos stack, the bottom of a NOR2's pmos stack) and the input that ends it on the device below, so that all four phases see the same stack. The start input's pull-up in a NAND2 (pull-down in a NOR2) only holds the output, because the end input has already turned the output over by the time the start input leaves, so it is drawn at the small hold width and loads its chain less. The number of chain stages sets the state in which the four pulse outputs rest while all four inputs are low, and every candidate rests $rest, the state that the VB network section chooses: [expr {$rest eq "low" ? {two stages before a NAND2 and inverter, three before a NOR2} : {three stages before a NAND2 and inverter, four before a NOR2}}]. Each chain ends in the same last stage as the three-stage chain of the earlier LO step, which rested high."
    lappend out ""
    lappend out "| Phase | Pulse | Input that starts it | Input that ends it |"
    lappend out "|---|---|---|---|"
    foreach {phase pulse start end} {
        lo_p0 {LOI and not LOQ} {LOI rising} {LOQ rising}
        lo_p1 {LOI and LOQ} {LOQ rising} {LOI falling}
        lo_p2 {not LOI and LOQ} {LOI falling} {LOQ falling}
        lo_p3 {not LOI and not LOQ} {LOQ falling} {LOI rising}
    } {
        lappend out "| $phase | $pulse | $start | $end |"
    }
    lappend out ""
    lappend out "Every device is written as one instance a finger of at most $::lo::finger um, each with its share of the diffusion areas and perimeters of the whole device. The extracted layout has one device a finger, and the kit's mismatch model draws once a device, with a length spread of 2 nm that does not shrink with the device's width, so a multi-finger instance would overstate the phase spread. Each pulse output drives a route of 15 fF and its coupling cap in series with the two switch gates of its quad. The runs settle for $lo_settle LO periods from the settled gate and VB levels and read the next 10 at a fixed step of 1/200 of the LO period."
    lappend out ""

    lappend out "### Candidates" ""
    lappend out "| Candidate | Logic | Chain stages | First stage n/p (um) | Taper | Chain p/n | Pulse gate n/p (um) | Hold (um) | Inverter n/p (um) | Largest input capacitance (fF) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    dict for {name parameters} $lo_candidates {
        set inputs [lmap {id row} $combinations {expr {[dict get $row candidate] eq $name ? [dict get $row input_ff] : [continue]}}]
        set first [dict get $parameters first]
        set inverter [expr {[dict exists $parameters final_n] ? "[dict get $parameters final_n]/[dict get $parameters final_p]" : "none"}]
        set hold [expr {[dict exists $parameters hold] ? [dict get $parameters hold] : "none"}]
        lappend out "| $name | [dict get $parameters logic] | [dict get $parameters stages] | $first/[sizing::f %.3g [expr {$first * [dict get $parameters ratio]}]] | [dict get $parameters taper] | [dict get $parameters ratio] | [dict get $parameters gate_n]/[dict get $parameters gate_p] | $hold | $inverter | [sizing::f %.2f [tcl::mathfunc::max {*}$inputs]] |"
    }
    lappend out ""
    lappend out "The input capacitance is the charge that each 50% source delivers on its rising side over a period, over VDD, largest over the corners and points. Each candidate must stay within $lo_input_limit fF, so that the ideal sources do not stand in for a drive that the chip will not have."
    lappend out ""

    lappend out "### Every combination at the corners" ""
    lappend out "The duty is that of every phase by its mean and by its mid-supply crossings over the seven corners at 1.2 V. The phase error is taken at every corner at its own supply, and the supply current is the largest over all eleven runs, the VB feed included. The pulse peak is the lowest of the four phases at 1.08 V, where the gain and two-tone rows of ss_cold and ss_hot run. The least margin counts the ideal-pulse gain, IIP3, gate voltage and threshold margin of the point with these figures."
    lappend out ""
    lappend out "| Point | Candidate | Duty, lowest (%) | Duty, highest (%) | Phase error, largest (deg) | Supply current, largest (mA) | Pulse peak ss_cold (V) | Pulse peak ss_hot (V) | Least margin |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    dict for {id row} $combinations {
        set scores {}
        dict for {name value} [dict get $row screen_figures] {
            dict set scores $name [choose::score $name $value lo_limits]
        }
        lassign [choose::least $scores] least score
        lappend out "| [dict get $row point] | [dict get $row candidate] | [sizing::f %.1f [dict get $row duty_min]] | [sizing::f %.1f [dict get $row duty_max]] | [sizing::f %.2f [dict get $row phase_deg]] | [sizing::f %.2f [dict get $row idd_ma]] | [sizing::f %.2f [dict get $row peak_ss_cold]] | [sizing::f %.2f [dict get $row peak_ss_hot]] | [sizing::f %.2f $score] ($least) |"
    }
    lappend out ""

    lappend out "### Screened combinations" ""
    lappend out "The $lo_screen combinations with the greatest least margin above run $lo_samples mismatch samples at tt (the kit's mos_tt_mismatch section, seeds 1 to $lo_samples, one run each, settled for $lo_sample_settle LO periods), and the gain and two-tone benches with the LO path in place of the ideal pulses at [join $lo_mixer_corners {, }]. The chain delay is that of the chain on LOIN from its input to its output at mid-supply."
    lappend out ""
    lappend out "| Point | Candidate | Phase error, mean (deg) | Phase error, sigma (deg) | Mean plus 3 sigma (deg) | Chain delay sigma, rise/fall (ps) | Gain through the LO path (dB) | IIP3 through the LO path (dBm) | IIP3 with ideal pulses (dBm) |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach id [dict get $lo screened] {
        set row [dict get $combinations $id]
        set point [dict get $derived points [dict get $row point]]
        set spread [lmap edge {rise fall} {sizing::f %.2f [expr {1e12 * [lindex [dict get $row chain_$edge] 1]}]}]
        set gains [lmap corner $lo_mixer_corners {sizing::f %.2f [dict get $row mixer gain $corner]}]
        set intercepts [lmap corner $lo_mixer_corners {sizing::f %.2f [dict get $row mixer iip3 $corner]}]
        set ideal [lmap corner $lo_mixer_corners {sizing::f %.2f [dict get $point iip3 $corner]}]
        lappend out "| [dict get $row point] | [dict get $row candidate] | [sizing::f %+.3f [dict get $row sample_mean]] | [sizing::f %.3f [dict get $row sample_sigma]] | [sizing::f %.3f [dict get $row figures phase_3sigma]] | [join $spread /] | [join $gains /] | [join $intercepts /] | [join $ideal /] |"
    }
    lappend out ""
    lappend out "Gain and IIP3 are given at [join $lo_mixer_corners {, }] in that order, each the lower of I and Q."
    lappend out ""

    # the chosen combination corner by corner
    set id [dict get $pick id]
    set row [dict get $combinations $id]
    lappend out "### The chosen LO path at each corner" ""
    lappend out "| Run | Supply (V) | Duty by mean, p0 to p3 (%) | Duty by crossings, p0 to p3 (%) | Peak, lowest (V) | Phase error (deg) | Supply current (mA) |"
    lappend out "|---|---|---|---|---|---|---|"
    dict for {case setting} [sizing::lo_cases] {
        lassign $setting corner options
        set supply [expr {[dict exists $options supply] ? [dict get $options supply] : [dict get [corners::settings $corner] vdd]}]
        set figures [dict get $row cases $case]
        set mean [lmap value [dict values [dict get $figures duty_pct]] {sizing::f %.1f $value}]
        set edges [lmap value [dict values [dict get $figures duty_edge_pct]] {sizing::f %.1f $value}]
        lappend out "| $corner | $supply | [join $mean /] | [join $edges /] | [sizing::f %.2f [sizing::lo_peak [dict get $figures peak_v] "$id $case"]] | [sizing::f %+.3f [dict get $figures phase_error_deg]] | [sizing::f %.3f [dict get $figures idd_ma]] |"
    }
    lappend out ""
    set tt [dict get $row cases tt]
    set apart [tcl::mathfunc::max {*}[lmap phase [dict keys [dict get $tt duty_pct]] {expr {abs([dict get $tt duty_pct $phase] - [dict get $tt duty_edge_pct $phase])}}]]
    # the next lever for each figure the chosen combination does not hold
    set levers {
        iip3_dbm {IIP3 through the LO path falls furthest at ss_cold and ss_hot, where the supply is 1.08 V and no candidate under 3 mA brings its pulses near VDD (the pulse peak columns above). The leading edge of each pulse runs through the NAND2's series nmos and the inverter's pmos, and the slow corners shorten it most. The next lever is a stronger leading edge at equal charge, the NAND2 skewed towards its nmos stack and the inverter towards its pmos with the duty centred again in the chain, before the switch width or k is raised.}
        phase_3sigma {The phase spread under mismatch comes mostly from the chains' first stage (the spread table below), which is held at the 10 fF input bound, and with the gates resting low the chains already have the fewest stages that give the pulse gates their inputs. The samples ran at tt only. The row also fails at ss_cold and ss_hot, where the slower edges widen the spread. The next lever is a larger first stage, with a larger input capacitance than the 10 fF bound allows for the LO inputs.}
        idd_ma {The LO path's own switched charge is about three times that of the coupled gates (the part table below), so the current is set by the chains, pulse gates and inverters, and the next lever is their charge at equal edge rate.}
        duty_margin {The duty moves with the balance of the pulse's leading and trailing edges, and the next lever is the chain's pmos to nmos ratio.}
        phase_deg {The phase error at the corners comes from the stacks, and the next lever is their order.}
        gain_db {The gain follows the pulse height at the slow corners, as IIP3 does.}
        vgs_max_v {The gate voltage follows VB and k, and the next lever is the VB network.}
        off_margin_v {The off level follows VB and k, and the next lever is the VB network.}
    }
    if {![dict get $pick holds]} {
        set missed {}
        dict for {name value} [dict get $row figures] {
            if {[choose::score $name $value lo_limits] < 1} {lappend missed $name}
        }
        lappend out "### What the chosen combination misses" ""
        lappend out "The chosen combination keeps less than its margin on [join $missed {, }]."
        foreach name $missed {lappend out "" [dict get $levers $name]}
        lappend out ""
    }

    lappend out "### Cross-checks of the LO path" ""
    lappend out "At tt the two duty measures of the chosen LO path lie at most [sizing::f %.2f $apart] points apart on any phase[expr {$apart <= 1 ? ", within the one point that the cross-check allows" : ", more than the one point that the cross-check allows"}]. The mean counts the slow edges and the pulse top under VDD, which the crossings do not."
    lappend out ""
    set checks [dict get $lo checks]
    if {![dict exists $checks charge]} {error "no charge check is recorded"}
    set charge [dict get $checks charge]
    if {[dict get $charge id] ne $id} {error "the charge check is of [dict get $charge id], but the study chooses $id"}
    set figures [dict get $charge figures]
    set corner [lindex [dict get $charge key] 3]
    lappend out "The supply current of the chosen combination at $corner is [sizing::f %.3f [dict get $figures simulated_ma]] mA in the lo deck and [sizing::f %.3f [dict get $figures estimate_ma]] mA from f VDD times the switched capacitance of every node, with the bias and VB feed currents (sizing/lo_charge.tcl), [sizing::f %+.1f [dict get $figures difference_pct]]% apart against the 25% of the cross-check. Each device's gate and junction charge comes from one finger of it in the kit's model at the corner, the load from the coupling cap in series with the switch gates and the 15 fF route. The estimate leaves out the current that flows through both halves of a stage while it switches, which the lo deck holds. The first stage inputs ([sizing::f %.1f [expr {1e15 * [dict get $figures inputs_f]}]] fF for the four) are charged by the LO sources and are not in either figure."
    lappend out ""
    lappend out "| Part | Estimate (mA) |"
    lappend out "|---|---|"
    foreach {part words} {chains {chains, stage outputs and inputs after the first} pulse {pulse gates, inputs and inner nodes} final {inverters after the NAND2} load {route and coupled switch gates} bias {gate bias resistors, 0.75 k^2 VDD / Rb} feed {VB feed}} {
        lappend out "| $words | [sizing::f %.3f [dict get $figures parts_ma $part]] |"
    }
    lappend out "| total | [sizing::f %.3f [dict get $figures estimate_ma]] |"
    lappend out ""

    if {![dict exists $checks spread]} {error "no spread check is recorded"}
    set spread [dict get $checks spread]
    if {[dict get $spread id] ne $id} {error "the spread check is of [dict get $spread id], but the study chooses $id"}
    if {$id ni [dict get $lo screened]} {error "the chosen combination $id has no mismatch samples"}
    set figures [dict get $spread figures]
    set ratios {}
    foreach edge {rise fall} {
        set sampled [lindex [dict get $row chain_$edge] 1]
        set hand [dict get $figures hand_${edge}_s]
        if {$hand <= 0} {error "the hand spread of the chain $edge is $hand s"}
        dict set ratios $edge [expr {$sampled / $hand}]
    }
    set within [expr {[tcl::mathfunc::max {*}[dict values $ratios]] <= 2 && [tcl::mathfunc::min {*}[dict values $ratios]] >= 0.5}]
    lappend out "The delay spread of the chain on LOIN over the $lo_samples mismatch samples is [sizing::f %.3f [expr {1e12 * [lindex [dict get $row chain_rise] 1]}]] ps on its rising output and [sizing::f %.3f [expr {1e12 * [lindex [dict get $row chain_fall] 1]}]] ps on its falling one. From the kit's threshold spread alone (delvto_mm over the square root of each finger's area, fingers averaged by width) times each stage's delay sensitivity to the threshold of the device that drives the edge, found by shifting that device's gate by 10 mV each way (sizing/lo_spread.tcl), it is [sizing::f %.3f [expr {1e12 * [dict get $figures hand_rise_s]}]] and [sizing::f %.3f [expr {1e12 * [dict get $figures hand_fall_s]}]] ps, so the samples read [sizing::f %.2f [dict get $ratios rise]] and [sizing::f %.2f [dict get $ratios fall]] times the threshold figure[expr {$within ? ", within the factor of 2 of the cross-check" : ", beyond the factor of 2 of the cross-check"}]. The samples also hold the kit's mobility, width and length spreads, which the threshold figure leaves out."
    lappend out ""
    lappend out "| Stage | Threshold sigma, nmos/pmos (mV) | Rise, sensitivity to the driving device (ps/mV) | Fall, sensitivity to the driving device (ps/mV) |"
    lappend out "|---|---|---|---|"
    set stages [dict size [dict get $figures sensitivity_s_per_v]]
    dict for {stage kinds} [dict get $figures sigma_v] {
        set cells [list "[sizing::f %.2f [expr {1e3 * [dict get $kinds nmos]}]]/[sizing::f %.2f [expr {1e3 * [dict get $kinds pmos]}]]"]
        foreach edge {rise fall} {
            set kind [lo_spread::driver $stages $stage $edge]
            lappend cells "[sizing::f %.4f [expr {1e9 * [dict get $figures sensitivity_s_per_v $stage $kind $edge]}]] ($kind)"
        }
        lappend out "| $stage | [join $cells { | }] |"
    }
    lappend out ""
    return $out
}

# the supply current of the chosen combination at ff_cold against the
# switched charge of every node (sizing/lo_charge.tcl), and the chain delay
# spread from the threshold sensitivity of each stage (sizing/lo_spread.tcl)
proc sizing::simulate_lo_checks {folder derived pick} {
    variable lo_candidates
    variable lo_sample_settle
    # sourced at the top level, where its namespace is meant to live
    if {![namespace exists ::lo_charge]} {uplevel #0 [list source [file join $::sizing_folder lo_charge.tcl]]}
    lassign [split [dict get $pick id] /] name candidate
    set point [dict get $derived points $name]
    set corner ff_cold
    set parameters [dict get $lo_candidates $candidate]
    set charge_point [dict create core [dict get $point core] cgate_f [dict get $point cgate_f] \
        vb [dict get $point vb $corner] ratio [dict get $point ratio]]
    set run [file join $folder lo_checks charge]
    bench::simulate_all [lo_charge::runs $run $parameters $charge_point $corner]
    set result [lo_charge::evaluate $run $parameters $charge_point $corner]
    set figures [dict create simulated_ma [dict get $result simulated idd_ma] \
        estimate_ma [dict get $result estimate total_ma] parts_ma [dict get $result estimate parts_ma] \
        inputs_f [dict get $result estimate inputs_f] difference_pct [dict get $result difference_pct]]
    set records [list [list lo_check [list charge $name $candidate $corner] $figures]]

    set start [dict merge [sizing::lo_start $point tt] [list settle $lo_sample_settle]]
    set sensitivities [lo_spread::sensitivity [file join $folder lo_checks spread] $parameters study_core tt [dict get $point core] $start]
    set fingers [lo_spread::fingers [lo::netlist $parameters]]
    set hand [lo_spread::hand $sensitivities $fingers [lo_spread::kit]]
    lappend records [list lo_check [list spread $name $candidate tt] [dict create \
        hand_rise_s [dict get $hand rise] hand_fall_s [dict get $hand fall] \
        sigma_v [lo_spread::sigmas $fingers [lo_spread::kit]] sensitivity_s_per_v $sensitivities]]
    return $records
}
