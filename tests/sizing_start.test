source [file join $::root sizing size_iq_mixer.tcl]
source [file join $::root sizing vb_step.tcl]

set start_cases [file join $::root tests cases start]
set start_scratch [scratch sizing_start_test]

# the switch point of the study, as sizing::derive gives it
set start_point [dict create \
    core {w 10u nf 8 cc 1.211e-13 rb 23120 cdc 5p rdc 3.75 rif 20k cvb 1p vbform 1 rw 0.5u rl 200u wd 100u ngd 20} \
    ratio 0.7 \
    vb {tt 0.928141 ss_cold 1.01381 ss_hot 0.880861 ff_cold 0.94721 ff_hot 0.808392 sf 0.956331 fs 0.903915} \
    cgate_f 5.19104e-14]

# reference mos cap of 10 um at each corner, 50 fF/um
set start_mos {}
foreach corner {tt ss_cold ff_cold ff_hot} {
    lappend start_mos [list vb_mos $corner [dict create igate_a 4e-9 cgg_f 5e-13 vb_v [dict get $start_point vb $corner] w_um 10 l_um 4]]
}

proc start_case {name {vcm 0.6}} {
    start::figures [start::read [file join $::start_cases $name]] $vcm
}

proc start_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "" : "$value against $expected"}
}

# planted runs: tlo 1 ns, start at 1 ns, 600 periods, vb at rest 0.9 V
test start-figures-good {the planted run reads as drawn: dip to 0.75 V at 5 ns, back at rest after 100 ns} -body {
    set figures [start_case good]
    set errors {}
    foreach {name expected} {vb_rest_v 0.9 vb_lowest_v 0.75 vb_lowest_at_s 5e-9 vb_highest_v 0.9 vb_settled_v 0.9 recovery_s 100e-9 recovery_rest_s 100e-9 feed_ua 4.25 vcm_v 0.6 band_v 0.01} {
        set got [start_near [dict get $figures $name] $expected 1e-12]
        if {$got ne ""} {lappend errors "$name $got"}
    }
    join $errors \n
} -result {}

test start-figures-creep {vb that settles 6 mV under rest recovers by 100 ns about its settled vb and by 300 ns about its rest vb} -body {
    set figures [start_case creep]
    list [format %.4f [dict get $figures vb_settled_v]] [format %.1f [expr {1e9 * [dict get $figures recovery_s]}]] \
        [format %.1f [expr {1e9 * [dict get $figures recovery_rest_s]}]]
} -result {0.8940 100.0 300.0}

test start-figures-before-start {a dip to 0.6 V before the lo start leaves every figure of the planted run as it was} -body {
    set clean [start_case good]
    set dipped [start_case early_dip]
    list [format %.4f [dict get $dipped vb_lowest_v]] [format %.1f [expr {1e9 * [dict get $dipped vb_lowest_at_s]}]] \
        [expr {$dipped eq $clean}]
} -result {0.7500 5.0 1}

test start-bounds-good {the planted run passes with 50 mV and 400 ns to spare} -body {
    set bounds [start::bounds [start_case good]]
    list [dict get $bounds result] [format %.4f [dict get $bounds lowest_margin_v]] [format %.1f [expr {1e9 * [dict get $bounds recovery_margin_s]}]]
} -result {pass 0.0500 400.0}

foreach {case result margin} {
    lowest_inside    pass +0.0010
    lowest_outside   fail -0.0010
} {
    test start-bounds-$case "lowest vb 1 mV [expr {$result eq "pass" ? "above" : "below"}] vcm + 0.1 V ${result}es" -body {
        set bounds [start::bounds [start_case $case]]
        list [dict get $bounds result] [format %+.4f [dict get $bounds lowest_margin_v]]
    } -result [list $result $margin]
}

foreach {case result margin} {
    recovery_inside  pass +1.0
    recovery_outside fail -1.0
} {
    test start-bounds-$case "recovery 1 ns [expr {$result eq "pass" ? "within" : "past"}] 500 ns ${result}es" -body {
        set bounds [start::bounds [start_case $case]]
        list [dict get $bounds result] [format %+.1f [expr {1e9 * [dict get $bounds recovery_margin_s]}]]
    } -result [list $result $margin]
}

test start-bounds-lowest_exact {lowest vb exactly at vcm + 0.1 V passes with no margin} -body {
    set bounds [start::bounds [start_case lowest_exact]]
    list [dict get $bounds result] [dict get $bounds lowest_margin_v]
} -result {pass 0.0}

