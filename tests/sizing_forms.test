source [file join $::root sizing size_iq_mixer.tcl]

set forms_cases [file join $::root tests cases sizing forms]

proc forms_case {name} {
    set handle [open [file join $::forms_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# vb of every form from one op run
test forms-vb-good {every form's vb and feed current, the current drawn from vdd} -body {
    set parsed [sizing::form_vb_parse [forms_case vb_good.txt]]
    list [dict get $parsed replica vb_v] [format %.3f [dict get $parsed replica feed_ua]] [dict size $parsed]
} -result {1.04837 2.812 5}

foreach {name case message} {
    garbled vb_garbled.txt {*falling current*}
    missing vb_missing.txt {no line for form threshold}
    no_end vb_no_end.txt {no end line*}
    twice vb_twice.txt {*form replica given twice}
    unknown vb_unknown.txt {*unknown form tapped}
} {
    test forms-vb-$name "a $name vb log fails" -body {
        sizing::form_vb_parse [forms_case $case]
    } -returnCodes error -match glob -result $message
}

test forms-vb-absent {a form with no vb at a corner and supply fails} -body {
    sizing::form_vb {replica {ss_cold {1.32 {vb_v 1.0}}}} replica ss_cold 1.08
} -returnCodes error -result {no vb of form replica at ss_cold and 1.08 V}

# supply beside the corner's
test forms-supply {the supply replaces the corner's own} -body {
    set deck [bench::supply "title\n.param vdd=1.08\nv1 a 0 {vdd}\n" 1.32]
    regexp -all {\.param vdd=1\.32} $deck
} -result 1

foreach {name deck supply message} {
    twice "title\n.param vdd=1.08\n.param vdd=1.08\n" 1.32 {the deck sets its supply 2 times, not once}
    none "title\nv1 a 0 1\n" 1.32 {the deck sets its supply 0 times, not once}
    garbled "title\n.param vdd=1.08\n" 1.3x {supply '1.3x' is not a voltage}
    negative "title\n.param vdd=1.08\n" -1 {supply '-1' is not a voltage}
} {
    test forms-supply-$name "a $name supply fails" -body {
        bench::supply $deck $supply
    } -returnCodes error -result $message
}

# gate levels through the lo path
test forms-lo-gates {four gate lines read as peak and low} -body {
    lo::gate_levels [lo::parse [forms_case lo_gates.txt]]
} -result {g_p0 {1.55 0.42} g_p1 {1.54 0.41} g_p2 {1.56 0.43} g_p3 {1.53 0.4}}

test forms-lo-gate-missing {a run without every gate line has no gate levels} -body {
    lo::gate_levels [lo::parse [forms_case lo_gate_missing.txt]]
} -returnCodes error -result {no line for gate g_p2}

test forms-lo-gate-garbled {a garbled gate line fails} -body {
    lo::parse [forms_case lo_gate_garbled.txt]
} -returnCodes error -match glob -result {*cannot read 'gate g_p1 peak 1.54'}

test forms-lo-gate-twice {a gate given twice fails} -body {
    lo::parse [forms_case lo_gate_twice.txt]
} -returnCodes error -match glob -result {*gate g_p3 given twice}

# stress set and benches of one form at a point, from planted records
proc forms_records {stress} {
    set records {}
    foreach {corner steady start} $stress {
        lappend records [list form_stress [list replica w10u_k0.7 $corner steady] [list vgs_max_v $steady]]
        lappend records [list form_stress [list replica w10u_k0.7 $corner start] [list vgs_max_v $start]]
    }
    foreach corner {tt ss_cold ss_hot} {
        lappend records [list form_bench [list replica w10u_k0.7 $corner gain 1] {cg_db {-0.8 -0.9}}]
        lappend records [list form_bench [list replica w10u_k0.7 $corner iip3 1] {iip3_dbm {9 8}}]
    }
    foreach corner {ss_cold ss_hot} {
        lappend records [list form_bench [list replica w10u_k0.7 $corner iip3 0.9] {iip3_dbm {7.5 7}}]
    }
    return $records
}

test forms-worst-later {the largest of the stress set, found last} -body {
    set row [sizing::form_point [forms_records {ff_cold 1.5 1.55 ff_hot 1.4 1.45 ss_cold 1.5 1.62 ss_hot 1.3 1.4}] replica w10u_k0.7]
    list [dict get $row worst] [dict get $row gain_db] [dict get $row iip3_dbm]
} -result {{1.62 ss_cold start} -0.9 7.0}

test forms-worst-earlier {the largest of the stress set, found first} -body {
    dict get [sizing::form_point [forms_records {ff_cold 1.63 1.55 ff_hot 1.4 1.45 ss_cold 1.5 1.62 ss_hot 1.3 1.4}] replica w10u_k0.7] worst
} -result {1.63 ff_cold steady}

test forms-worst-missing {a stress run left out fails} -body {
    sizing::form_point [lrange [forms_records {ff_cold 1.5 1.55 ff_hot 1.4 1.45 ss_cold 1.5 1.62 ss_hot 1.3 1.4}] 0 end-10] replica w10u_k0.7
} -returnCodes error -result {replica w10u_k0.7: no steady stress run at ss_hot}

# the stress set holds at 1.60 V and the off margin at 0.1 V exactly
foreach {name vgs off start result} {
    at 1.60 0.1 1 1
    past_stress 1.6000001 0.1 1 0
    past_off 1.60 0.0999999 1 0
    start_fails 1.5 0.3 0 0
} {
    test forms-holds-$name "the form holds or fails: $name" -body {
        sizing::form_holds [dict create vgs_max_v $vgs off_margin_v $off start_holds $start]
    } -result $result
}

# choice between forms
foreach {name candidates result} {
    score_first {a {score 1.2 feed_ua 9} b {score 0.8 feed_ua 1}} a
    score_second {a {score 0.8 feed_ua 1} b {score 1.2 feed_ua 9}} b
    tie_first {a {score 1 feed_ua 2} b {score 1 feed_ua 5}} a
    tie_second {a {score 1 feed_ua 5} b {score 1 feed_ua 2}} b
} {
    test forms-pick-$name "the greater least margin, then the smaller feed: $name" -body {
        sizing::form_pick $candidates
    } -result $result
}

test forms-pick-none {no candidate fails} -body {
    sizing::form_pick {}
} -returnCodes error -match glob -result {no vb form*}

test forms-pick-garbled {a garbled score fails} -body {
    sizing::form_pick {a {score high feed_ua 2}}
} -returnCodes error -result {a score is 'high', not a number}

# core of a form: the network step's passives and the form's network only
test forms-core {the form replaces the network and keeps the step's passives} -body {
    set device [dict create tt [dict create 10u [dict create cgate_f 13e-15]]]
    set core [sizing::form_core $device {cdc 1.5p rdc 3.75 cvb 0.25p cvbform 1 cvbw 5.04u cvbl 4u cvbng 4 vbform 1 rl 100u wd 200u tap 0.6} threshold_falling 10u 0.7]
    list [dict get $core cdc] [dict get $core cvbw] [dict get $core vbform] [dict get $core rl] [dict get $core r2] [dict exists $core tap]
} -result {1.5p 5.04u 4 12.5u 60u 0}

test forms-core-unknown {an unknown form fails} -body {
    sizing::form_core {} {} tapped 10u 0.7
} -returnCodes error -result {unknown vb form tapped}

# the committed record's forms step
proc forms_recorded {} {
    once forms_recorded {
        set records [sizing::read_records [file join $::root sizing results.txt]]
        set derived [sizing::derive $records]
        set pick [sizing::chosen_lo [sizing::derive_lo $derived $records]]
        sizing::derive_forms $derived $records $pick
    }
}

test forms-record-hand {every hand vb of the record lies within 25 mV of the simulated vb} -body {
    set outside {}
    dict for {form corners} [dict get [forms_recorded] hand] {
        dict for {corner supplies} $corners {
            dict for {supply row} $supplies {
                if {![dict get $row holds]} {lappend outside "$form $corner $supply [dict get $row difference_v]"}
            }
        }
    }
    list [dict size [dict get [forms_recorded] hand]] $outside
} -result {5 {}}

test forms-record-stress-hand {the gate stress by hand lies within 50 mV of its run} -body {
    dict get [forms_recorded] stress_check holds
} -result 1

test forms-record-chosen {the chosen form holds the stress set, the off margin and the start bounds} -body {
    set forms [forms_recorded]
    set chosen [dict get $forms chosen]
    list [expr {$chosen in [dict get $forms holding]}] [sizing::form_holds [dict get $forms at rows $chosen]]
} -result {1 1}
