source [file join $::root sizing size_iq_mixer.tcl]

set sizing_scratch [scratch sizing_test]

# figures that hold every limit with its margin and a little more
set sizing_good {gain_db -1.0 iip3_dbm 8.0 vgs_max_v 1.5 off_margin_v 0.3 lo_est_ma 1.5}

proc sizing_candidate {changes} {
    dict merge $::sizing_good $changes
}

proc sizing_read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing_write_records {name records} {
    file mkdir $::sizing_scratch
    set path [file join $::sizing_scratch $name.txt]
    sizing::write_records $path $records
    return $path
}

# point picking
test sizing-pick-order {unequal candidates give the same pick in both orders} -body {
    set weak [sizing_candidate {iip3_dbm 6.5}]
    set strong [sizing_candidate {iip3_dbm 9.0}]
    list [dict get [choose::pick [list a $weak b $strong]] id] \
        [dict get [choose::pick [list b $strong a $weak]] id] \
        [dict get [choose::pick [list a $strong b $weak]] id] \
        [dict get [choose::pick [list b $weak a $strong]] id]
} -result {b b a a}

test sizing-pick-tie {on an equal least margin the smaller lo estimate wins, whichever name sorts first and in both orders} -body {
    set light [sizing_candidate {lo_est_ma 1.0}]
    set heavy [sizing_candidate {lo_est_ma 1.2}]
    list [dict get [choose::pick [list a $heavy b $light]] id] \
        [dict get [choose::pick [list b $light a $heavy]] id] \
        [dict get [choose::pick [list a $light b $heavy]] id] \
        [dict get [choose::pick [list b $heavy a $light]] id]
} -result {b b a a}

test sizing-pick-least {the least margin decides, not the sum} -body {
    set balanced [sizing_candidate {}]
    set lopsided [sizing_candidate {iip3_dbm 20.0 vgs_max_v 1.59}]
    list [dict get [choose::pick [list a $balanced b $lopsided]] id] \
        [dict get [choose::pick [list a $lopsided b $balanced]] id]
} -result {a b}

test sizing-limits-edge {each figure just inside its kept margin holds, and just past it does not} -body {
    set results {}
    foreach {name inside outside} {
        gain_db -2.999 -3.001
        iip3_dbm 6.001 5.999
        vgs_max_v 1.599 1.601
        off_margin_v 0.101 0.099
        lo_est_ma 2.499 2.501
    } {
        lappend results $name \
            [dict get [choose::pick [list a [sizing_candidate [list $name $inside]]]] holds] \
            [dict get [choose::pick [list a [sizing_candidate [list $name $outside]]]] holds]
    }
    set results
} -result {gain_db 1 0 iip3_dbm 1 0 vgs_max_v 1 0 off_margin_v 1 0 lo_est_ma 1 0}

test sizing-limits-exact {each figure exactly at its kept margin is the least, scores 1 and holds} -body {
    set results {}
    foreach {name value} {gain_db -3.0 iip3_dbm 6.0 vgs_max_v 1.60 off_margin_v 0.1 lo_est_ma 2.5} {
        set pick [choose::pick [list a [sizing_candidate [list $name $value]]]]
        lappend results $name [dict get $pick least] [dict get $pick score] [dict get $pick holds]
    }
    set results
} -result {gain_db gain_db 1.0 1 iip3_dbm iip3_dbm 1.0 1 vgs_max_v vgs_max_v 1.0 1 off_margin_v off_margin_v 1.0 1 lo_est_ma lo_est_ma 1.0 1}

test sizing-limits-past {each figure just past the specification's limit scores below zero} -body {
    set results {}
    foreach {name value} {gain_db -4.001 iip3_dbm 2.999 vgs_max_v 1.651 off_margin_v -0.001 lo_est_ma 3.001} {
        lappend results $name [expr {[choose::score $name $value] < 0}]
    }
    set results
} -result {gain_db 1 iip3_dbm 1 vgs_max_v 1 off_margin_v 1 lo_est_ma 1}

test sizing-pick-missing {a candidate without a figure stops the pick} -body {
    choose::pick [list a $sizing_good b [dict remove $sizing_good iip3_dbm]]
} -returnCodes error -result {b: no iip3_dbm}

test sizing-pick-failed {a figure that a run printed as failed stops the pick} -body {
    choose::pick [list a [sizing_candidate {gain_db failed}]]
} -returnCodes error -result {a: gain_db is 'failed', not a number}

test sizing-pick-nan {a nan figure stops the pick} -body {
    choose::pick [list a [sizing_candidate {vgs_max_v nan}]]
} -returnCodes error -result {a: vgs_max_v is 'nan', not a number}

test sizing-pick-none {no candidate is an error} -body {
    choose::pick {}
} -returnCodes error -result {no candidate}

# the committed record, read in the first test that needs it; every later test
# gets the same records or error, so a record that does not read fails only the
# tests that use it
proc sizing_records {} {
    once sizing_records {sizing::read_records [file join $::root sizing results.txt]}
}

