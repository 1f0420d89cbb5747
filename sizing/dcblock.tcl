namespace eval sizing {
    # the reference cap, the gain drop allowed below it at every bench corner,
    # and the agreement asked of the hand loss with the simulated one
    variable dcblock_reference 5p
    variable dcblock_drop 0.5
    variable dcblock_tolerance 0.3

    # input impedance at the rf tone, harmonic 61 of the gain bench's 40 MHz fourier
    variable dcblock_frf 2.44e9
    variable dcblock_harmonic 61
}

proc sizing::dcblock_name {point} {
    if {[dict exists $point name]} {return [dict get $point name]}
    sizing::point_name [dict get $point w] [dict get $point ratio] [dict get $point network]
}

proc sizing::dcblock_rest_level {rest} {
    if {![dict exists {low 0 high 1} $rest]} {error "rest is '$rest', not low or high"}
    dict get {low 0 high 1} $rest
}

# the gain deck with the differential voltage and current at the switches'
# side of the dc block, each through the bench's own fourier
proc sizing::dcblock_zin_deck {deck} {
    set lines [split $deck \n]
    set at [lsearch -all -regexp $lines {^\s*echo\s+"level\M}]
    if {[llength $at] != 1} {error "the gain deck has [llength $at] lines that echo the level, not one"}
    set inserted [list \
        {let rf_node = v(xdut.rf_p) - v(xdut.rf_n)} \
        {let rf_current = (v(rfp_src) - v(RFP) - v(rfn_src) + v(RFN)) / 100} \
        {fourier 40e6 rf_node rf_current}]
    join [linsert $lines [lindex $at 0] {*}$inserted] \n
}

# magnitude and phase of the rf harmonic of one fourier table, every row of
# the table read strictly by mixer::fourier_table
proc sizing::dcblock_row {lines vector} {
    variable dcblock_harmonic
    variable dcblock_frf
    set count [llength $lines]
    set found {}
    for {set index 0} {$index < $count} {incr index} {
        if {[string trim [lindex $lines $index]] ne "Fourier analysis for $vector:"} continue
        if {[llength $found]} {error "line [expr {$index + 1}]: a second table for $vector"}
        set named $index
        lassign [mixer::fourier_table $lines $index $vector] index table
        if {![dict exists $table $dcblock_harmonic]} {error "$vector has [dict size $table] harmonics, not $dcblock_harmonic"}
        lassign [dict get $table $dcblock_harmonic] frequency magnitude phase
        # the name, the count, a blank line, the column names and the rule come before row 0
        set where "line [expr {$named + 6 + $dcblock_harmonic}]"
        if {abs($frequency / $dcblock_frf - 1) > 1e-6} {
            error "$where: $vector harmonic $dcblock_harmonic is at [format %g $frequency] Hz, not $dcblock_frf Hz"
        }
        if {$magnitude <= 0} {error "$where: $vector harmonic $dcblock_harmonic has no magnitude ([format %g $magnitude])"}
        set found [list $magnitude $phase]
    }
    if {![llength $found]} {error "no fourier table for $vector"}
    return $found
}

# differential input impedance of the mixer at the rf tone, from a gain run's
# log; ngspice's phases are those of sine terms, so the ratio of the two is
# the impedance's own angle
proc sizing::dcblock_zin {text} {
    set lines [split $text \n]
    set index 0
    set ended 0
    foreach line $lines {
        incr index
        set line [string trim $line]
        if {[regexp -nocase {\m(error|warning)} $line]} {error "line $index: ngspice says '$line'"}
        if {$line eq "bench end"} {set ended 1}
    }
    if {!$ended} {error "no end marker, ngspice stopped early"}
    lassign [sizing::dcblock_row $lines rf_node] voltage voltage_deg
    lassign [sizing::dcblock_row $lines rf_current] current current_deg
    set angle [expr {fmod($voltage_deg - $current_deg, 360.0)}]
    if {$angle > 180} {set angle [expr {$angle - 360}]}
    if {$angle <= -180} {set angle [expr {$angle + 360}]}
    dict create rf_node_v $voltage rf_node_deg $voltage_deg rf_current_a $current rf_current_deg $current_deg \
        zin_ohm [expr {$voltage / $current}] zin_deg $angle
}

proc sizing::dcblock_read_zin {folder} {
    if {[catch {sizing::dcblock_zin [mixer::read_log [file join $folder run.log]]} result]} {
        error "$folder: $result"
    }
    return $result
}

# the gain and two-tone benches at the bench corners and the gate-stress bench
# at the stress corners, for every dc-block cap value at one switch point
proc sizing::simulate_dcblock {folder point rest {values {0.5p 1p 1.5p 2p 3p 5p}} {workers {}}} {
    variable bench_corners
    variable stress_corners
    variable settle_steady
    variable settle_start
    set name [sizing::dcblock_name $point]
    set level [sizing::dcblock_rest_level $rest]
    set core [dict get $point core]
    if {![dict exists $core rdc]} {error "$name: the core parameters hold no rdc"}
    foreach value $values {sizing::si $value}

    set runs {}
    set posts {}
    foreach value $values {
        set parameters [dict replace $core cdc $value]
        foreach corner [concat $bench_corners $stress_corners] {
            set start [list vb_ic [dict get $point vb $corner] k_ic [dict get $point ratio]]
            set base [file join $folder $name cdc_$value $corner]
            if {$corner in $bench_corners} {
                set deck [bench::deck benches/gain.sp study_core $corner $parameters $start]
                if {$corner eq "tt"} {set deck [sizing::dcblock_zin_deck $deck]}
                lappend runs $base.gain $deck
                lappend runs $base.iip3 [bench::deck benches/iip3.sp study_core $corner $parameters $start]
                lappend posts [list $name $value $corner gain] $base.gain [list $name $value $corner iip3] $base.iip3
            } else {
                set steady [dict merge $start [list settle $settle_steady]]
                lappend runs $base.steady [stress::deck study_core $corner $parameters $steady]
                lappend posts [list $name $value $corner steady] $base.steady
                set from_rest [dict merge $start [list start 1 rest $level settle $settle_start]]
                lappend runs $base.start_$rest [stress::deck study_core $corner $parameters $from_rest]
                lappend posts [list $name $value $corner start_$rest] $base.start_$rest
            }
        }
    }
    bench::simulate_all $runs $workers

    set records {}
    foreach {key run} $posts {
        lassign $key name value corner kind
        switch -- $kind {
            gain - iip3 {
                set figures [bench::figures [bench::post benches/post/$kind.tcl $run]]
                if {$kind eq "gain" && $corner eq "tt"} {
                    set figures [dict merge $figures [sizing::dcblock_read_zin $run]]
                }
            }
            default {
                set figures [stress::summary $run]
            }
        }
        lappend records [list dcblock $key $figures]
    }
    return $records
}

# |Zin / (Zin + 2 (rdc + 1/(j w C)))|, the share of the pin voltage that
# reaches the switches, since the gain bench refers its gain to the pins
proc sizing::dcblock_transfer {zin_ohm zin_deg cdc rdc} {
    variable dcblock_frf
    set radians [expr {$zin_deg * acos(-1) / 180}]
    set real [expr {$zin_ohm * cos($radians) + 2 * $rdc}]
    set imaginary [expr {$zin_ohm * sin($radians) - 2 / (2 * acos(-1) * $dcblock_frf * $cdc)}]
    expr {$zin_ohm / hypot($real, $imaginary)}
}

# hand loss of a dc-block cap against the reference, each with its own Zin
proc sizing::dcblock_hand_loss {reference row rdc} {
    lassign $reference zin_ohm zin_deg cdc
    set upper [sizing::dcblock_transfer $zin_ohm $zin_deg $cdc $rdc]
    lassign $row zin_ohm zin_deg cdc
    set lower [sizing::dcblock_transfer $zin_ohm $zin_deg $cdc $rdc]
    expr {20 * log10($upper / $lower)}
}

proc sizing::dcblock_figure {runs name value corner kind figure} {
    if {![dict exists $runs $value $corner $kind]} {error "$name: no $kind run at $corner with Cdc $value"}
    if {![dict exists $runs $value $corner $kind $figure]} {
        error "$name: the $kind run at $corner with Cdc $value gave no $figure"
    }
    dict get $runs $value $corner $kind $figure
}

# figures of every dc-block cap value from the records, the cross-check of
# the hand loss and the chosen value
proc sizing::derive_dcblock {records point} {
    variable bench_corners
    variable stress_corners
    variable vcm
    variable dcblock_reference
    variable dcblock_drop
    variable dcblock_tolerance
    set name [sizing::dcblock_name $point]
    set core [dict get $point core]
    if {![dict exists $core rdc]} {error "$name: the core parameters hold no rdc"}
    set rdc [choose::number "$name rdc" [sizing::si [dict get $core rdc]]]

    # runs by value, one a key
    set runs {}
    set starts {}
    set farads {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ne "dcblock" || [lindex $key 0] ne $name} continue
        if {[llength $key] != 4} {error "dcblock run $key does not read as point, Cdc, corner and run"}
        lassign $key -> value corner run
        if {[catch {sizing::si $value} farad]} {error "dcblock run $key: $farad"}
        dict for {other recorded} $farads {
            if {$other ne $value && $recorded == $farad} {error "Cdc $value and $other are the same value"}
        }
        dict set farads $value $farad
        if {[dict exists $runs $value $corner $run]} {error "dcblock run $key is recorded twice"}
        if {[string match start_* $run] && $run ni $starts} {lappend starts $run}
        dict set runs $value $corner $run $figures
    }
    if {![dict size $runs]} {error "no dcblock run of $name"}
    if {[llength $starts] != 1} {error "$name: the dcblock runs start from [llength $starts] rests, not one"}
    set start [lindex $starts 0]
    set reference {}
    dict for {value farad} $farads {
        if {$farad == [sizing::si $dcblock_reference]} {set reference $value}
    }
    if {$reference eq ""} {error "$name: no dcblock run with Cdc $dcblock_reference"}
    set values [lsort -command {apply {{a b} {expr {[sizing::si $a] < [sizing::si $b] ? -1 : [sizing::si $a] > [sizing::si $b]}}}} [dict keys $runs]]

    # the off margin is set by vb and k alone
    set vth [expr {[dict exists $point vth_v] ? [dict get $point vth_v] : [dict get $point vth]}]
    set off_margin [expr {[choose::number "$name vth" $vth] - ([choose::number "$name off level" [dict get $point levels ff_hot low]] - $vcm)}]

    set rows {}
    foreach value $values {
        set row [dict create farad [dict get $farads $value]]
        foreach corner $bench_corners {
            foreach kind {gain iip3} figure {cg_db iip3_dbm} {
                set pair [sizing::dcblock_figure $runs $name $value $corner $kind $figure]
                dict set row $kind $corner [sizing::lowest $pair "$name $kind at $corner with Cdc $value"]
            }
        }
        set peaks {}
        foreach corner $stress_corners {
            foreach run [list steady $start] {
                set peak [sizing::dcblock_figure $runs $name $value $corner $run vgs_max_v]
                lappend peaks [choose::number "$name $run vgs_max_v at $corner with Cdc $value" $peak]
            }
        }
        dict set row vgs_max_v [tcl::mathfunc::max {*}$peaks]
        set low [sizing::dcblock_figure $runs $name $value ff_hot steady gate_low_v]
        dict set row off_sim_v [expr {[choose::number "$name gate_low_v with Cdc $value" $low] - $vcm}]
        foreach figure {zin_ohm zin_deg} {
            set number [sizing::dcblock_figure $runs $name $value tt gain $figure]
            dict set row $figure [choose::number "$name $figure with Cdc $value" $number]
        }
        if {[dict get $row zin_ohm] <= 0} {error "$name: Zin with Cdc $value is [dict get $row zin_ohm] ohm"}
        dict set row figures [dict create \
            gain_db [tcl::mathfunc::min {*}[dict values [dict get $row gain]]] \
            iip3_dbm [tcl::mathfunc::min {*}[dict values [dict get $row iip3]]] \
            vgs_max_v [dict get $row vgs_max_v] \
            off_margin_v $off_margin]
        dict set rows $value $row
    }

    # losses against the reference, and the choice
    set base [dict get $rows $reference]
    set failed {}
    set chosen ""
    foreach value $values {
        set row [dict get $rows $value]
        set simulated [expr {[dict get $base gain tt] - [dict get $row gain tt]}]
        set hand [sizing::dcblock_hand_loss \
            [list [dict get $base zin_ohm] [dict get $base zin_deg] [dict get $base farad]] \
            [list [dict get $row zin_ohm] [dict get $row zin_deg] [dict get $row farad]] $rdc]
        set difference [expr {$hand - $simulated}]
        set agrees [expr {abs($difference) <= $dcblock_tolerance}]
        if {!$agrees} {lappend failed $value}
        dict set row sim_loss_db $simulated
        dict set row hand_loss_db $hand
        dict set row difference_db $difference
        dict set row agrees $agrees

        set within 1
        foreach corner $bench_corners {
            set drop [expr {[dict get $base gain $corner] - [dict get $row gain $corner]}]
            dict set row drop $corner $drop
            if {$drop > $dcblock_drop} {set within 0}
        }
        set holds 1
        dict for {figure number} [dict get $row figures] {
            set score [choose::score $figure $number]
            dict set row scores $figure $score
            if {$score < 1} {set holds 0}
        }
        dict set row within $within
        dict set row holds $holds
        if {$chosen eq "" && $within && $holds} {set chosen $value}
        dict set rows $value $row
    }
    dict create point $name rest [string range $start 6 end] rdc $rdc reference $reference values $values \
        off_margin_v $off_margin rows $rows failed $failed chosen $chosen
}

proc sizing::dcblock_pf {value} {
    sizing::f %.3g [expr {[sizing::si $value] * 1e12}]
}

proc sizing::report_dcblock {derived_dcblock} {
    variable bench_corners
    variable dcblock_drop
    variable dcblock_tolerance
    variable dcblock_frf
    variable settle_steady
    variable settle_start
    dict with derived_dcblock {}
    set out {}

    set corners "[join [lrange $bench_corners 0 end-1] {, }] and [lindex $bench_corners end]"
    set lows [lmap value $values {dict get $rows $value off_sim_v}]
    lappend out "## DC-block capacitor" ""
    lappend out "The DC-block cap Cdc in series with each RF input was swept at $point, with the [sizing::f %.3g $rdc] ohm series resistance of its array at every value, through the gain and two-tone benches at $corners and the gate-stress bench at ff_cold and ff_hot (steady for $settle_steady LO periods, and from a start at a $rest rest for $settle_start). Zin is the differential input impedance at the switches' side of the DC block at [sizing::f %.4g [expr {$dcblock_frf / 1e9}]] GHz, from the fourier of the gain run at tt, and the hand loss is 20 log10 |H([sizing::dcblock_pf $reference] pF) / H(Cdc)| with H = Zin / (Zin + 2 (Rdc + 1 / (j w Cdc))), the share of the RF pin voltage, to which the gain bench refers its gain, each value with its own Zin. The gain is the lower of I and Q, the IIP3 the lower of I and Q from the worse IM3 product, and the largest gate voltage the worst of the steady and start runs at both corners. The simulated loss is the drop of the tt gain from its value at [sizing::dcblock_pf $reference] pF."
    lappend out ""
    lappend out "| Cdc (pF) | Gain tt (dB) | Gain ss_cold (dB) | Gain ss_hot (dB) | IIP3 tt (dBm) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | Largest gate voltage (V) | \\|Zin\\| tt (ohm) | Zin angle tt (deg) | Simulated loss (dB) | Hand loss (dB) | Difference (dB) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach value $values {
        set row [dict get $rows $value]
        set cells [list [sizing::dcblock_pf $value]]
        foreach corner $bench_corners {lappend cells [sizing::f %.2f [dict get $row gain $corner]]}
        foreach corner $bench_corners {lappend cells [sizing::f %.2f [dict get $row iip3 $corner]]}
        lappend cells [sizing::f %.3f [dict get $row vgs_max_v]] [sizing::f %.1f [dict get $row zin_ohm]] \
            [sizing::f %.1f [dict get $row zin_deg]] [sizing::f %.2f [dict get $row sim_loss_db]] \
            [sizing::f %.2f [dict get $row hand_loss_db]] [sizing::f %+.2f [dict get $row difference_db]]
        lappend out "| [join $cells { | }] |"
    }
    lappend out ""
    lappend out "The lowest gate voltage of the steady ff_hot run less VCM lies between [sizing::f %.3f [tcl::mathfunc::min {*}$lows]] and [sizing::f %.3f [tcl::mathfunc::max {*}$lows]] V over the values, so the off state does not depend on Cdc and the threshold margin is that of the point."
    lappend out ""

    if {![llength $failed]} {
        lappend out "The hand loss agrees with the simulated loss within $dcblock_tolerance dB at every value."
    } else {
        set named [lmap value $failed {
            string cat "[sizing::dcblock_pf $value] pF ([sizing::f %+.2f [dict get $rows $value difference_db]] dB)"
        }]
        lappend out "The cross-check fails at [join $named {, }], where the hand loss differs from the simulated loss by more than $dcblock_tolerance dB."
    }
    lappend out ""

    if {$chosen eq ""} {
        lappend out "No value keeps the gain within $dcblock_drop dB of its value at [sizing::dcblock_pf $reference] pF at every bench corner while holding the margins of the gain, IIP3 and gate voltage limits, so the step chooses none."
    } else {
        set row [dict get $rows $chosen]
        set worst [tcl::mathfunc::max {*}[dict values [dict get $row drop]]]
        set smaller [lmap value $values {expr {[sizing::si $value] < [sizing::si $chosen] ? $value : [continue]}}]
        set reason ""
        if {[llength $smaller]} {
            set next [lindex $smaller end]
            set below [dict get $rows $next]
            if {![dict get $below within]} {
                set corner [lindex [lsort -real -decreasing -stride 2 -index 1 [dict get $below drop]] 0]
                set reason " At [sizing::dcblock_pf $next] pF the gain drops [sizing::f %.2f [dict get $below drop $corner]] dB at $corner."
            } else {
                lassign [choose::least [dict get $below scores]] figure score
                set reason " At [sizing::dcblock_pf $next] pF $figure keeps only [sizing::f %.2f $score] of its margin."
            }
        }
        lappend out "The chosen Cdc is [sizing::dcblock_pf $chosen] pF, the smallest value whose gain stays within $dcblock_drop dB of its value at [sizing::dcblock_pf $reference] pF at every bench corner (at most [sizing::f %.2f $worst] dB below) while the gain, IIP3 and gate voltage keep the margins of the sweep's limits.$reason"
    }
    lappend out ""
    return $out
}