test start-bounds-recovery_exact {recovery after exactly 500 lo periods of 1 ns passes with no margin} -body {
    set figures [start_case recovery_exact]
    set bounds [start::bounds $figures]
    list [format %.1f [expr {1e9 * [dict get $figures recovery_s]}]] [dict get $bounds result] [dict get $bounds recovery_margin_s]
} -result {500.0 pass 0.0}

test start-bounds-vcm {the lowest vb bound follows the vcm given} -body {
    list [dict get [start::bounds [start_case lowest_inside 0.602]] result] \
        [dict get [start::bounds [start_case lowest_outside 0.598]] result]
} -result {fail pass}

test start-unrecovered-never {vb that stays 50 mV under its rest has not recovered} -body {
    list [catch {start_case never} message options] [dict get $options -errorcode] $message
} -result {1 {START UNRECOVERED} {vb has not recovered: it settles at 0.8500 V, -50.0 mV from the rest vb 0.9000 V, outside the 10.0 mV band}}

test start-unrecovered-drift {vb that drifts 30 mV over the last 48 periods has not recovered} -body {
    list [catch {start_case drift} message options] [dict get $options -errorcode] $message
} -returnCodes ok -match glob -result {1 {START UNRECOVERED} {vb has not recovered: a period mean of the last 48 lo periods lies 1?.? mV from their mean 0.9000 V, outside the 10.0 mV band}}

test start-unrecovered-band {a wider band takes the drifting run as recovered} -body {
    dict get [start::figures [start::read [file join $start_cases drift]] 0.6 0.020] vb_settled_v
} -result 0.9

foreach {case reason} {
    missing_log   {no ngspice output *missing_log/run.log}
    missing_wave  {no waveform *missing_wave/vb.txt}
    garbled_wave  {*garbled_wave/vb.txt line 5: vb holds '8.5x0000000000e-01'}
    garbled_log   {line *: feed_ua holds '4.25e+0x'}
    stopped       {line *: run stopped at 3.10000E-07 before 6.01000E-07}
    cut_wave      {*cut_wave/vb.txt ends at 1.01e-7 s, before the stop at 6.01e-7 s}
    wave_header   {*wave_header/vb.txt line 1: the waveform header is 'time                v(xdut.g_p0)', not 'time v(xdut.vb)'}
    wave_back     {*wave_back/vb.txt line 5: time 5e-9 runs back from 6e-9}
    rest_mismatch {*rest_mismatch/vb.txt starts at 0.9 V, not at the printed rest vb 0.91 V}
} {
    test start-read-$case "$case fails" -body {
        start::read [file join $start_cases $case]
    } -returnCodes error -match glob -result $reason
}

proc start_log {changes} {
    set handle [open [file join $::start_cases good run.log]]
    set text [read $handle]
    close $handle
    string map $changes $text
}

foreach {name changes reason} {
    window   {{from_s = 5.530000000000e-07} {from_s = 5.610000000000e-07}}  {the settled window is 40.000 lo periods, not 48}
    periods  {{tstop_s = 6.010000000000e-07} {tstop_s = 6.015000000000e-07}} {the run holds 600.500 lo periods after the start, not a whole number of at least 48}
    short    {{tstop_s = 6.010000000000e-07} {tstop_s = 4.000000000000e-08}}  {the run holds 39.000 lo periods after the start, not a whole number of at least 48}
    twice    {{feed_ua = } {vb_rest_v = 0.9
feed_ua = }}                                                                 {line 13: vb_rest_v given twice}
    missing  {{feed_ua = 4.250000000000e+00} {}}                             {no feed_ua}
    after    {{start end} {start end
feed_ua = 4.25}}                                                             {line 15: output after the end line}
    measure  {{feed_ua = } {Error: measure  supply_mean  :  out of interval
feed_ua = }}                                                                 {line 13: ngspice says 'Error: measure  supply_mean  :  out of interval'}
} {
    test start-log-$name "a log with a $name fault fails" -body {
        start::parse_log [start_log $changes]
    } -returnCodes error -result $reason
}

test start-figures-missing {figures of a parsed run without its waveform fail} -body {
    start::figures [dict remove [start::read [file join $start_cases good]] times]
} -returnCodes error -result {the parsed run has no times}

foreach {name figures reason} {
    missing {vb_lowest_v 0.75 vcm_v 0.6}                    {the figures have no recovery_s}
    garbled {vb_lowest_v 0.7x5 vcm_v 0.6 recovery_s 1e-7}   {vb_lowest_v holds '0.7x5'}
    nan     {vb_lowest_v 0.75 vcm_v 0.6 recovery_s nan}     {recovery_s holds 'nan'}
} {
    test start-bounds-$name "bounds of $name figures fail" -body {
        start::bounds $figures
    } -returnCodes error -result $reason
}