test sizing-outputs-match {mixer/sizes.* and docs/sizing.md are what the script writes from the committed record} -body {
    set out [file join $sizing_scratch outputs]
    file delete -force $out
    sizing::outputs [sizing_records] $out
    set differ {}
    foreach path {mixer/sizes.tcl mixer/sizes.spice docs/sizing.md} {
        if {[sizing_read_text [file join $out $path]] ne [sizing_read_text [file join $::root $path]]} {
            lappend differ $path
        }
    }
    set differ
} -result {}

# the vb decoupling cell against the sizes: four units of w make the gate
# width, within 1%, at the sized length
proc sizing_cvb_cell {library sizes} {
    set child [interp create]
    try {
        $child eval {namespace eval shelf {}}
        $child eval [list source $library]
        $child eval [list source $sizes]
        if {[$child eval {set sizes::cvb_form}] ne "mos"} {return "the sizes decouple vb with [$child eval {set sizes::cvb_form}]"}
        set call [$child eval {dict get $shelf::library switch_quad_vb}]
        set width [expr {4 * [dict get [lrange $call 1 end] w] * [dict get [lrange $call 1 end] nf]}]
        set length [dict get [lrange $call 1 end] l]
        set target [$child eval {set sizes::cvb_w}]
        set errors {}
        if {abs($width - $target) > 0.01 * $target} {lappend errors "gate width $width um against $target um"}
        if {$length != [$child eval {set sizes::cvb_l}]} {lappend errors "length $length um against [$child eval {set sizes::cvb_l}] um"}
        return [join $errors {, }]
    } finally {
        interp delete $child
    }
}

test sizing-cvb-cell {switch_quad_vb carries the gate width and length of the sized vb decoupling} -body {
    sizing_cvb_cell [file join $::root cells library.tcl] [file join $::root mixer sizes.tcl]
} -result {}

foreach {name width length expected} {
    inside 5.049 4 {}
    past   5.091 4 {gate width 5.04 um against 5.091 um}
    long   5.04  3 {length 4 um against 3 um}
} {
    test sizing-cvb-cell-$name "the vb decoupling check on planted sizes: $name" -body {
        set path [file join $sizing_scratch cvb_$name.tcl]
        set handle [open $path w]
        puts $handle "namespace eval sizes {variable cvb_form mos; variable cvb_w $width; variable cvb_l $length; variable cvb_ng 4}"
        close $handle
        sizing_cvb_cell [file join $::root cells library.tcl] $path
    } -result $expected
}

test sizing-cvb-cell-mim {sizes that decouple vb with a mim array do not match the mos cell} -body {
    set path [file join $sizing_scratch cvb_mim.tcl]
    set handle [open $path w]
    puts $handle "namespace eval sizes {variable cvb_form mim}"
    close $handle
    sizing_cvb_cell [file join $::root cells library.tcl] $path
} -result {the sizes decouple vb with mim}

test sizing-cvb-cell-missing {sizes without the cell's width cannot be checked} -body {
    set path [file join $sizing_scratch cvb_missing.tcl]
    set handle [open $path w]
    puts $handle "namespace eval sizes {variable cvb_form mos; variable cvb_l 4}"
    close $handle
    sizing_cvb_cell [file join $::root cells library.tcl] $path
} -returnCodes error -result {can't read "sizes::cvb_w": no such variable}

test sizing-ideal-thesis-difference {the report's thesis differences are the thesis less each printed closed form, and its prose gives the 25% one} -body {
    set text [sizing_read_text [file join $::root docs sizing.md]]
    set errors {}
    set rows 0
    foreach {row expression form thesis difference} [regexp -all -inline {\| (20 log10\([^)]*\)) \| (\S+) \| (\S+) \| (\S+) \|} $text] {
        incr rows
        if {abs($difference - ($thesis - $form)) > 0.005} {lappend errors "$expression: difference $difference dB against $thesis less $form dB"}
        if {$expression eq "20 log10(2 sqrt 2/pi)"} {set quarter [list $form $thesis]}
    }
    if {$rows != 2} {lappend errors "$rows rows of the closed-form table"}
    if {![info exists quarter]} {
        lappend errors "no 25% row"
    } elseif {![regexp {and (\S+) dB under the 25% closed form} $text -> under]} {
        lappend errors "no sentence on the 25% closed form"
    } elseif {abs($under - ([lindex $quarter 0] - [lindex $quarter 1])) > 0.005} {
        lappend errors "the prose says $under dB under the 25% closed form"
    }
    set errors
} -result {}

test sizing-record-missing-run {a sweep that lacks one run stops the script instead of dropping the point} -body {
    set dropped 0
    set records {}
    foreach record [sizing_records] {
        if {!$dropped && [lindex $record 0] eq "point" && [lindex $record 1 2] eq "iip3"} {
            set dropped 1
            set key [lindex $record 1]
            continue
        }
        lappend records $record
    }
    catch {sizing::outputs $records [file join $sizing_scratch dropped]} message
    string equal $message "[lindex $key 0]: the iip3 run at [lindex $key 1] gave no iip3_dbm"
} -result 1

