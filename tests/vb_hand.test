source [file join $::root sizing vb_hand.tcl]
source [file join $::root sizing stress.tcl]

set vb_hand_cases [file join $::root tests cases vb_hand]
set vb_hand_scratch [scratch vb_hand]

proc vb_hand_case {name} {
    set handle [open [file join $::vb_hand_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set vb_hand_forms {
    replica {vbform 1 rw 0.5u rl 100u wd 200u ngd 40 ld 0.13u}
    threshold_falling {vbform 4 rw 0.5u rl 12.5u wd 0.5u ngd 1 ld 1u r2 100u wm 0.7u ngm 1}
}

# parsing
test vb_hand-parse-good {a planted log reads, a tie in the current is no fall} -body {
    set parsed [vb_hand::parse [vb_hand_case good.txt]]
    list [dict get $parsed rfeed_ohm] [dict get $parsed table] [dict exists $parsed rdrop_ohm] [dict exists $parsed mirror]
} -result {55472.5 {0.0 1.2e-12 0.001 1.25e-12 0.002 1.3e-12 0.003 1.3e-12 0.004 1.41e-12} 0 0}

test vb_hand-parse-mirror {a planted form 4 log reads its drop and the mirror's grid} -body {
    set parsed [vb_hand::parse [vb_hand_case good_mirror.txt]]
    list [dict get $parsed rdrop_ohm] [dict get $parsed mirror]
} -result {56511.2 {vgs {0.2 0.205} vds {0.0 0.02 0.04} current {{1e-13 5e-9 8e-9} {1e-13 6e-9 9.5e-9}}}}

foreach {case reason} {
    garbled.txt         {line *: current holds '1.3x-12'}
    cut_row.txt         {line *: cannot read 'iv 0.001'}
    nonmonotonic.txt    {line *: current falls from 1.3e-12 to 1.29e-12 at vgs 0.003, the table is not monotonic}
    missing_end.txt     {no end line, ngspice stopped early}
    twice.txt           {line *: rfeed_ohm given twice}
    no_feed.txt         {no rfeed_ohm}
    warning.txt         {line *: ngspice says 'Warning: singular matrix'}
    mirror_grid.txt     {the mirror rows at vgs 0.205 do not hold the vds of the first}
    mirror_falling.txt  {line *: mirror current falls from 6e-9 to 5.9e-9 at vgs 0.205, vds 0.04}
} {
    test vb_hand-parse-[file rootname $case] "a planted log that fails: $case" -body {
        vb_hand::parse [vb_hand_case $case]
    } -returnCodes error -match glob -result $reason
}

# synthetic exponential diode: Id = 1 pA exp(vgs / 40 mV) on a 1 mV grid
proc vb_hand_table {{from 0} {to 0.9}} {
    set table {}
    for {set row [expr {round($from * 1000)}]} {$row <= round($to * 1000)} {incr row} {
        set vgs [expr {$row / 1000.0}]
        lappend table $vgs [expr {1e-12 * exp($vgs / 0.04)}]
    }
    return $table
}

test vb_hand-solve-replica {form 1 on an exponential table finds the vb the feed was set for} -body {
    # vb 1.0 V at 1.2 V: the feed carries Id(0.4 V) with 0.2 V across it
    set rfeed [expr {0.2 / (1e-12 * exp(0.4 / 0.04))}]
    set solved [vb_hand::solve {vbform 1 rw 0.5u rl 100u wd 200u ngd 40} [vb_hand_table] $rfeed {} 1.2]
    list [format %.6f [dict get $solved vb_v]] [format %.6f [dict get $solved top_v]] \
        [format %.5g [dict get $solved current_a]] [dict get $solved mirror_a]
} -result {1.000000 1.000000 2.2026e-08 0.0}

test vb_hand-solve-falling {form 4 on an exponential table: top from the feed, vb below it by the mirrored drop} -body {
    # top 1.1 V at 1.32 V with m = 0.7/0.5 = 1.4, drop 100 kohm
    set id [expr {1e-12 * exp(0.5 / 0.04)}]
    set rfeed [expr {0.22 / ($id * 2.4)}]
    set solved [vb_hand::solve [dict get $vb_hand_forms threshold_falling] [vb_hand_table] $rfeed 1e5 1.32]
    list [format %.6f [dict get $solved top_v]] [format %.6f [dict get $solved vb_v]] \
        [format %.6f [expr {1.1 - 1e5 * 1.4 * $id}]] [format %.6g [expr {[dict get $solved mirror_a] / $id}]]
} -result {1.100000 1.062433 1.062433 1.4}

test vb_hand-solve-mirror-grid {form 4 with the mirror's own grid finds the top and vb its currents were set for} -body {
    # mirror current 1.4 Id(vgs) (1 - exp(-vds / 25 mV)): exponential along vgs on
    # a 5 mV grid, and top and vb on grid points, so the interpolation is exact
    set vgs_values {}
    for {set row 200} {$row <= 900} {incr row 5} {lappend vgs_values [expr {$row / 1000.0}]}
    set vds_values {}
    for {set row 0} {$row <= 900} {incr row 20} {lappend vds_values [expr {$row / 1000.0}]}
    set currents [lmap vgs $vgs_values {
        lmap vds $vds_values {expr {1.4e-12 * exp($vgs / 0.04) * (1 - exp(-$vds / 0.025))}}
    }]
    set mirror [dict create vgs $vgs_values vds $vds_values current $currents]
    set id [expr {1e-12 * exp(0.5 / 0.04)}]
    set copy [expr {1.4 * $id * (1 - exp(-0.4 / 0.025))}]
    set rdrop [expr {(1.1 - 1.0) / $copy}]
    set rfeed [expr {0.22 / ($id + $copy)}]
    set solved [vb_hand::solve [dict get $vb_hand_forms threshold_falling] [vb_hand_table] $rfeed $rdrop 1.32 0.6 $mirror]
    list [format %.6f [dict get $solved top_v]] [format %.6f [dict get $solved vb_v]]
} -result {1.100000 1.000000}

test vb_hand-solve-no-bracket {a feed that the diode outdraws already at the table's lowest gate does not bracket} -body {
    vb_hand::solve {vbform 1 rw 0.5u rl 100u wd 200u} [vb_hand_table 0.6 0.9] 1e9 {} 1.32
} -returnCodes error -match glob -result {the network's equation does not bracket a root between 1.2000 and 1.3200 V*}

test vb_hand-solve-form {a form without a hand figure is an error} -body {
    vb_hand::solve {vbform 3 rw 0.5u rl 400u tap 0.667} [vb_hand_table] 1e5 {} 1.2
} -returnCodes error -result {vb form '3' has no hand figure, only forms 1 and 4}

# the limits, compared in whole microvolts
foreach {name check limit} {vb vb_hand::compare 0.025 stress stress_hand::compare 0.050} {
    foreach {case offset holds} [list inside [expr {$limit - 1e-6}] 1 exact $limit 1 past [expr {$limit + 1e-6}] 0] {
        foreach sign {1 -1} {
            set hand [expr {1.048 + $sign * $offset}]
            test vb_hand-compare-$name-$case-[expr {$sign > 0 ? "above" : "below"}] \
                "$name hand [expr {$sign > 0 ? "above" : "below"}] the simulated figure, $case the limit" -body {
                dict get [$check $hand 1.048] holds
            } -result $holds
        }
    }
}

test vb_hand-compare-difference {the difference is hand less simulated} -body {
    dict get [vb_hand::compare 1.0137 1.0138] difference_v
} -result -0.0001

# slopes from unequal figures, given in two orders
set vb_hand_slope_cases {
    {ss_cold 1.08} 1.00 {ss_cold 1.32} 1.06 {ss_hot 1.08} 0.90 {ss_hot 1.32} 0.87
}
set vb_hand_slope_reversed {
    {ss_hot 1.32} 0.87 {ss_hot 1.08} 0.90 {ss_cold 1.32} 1.06 {ss_cold 1.08} 1.00
}
proc vb_hand_slopes_text {figures} {
    set slopes [vb_hand::slopes $figures]
    list [format %.4f [dict get $slopes dvb_dvdd ss_cold]] [format %.4f [dict get $slopes dvb_dvdd ss_hot]] \
        [format %.4e [dict get $slopes dvb_dt 1.08]] [format %.4e [dict get $slopes dvb_dt 1.32]]
}
test vb_hand-slopes {rising and falling slopes over supply, and over -40 to 125 C} -body {
    vb_hand_slopes_text $vb_hand_slope_cases
} -result {0.2500 -0.1250 -6.0606e-04 -1.1515e-03}

test vb_hand-slopes-order {the same slopes from the cases in the other order} -body {
    vb_hand_slopes_text $vb_hand_slope_reversed
} -result {0.2500 -0.1250 -6.0606e-04 -1.1515e-03}

test vb_hand-slopes-missing {a case left out is an error} -body {
    vb_hand::slopes [lrange $vb_hand_slope_cases 0 end-2]
} -returnCodes error -result {no vb at ss_hot 1.32}

# the kit runs: the hand decks, the study core's vb_network at each case, and
# the stress bench at the check case, together on the pool
set vb_hand_cases_run {ss_cold 1.08 ss_cold 1.32 ss_hot 1.08 ss_hot 1.32}
proc vb_hand_network_deck {corner supply} {
    set lines [list "vb_network of both forms at $corner and $supply V" {*}[corners::header $corner] \
        ".include [file join $::root benches study study_core.spice]"]
    foreach {name form} $::vb_hand_forms {
        set instance "x$name $name VCM VDD 0 vb_network form=[dict get $form vbform]"
        dict for {key value} [dict remove $form vbform] {append instance " $key=$value"}
        lappend lines $instance
    }
    lappend lines "vdd VDD 0 $supply" "vcm VCM 0 0.6" .control "set num_threads=1" op
    foreach name [dict keys $::vb_hand_forms] {
        lappend lines "let vb_$name = v($name)" "echo \"$name = \$&vb_$name\""
    }
    lappend lines "echo \"network end\"" .endc .end
    return [join $lines \n]\n
}

set vb_hand_stress_core {w 10u nf 8 cc 121.1f rb 23.12k cdc 1.5p rdc 3.75 rif 20k cvbform 1 cvbw 5.04u cvbl 4u cvbng 4 cvb 0.25p mim 1.1 vbform 1 rw 0.5u rl 100u wd 200u ngd 40}
set vb_hand_runs {}
foreach {name form} $vb_hand_forms {
    foreach corner {ss_cold ss_hot} {
        lappend vb_hand_runs [file join $vb_hand_scratch hand_${name}_$corner] [vb_hand::deck $corner $form]
    }
}
foreach {corner supply} $vb_hand_cases_run {
    lappend vb_hand_runs [file join $vb_hand_scratch network_${corner}_$supply] [vb_hand_network_deck $corner $supply]
}
lappend vb_hand_runs [file join $vb_hand_scratch stress_steady] \
    [bench::supply [stress::deck study_core ss_cold $vb_hand_stress_core {vb_ic 1.048 k_ic 0.7 settle 24}] 1.32]
set vb_hand_error ""
if {[catch {bench::simulate_all $vb_hand_runs} message]} {set vb_hand_error $message}

proc vb_hand_run {script} {
    if {$::vb_hand_error ne ""} {error $::vb_hand_error}
    uplevel 1 $script
}

proc vb_hand_simulated {corner supply name} {
    vb_hand_run {
        set folder [file join $::vb_hand_scratch network_${corner}_$supply]
        set parsed [bench::printed [mixer::read_log [file join $folder run.log]] "network end" [dict keys $::vb_hand_forms]]
        if {![dict exists $parsed $name]} {error "$folder: no vb of $name"}
        dict get $parsed $name
    }
}

proc vb_hand_hand {corner supply name} {
    vb_hand_run {
        vb_hand::read [file join $::vb_hand_scratch hand_${name}_$corner] [dict get $::vb_hand_forms $name] $supply
    }
}

# hand against the study core's vb_network, within 25 mV
foreach name [dict keys $vb_hand_forms] {
    foreach {corner supply} $vb_hand_cases_run {
        test vb_hand-network-$name-$corner-$supply "hand vb of $name at $corner and $supply V against the study core's vb_network" -body {
            set hand [dict get [vb_hand_hand $corner $supply $name] vb_v]
            set simulated [vb_hand_simulated $corner $supply $name]
            set compared [vb_hand::compare $hand $simulated]
            puts [format "    %s %s %s V: hand %.6f V, simulated %.6f V, %+.2f mV" $name $corner $supply \
                $hand $simulated [expr {1e3 * [dict get $compared difference_v]}]]
            dict get $compared holds
        } -result 1
    }
}

test vb_hand-kit-replica {the hand figure of the replica at ss_cold and 1.08 V through the pool against its stored value} -body {
    set hand [vb_hand::figure [file join $::vb_hand_scratch figure] ss_cold [dict get $vb_hand_forms replica] 1.08]
    expr {abs([dict get $hand vb_v] - 1.013794) <= 0.0005}
} -result 1

# gate stress: the replica with the chosen core at ss_cold, 1.32 V, mim 1.1,
# steady; vb is the hand vb at that case, Cg the gate charge of the two 20 um
# switches on a gate net at ss_cold (2 x 23.98 fF, docs/sizing.md), and the
# compression from the ss_cold iip3 of 10.44 dBm at Cdc 1.5 pF (docs/sizing.md,
# DC-block capacitor, at 1.08 V and mim 1)
test vb_hand-stress-steady {hand gate stress against the stress bench, within 50 mV} -body {
    set vb [dict get [vb_hand_hand ss_cold 1.32 replica] vb_v]
    set hand [stress_hand::figure $vb 1.32 121.1e-15 [expr {2 * 23.98e-15}] 1.1 steady iip3_dbm 10.44]
    set simulated [vb_hand_run {dict get [stress::read [file join $::vb_hand_scratch stress_steady]] vgs_max_v}]
    set compared [stress_hand::compare [dict get $hand figure_v] $simulated]
    puts [format "    stress steady: hand %.5f V (gate %.5f V, channel low %.5f V, swing %.4f V of %.4f V linear), simulated %.5f V, %+.1f mV" \
        [dict get $hand figure_v] [dict get $hand gate_peak_v] [dict get $hand channel_low_v] \
        [dict get $hand swing_v] [dict get $hand linear_swing_v] $simulated [expr {1e3 * [dict get $compared difference_v]}]]
    dict get $compared holds
} -result 1

test vb_hand-stress-parts {the hand stress parts at the check case} -body {
    set hand [stress_hand::figure 1.048 1.32 121.1e-15 47.96e-15 1.1 steady iip3_dbm 10.44]
    lmap name {k gate_peak_v share compression channel_low_v figure_v} {format %.4f [dict get $hand $name]}
} -result {0.7353 1.7759 0.8848 0.8325 0.1515 1.6244}

test vb_hand-stress-mode {a mode other than steady or start is an error} -body {
    stress_hand::figure 1.048 1.32 121.1e-15 47.96e-15 1.1 rest
} -returnCodes error -result {mode 'rest' is not steady or start}