# hand dip
test start-hand-dip {3 x 121.1 fF x 1.32 V / (1000 + 4 x (121.1 + 51.9)) fF = 479.556 / 1692 = 0.283426 V} -body {
    format %.6f [start::hand_dip 121.1e-15 51.9e-15 1e-12 1.32]
} -result 0.283426

foreach {name arguments reason} {
    text     {121.1f 51.9e-15 1e-12 1.32} {cc '121.1f' is not a number}
    negative {121.1e-15 -1e-15 1e-12 1.32} {cg -1e-15 F and cvb 1e-12 F must not be negative}
    zero     {0 51.9e-15 1e-12 1.32}       {cc 0 F and vdd 1.32 V must be positive}
} {
    test start-hand-dip-$name "a $name input fails" -body {
        start::hand_dip {*}$arguments
    } -returnCodes error -result $reason
}

# choice
test start-choose-order {the smaller area that holds is chosen, given first or second} -body {
    set small {holds 1 area 1500}
    set large {holds 1 area 2500}
    list [sizing::vb_choose [list a $small b $large]] [sizing::vb_choose [list b $large a $small]] \
        [sizing::vb_choose [list a $large b $small]] [sizing::vb_choose [list b $small a $large]]
} -result {a a b b}

test start-choose-numeric {areas compare as numbers where text order differs} -body {
    list [sizing::vb_choose {a {holds 1 area 950} b {holds 1 area 1200}}] \
        [sizing::vb_choose {b {holds 1 area 1200} a {holds 1 area 950}}]
} -result {a a}

test start-choose-fails {a smaller area that does not hold is passed over, in both orders} -body {
    list [sizing::vb_choose {a {holds 0 area 900} b {holds 1 area 2000}}] \
        [sizing::vb_choose {b {holds 1 area 2000} a {holds 0 area 900}}]
} -result {b b}

test start-choose-tie {equal areas give the smaller id in both orders} -body {
    list [sizing::vb_choose {b {holds 1 area 1000} a {holds 1 area 1000}}] \
        [sizing::vb_choose {a {holds 1 area 1000} b {holds 1 area 1000}}]
} -result {a a}

test start-choose-none {none that holds gives no choice} -body {
    sizing::vb_choose {a {holds 0 area 900} b {holds 0 area 2000}}
} -result {}

test start-choose-garbled {an area that is not a number fails} -body {
    sizing::vb_choose {a {holds 1 area 9x0}}
} -returnCodes error -result {a area holds '9x0'}

# plan, cores and areas at the study's point
test start-plan {33 variants run: 20 with a high rest from 2 pF, the hand-dip check and mim s4 1p, 13 with a low rest} -body {
    set plan [sizing::vb_plan $start_point]
    set high [lsearch -all -inline -index 0 [dict get $plan runs] high]
    set low [lsearch -all -inline -index 0 [dict get $plan runs] low]
    list [llength $high] [llength $low] [llength [dict get $plan pruned]] \
        [expr {{high {mim s1 1p}} in [dict get $plan runs]}] [expr {{high {mim s4 1p}} in [dict get $plan runs]}] \
        [expr {{high {mim s2 1p}} in [dict get $plan runs]}] [expr {{high {mim s4 0.5p}} in [dict get $plan runs]}] \
        [expr {{low {mim s1 6p}} in [dict get $plan runs]}] [expr {{low {mos s1 6p}} in [dict get $plan runs]}]
} -result {20 13 39 1 1 0 0 1 0}

test start-core {s 4 quarters the feed and widens the diode four times, and the mos cap replaces cvb} -body {
    set mos [sizing::vb_mos_records $start_mos]
    set core [sizing::vb_core $start_point {mos s4 1p} $mos]
    lmap name {rl wd ngd cvbform cvbw cvbl cvbng} {dict get $core $name}
} -result {50u 400u 80 1 20.00u 4u 4}