test sizing-record-failed-run {a run that printed failed figures stops the script} -body {
    set records {}
    set changed {}
    foreach record [sizing_records] {
        lassign $record kind key figures
        if {$changed eq "" && $kind eq "point" && [lindex $key 2] eq "gain"} {
            set changed $key
            set figures {cg_db {failed failed}}
        }
        lappend records [list $kind $key $figures]
    }
    catch {sizing::outputs $records [file join $sizing_scratch failed]} message
    string match "*gain at [lindex $changed 1]*failed*" $message
} -result 1

test sizing-record-other-choice {a gate-level run of another point than the chosen one is refused} -body {
    set records {}
    foreach record [sizing_records] {
        lassign $record kind key figures
        if {$kind eq "chosen"} {set key [list nokit_point [lindex $key 1]]}
        lappend records [list $kind $key $figures]
    }
    catch {sizing::outputs $records [file join $sizing_scratch other]} message
    string match "the chosen run at tt is of nokit_point, but the study chooses *" $message
} -result 1

test sizing-read-garbled {a record line that does not read is refused with its line} -body {
    set path [file join $::root tests cases sizing records_garbled.txt]
    sizing::read_records $path
} -returnCodes error -match glob -result {*records_garbled.txt line 3 does not read as a record}

test sizing-read-unknown {a record of an unknown kind is refused} -body {
    set path [file join $::root tests cases sizing records_unknown.txt]
    sizing::read_records $path
} -returnCodes error -match glob -result {*records_unknown.txt line 2: unknown record nokit}

test sizing-read-empty {a record file without records is refused} -body {
    sizing::read_records [file join $::root tests cases sizing records_empty.txt]
} -returnCodes error -match glob -result {*records_empty.txt holds no record}

test sizing-read-absent {a record file that is not there is refused} -body {
    sizing::read_records [file join $::root tests cases sizing nokit_records.txt]
} -returnCodes error -match glob -result {no results at *nokit_records.txt}

test sizing-vb-parse-cut {a vb run that stopped before its end line is refused} -body {
    sizing::vb_parse [sizing_read_text [file join $::root tests cases sizing vb_cut.txt]]
} -returnCodes error -result {the vb run did not reach its end}

test sizing-vb-parse-twice {a vb figure printed twice is refused} -body {
    sizing::vb_parse [sizing_read_text [file join $::root tests cases sizing vb_twice.txt]]
} -returnCodes error -result {vb replica printed twice}

test sizing-vb-parse-garbled {a vb figure that is no number is refused} -body {
    sizing::vb_parse [sizing_read_text [file join $::root tests cases sizing vb_garbled.txt]]
} -returnCodes error -result {vth 10u is '0.5x', not a number}

test sizing-vb-parse-good {a whole vb run reads} -body {
    dict get [sizing::vb_parse [sizing_read_text [file join $::root tests cases sizing vb_good.txt]]] vb
} -result {replica 0.928141 tapped 0.791118 divider 0.800124}

# the simulate path with a network that ngspice cannot build
test sizing-simulate-failure {a vb run whose ngspice fails stops the sweep} -body {
    set saved [list $sizing::widths $sizing::ratios $sizing::networks]
    set sizing::widths {10u}
    set sizing::ratios {0.7}
    set sizing::networks {replica {vbform 1 rw 0.5u rl 200u wd -100u ngd 20}}
    try {
        catch {sizing::simulate [file join $sizing_scratch simulate]} message
    } finally {
        lassign $saved sizing::widths sizing::ratios sizing::networks
    }
    string match "ngspice failed in *vb*" $message
} -result 1

# figures that the sweep takes from formulas, against its own runs at the chosen
# point, which is derived once like the record
proc sizing_chosen {} {
    once sizing_chosen {
        set derived [sizing::derive [sizing_records]]
        dict get $derived points [dict get [sizing::chosen_point $derived] id]
    }
}

test sizing-off-level {the off level from the formula at ff_hot is within 30 mV of the lowest gate voltage of the steady ff_hot run} -body {
    set formula [dict get [sizing_chosen] off_vgs_v]
    set simulated [dict get [sizing_chosen] off_sim_v]
    expr {abs($formula - $simulated) < 0.03 ? "" : "$formula V from the formula against $simulated V simulated"}
} -result {}

test sizing-lo-load {the gate load current from the formula is within 15% of the current from the pulse sources} -body {
    set formula [dict get [sizing_chosen] lo_load_ma]
    set simulated [dict get [sizing_chosen] lo_sim_ma]
    expr {abs($formula - $simulated) < 0.15 * $simulated ? "" : "$formula mA from the formula against $simulated mA simulated"}
} -result {}

file delete -force $sizing_scratch