test start-area {areas on paper: feed 9.24 x 0.5 x 203.02, diode 100 x 178.4 / 40, mim 2 x 1000 / 1.5, mos 7 x (4 x 4.38 + 0.38) x 5.36} -body {
    set mos [sizing::vb_mos_records $start_mos]
    set mim [sizing::vb_area $start_point {mim s1 1p} $mos]
    set gate [sizing::vb_area $start_point {mos s2 1p} $mos]
    set errors {}
    foreach {name got expected} [list \
        feed [dict get $mim feed] [expr {4.62 / 0.5 * 0.5 * 203.02}] \
        diode [dict get $mim diode] [expr {100 * 23.2 * 7.69 / 40}] \
        mim [dict get $mim cap] [expr {2 * 1000 / 1.5}] \
        mos [dict get $gate cap] [expr {7 * (4 * 4.38 + 0.38) * 5.36}] \
        feed_s2 [dict get $gate feed] [expr {4.62 * (100 + 3.02)}] \
        diode_s2 [dict get $gate diode] [expr {200 * 23.2 * 7.69 / 40}]] {
        set miss [start_near $got $expected 0.01]
        if {$miss ne ""} {lappend errors "$name $miss"}
    }
    join $errors \n
} -result {}

# derive on a planted record: every run recovers by 100 ns and dips by 50 mV,
# except where a case below says otherwise
proc start_records {changes} {
    set records $::start_mos
    foreach entry [dict get [sizing::vb_plan $::start_point] runs] {
        lassign $entry rest id
        foreach corner {ss_cold ff_cold ff_hot} {
            set vb [dict get $::start_point vb $corner]
            set figures [dict create vb_rest_v $vb vb_lowest_v [expr {$vb - 0.05}] vb_lowest_at_s 8e-9 \
                vb_highest_v $vb vb_settled_v $vb recovery_s 1e-7 recovery_rest_s 1e-7 feed_ua 4.0 vcm_v 0.6 band_v 0.01]
            if {[dict exists $changes [list $rest $id $corner]]} {
                set figures [dict merge $figures [dict get $changes [list $rest $id $corner]]]
            }
            lappend records [list vb_start [list $rest $id $corner] $figures]
        }
    }
    return $records
}

test start-derive-choice {the smallest holding network of each rest state is chosen, a smaller one that fails is passed over} -body {
    set changes [dict create \
        {low {mos s2 0.25p} ff_hot} {recovery_s 6e-7} \
        {high {mos s2 2p} ff_hot} {vb_lowest_v 0.69}]
    set derived [sizing::derive_vb [start_records $changes] $start_point]
    list [dict get $derived choice] \
        [dict get $derived variants low {mos s2 0.25p} holds] [dict get $derived variants high {mos s2 2p} holds]
} -result {{high {mos s1 2p} low {mos s1 0.25p}} 0 0}

test start-derive-unrecovered {an unrecovered run fails its variant and shows in the check rows} -body {
    set changes [dict create {high {mim s1 2p} ff_cold} {unrecovered {vb has not recovered: planted}}]
    set derived [sizing::derive_vb [start_records $changes] $start_point]
    list [dict get $derived variants high {mim s1 2p} holds] [dict get $derived check rows {mim s1 2p}]
} -result {0 {unrecovered {vb has not recovered: planted}}}

test start-derive-check {the hand dip of the check run is 0.2834 V against the planted 0.05 V dip, beyond 25%} -body {
    set check [dict get [sizing::derive_vb [start_records {}] $start_point] check]
    list [dict get $check id] [format %.4f [dict get $check figures hand_v]] [format %.3f [dict get $check figures dip_v]] [dict get $check within]
} -result {{mim s1 1p} 0.2834 0.050 0}

test start-derive-check-within {a planted dip of 0.24 V lies within 25% of the hand dip} -body {
    set changes [dict create {high {mim s1 1p} ff_cold} {vb_lowest_v 0.70721}]
    dict get [sizing::derive_vb [start_records $changes] $start_point] check within
} -result 1

foreach {name hand result} {
    above-inside 0.249 1
    above-past   0.251 0
    above-at     0.25  1
    below-inside 0.151 1
    below-past   0.149 0
    below-at     0.15  1
} {
    test start-within-$name "a hand dip of $hand V against a simulated 0.2 V is [expr {$result ? "within" : "beyond"}] 25% of it" -body {
        sizing::vb_within $hand 0.2
    } -result $result
}

test start-within-garbled {a simulated dip that is no number fails} -body {
    sizing::vb_within 0.25 0.2x
} -returnCodes error -result {simulated dip holds '0.2x'}

test start-derive-missing {a run of the plan that is missing fails} -body {
    set records [lsearch -all -inline -not -exact [start_records {}] [lindex [start_records {}] end]]
    sizing::derive_vb $records $start_point
} -returnCodes error -result {low mos s4 0.5p: no vb start run at ff_hot}

test start-derive-extra {a run that is not in the plan fails} -body {
    set records [start_records {}]
    lappend records [list vb_start {high {mos s1 0.25p} ff_cold} [lindex $records end 2]]
    sizing::derive_vb $records $start_point
} -returnCodes error -result {the record holds vb start runs of high mos s1 0.25p, which is not in the plan}

test start-derive-twice {a run recorded twice fails} -body {
    set records [start_records {}]
    lappend records [lindex $records end]
    sizing::derive_vb $records $start_point
} -returnCodes error -result {vb start run low {mos s4 0.5p} ff_hot is recorded twice}

test start-derive-no-mos {a record without the mos cap reference fails} -body {
    sizing::derive_vb [lrange [start_records {}] 1 end] $start_point
} -returnCodes error -result {no mos cap reference at tt}

test start-report {the report names the choice of each rest state and every variant} -body {
    set lines [sizing::report_vb [sizing::derive_vb [start_records {}] $start_point]]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines {| high | M?? | *}]] [llength [lsearch -all -glob $lines {| low | M?? | *}]] \
        [llength [lsearch -all -glob $lines {| high | mos s2 2p | *}]] [llength [lsearch -all -glob $lines {| low | mos s2 0.25p | *}]]
} -result {{## VB at LO start} 20 13 1 1}

test start-report-stress {the gate runs with the chosen network name the largest figure, given first or second} -body {
    set stress {}
    foreach {corner steady start} {ff_cold 1.47 1.59 ff_hot 1.37 1.49} {
        lappend stress [list vb_stress [list low {mos s2 0.25p} $corner steady] [dict create vgs_max_v $steady gate_peak_v 1.6 gate_low_v 0.7 vb_mean_v 0.9]]
        lappend stress [list vb_stress [list low {mos s2 0.25p} $corner start] [dict create vgs_max_v $start gate_peak_v 1.8 gate_low_v 0.7 vb_mean_v 0.95]]
    }
    set results {}
    foreach order [list $stress [lreverse $stress]] {
        set lines [sizing::report_vb [sizing::derive_vb [concat [start_records {}] $order] $start_point]]
        lappend results [lsearch -inline -glob $lines {The largest is *}]
    }
    set results
} -result {{The largest is 1.590 V (low rest, ff_cold, from LO start), 60 mV under the limit, against the 50 mV that the chosen point keeps.} {The largest is 1.590 V (low rest, ff_cold, from LO start), 60 mV under the limit, against the 50 mV that the chosen point keeps.}}

# one short run of the deck, low rest at ff_hot, read end to end
test start-real-low {a low rest at ff_hot pushes vb up, and it is back within 50 ns} -body {
    set core [dict merge [dict get $start_point core] {cvb 0.25p}]
    set run [file join $start_scratch low]
    bench::simulate_all [list $run [start::deck study_core ff_hot $core {rest 0 settle 120}]] 1
    set figures [start::figures [start::read $run]]
    set errors {}
    if {abs([dict get $figures vb_rest_v] - [dict get $start_point vb ff_hot]) > 1e-4} {lappend errors "rest [dict get $figures vb_rest_v] V"}
    if {[dict get $figures vb_highest_v] < [dict get $figures vb_rest_v] + 0.02} {lappend errors "highest [dict get $figures vb_highest_v] V"}
    if {[dict get $figures vb_lowest_v] < [dict get $figures vb_rest_v] - 0.002} {lappend errors "lowest [dict get $figures vb_lowest_v] V"}
    if {[dict get $figures recovery_s] > 50e-9} {lappend errors "recovery [dict get $figures recovery_s] s"}
    if {[dict get $figures feed_ua] <= 0} {lappend errors "feed [dict get $figures feed_ua] uA"}
    join $errors \n
} -result {}

# eight pulse and step sources at 50 steps a period make this the densest
# deck of the study in breakpoints
test start-bound-room {the short start run takes about 2.2 times its span over its step, under half its bound of time points} -body {
    set handle [open [file join $start_scratch low run.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^\s*\d+\s+stop after (\d+)$} $log -> bound]} {error "the run set no bound"}
    set rows [lindex [regexp -all -inline {No. of Data Rows : (\d+)} $log] end]
    if {$rows eq ""} {error "the run gave no row count"}
    set nominal [expr {($bound - $bench::bound_extra) / double($bench::bound_factor)}]
    list [format %.1f [expr {$rows / $nominal}]] [expr {$rows < $bound / 2}]
} -result {2.2 1}

test start-deck-free {the deck sets no initial condition} -body {
    regexp -nocase -line {^\s*\.ic} [start::deck study_core ff_hot [dict get $start_point core]]
} -result 0

file delete -force $start_scratch
