source [file join $::root sizing size_iq_mixer.tcl]

set lo_step_cases [file join $::root tests cases sizing lo_step]
set lo_step_scratch [scratch sizing_lo_test]
set lo_step_point w10u_k0.7_replica
set lo_step_id $lo_step_point/nand_medium

# figures that hold every lo limit with its margin and a little more
set lo_step_good {gain_db -1.0 iip3_dbm 8.0 vgs_max_v 1.5 off_margin_v 0.3 duty_margin 3.0 phase_deg 1.0 phase_3sigma 1.0 idd_ma 2.0}

proc lo_step_candidate {changes} {
    dict merge $::lo_step_good $changes
}

# the sweep cut to the one switch point of the planted record, and the
# lo step as its dry run had it
set lo_step_settings [dict create \
    widths {10u} \
    ratios {0.7} \
    networks [dict create replica [dict get $sizing::networks replica]] \
    lo_candidates [dict create nand_medium [dict get $sizing::lo_candidates nand_medium]] \
    lo_samples 2 \
    lo_screen 1 \
    lo_mixer_corners {tt}]

proc lo_step_with {changes script} {
    set saved {}
    foreach name [dict keys $::lo_step_settings] {dict set saved $name [set ::sizing::$name]}
    set points [list [info args ::sizing::lo_points] [info body ::sizing::lo_points]]
    dict for {name value} [dict merge $::lo_step_settings $changes] {set ::sizing::$name $value}
    proc ::sizing::lo_points {derived} [list return $::lo_step_point]
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved {set ::sizing::$name $value}
        proc ::sizing::lo_points {*}$points
    }
}

# both candidates, nand_medium first or nand_large first
proc lo_step_two {{first nand_medium}} {
    set table {}
    foreach name [expr {$first eq "nand_medium" ? {nand_medium nand_large} : {nand_large nand_medium}}] {
        dict set table $name [dict get $::sizing::lo_candidates $name]
    }
    return $table
}

proc lo_step_read {name} {
    sizing::read_records [file join $::lo_step_cases $name]
}

proc lo_step_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# record edits; each must find its record, and an empty path replaces
# the whole figures
proc lo_step_edit {records kind key path value} {
    set found 0
    set result {}
    foreach record $records {
        lassign $record recorded_kind recorded_key figures
        if {$recorded_kind eq $kind && $recorded_key eq $key} {
            if {[llength $path]} {dict set figures {*}$path $value} else {set figures $value}
            set found 1
        }
        lappend result [list $recorded_kind $recorded_key $figures]
    }
    if {!$found} {error "no $kind record $key"}
    return $result
}

proc lo_step_drop {records kind key} {
    set result [lmap record $records {
        expr {[lindex $record 0] eq $kind && [lindex $record 1] eq $key ? [continue] : $record}
    }]
    if {[llength $result] == [llength $records]} {error "no $kind record $key"}
    return $result
}

proc lo_step_rekey {records kind key new} {
    set found 0
    set result {}
    foreach record $records {
        lassign $record recorded_kind recorded_key figures
        if {$recorded_kind eq $kind && $recorded_key eq $key} {
            set recorded_key $new
            set found 1
        }
        lappend result [list $recorded_kind $recorded_key $figures]
    }
    if {!$found} {error "no $kind record $key"}
    return $result
}

# every lo record of nand_medium again as nand_large, its supply current
# scaled, placed after or before the rest
proc lo_step_clone {records factor {place after}} {
    set copies {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ni {lo lo_sample lo_mixer} || [lindex $key 1] ne "nand_medium"} continue
        if {$kind eq "lo"} {dict set figures idd_ma [expr {$factor * [dict get $figures idd_ma]}]}
        lappend copies [list $kind [lreplace $key 1 1 nand_large] $figures]
    }
    expr {$place eq "after" ? [concat $records $copies] : [concat $copies $records]}
}

proc lo_step_derive {records {complete 1}} {
    sizing::derive_lo [sizing::derive $records] $records $complete
}

set lo_step_record [concat [lo_step_read record.txt] [lo_step_read check.txt]]
set lo_step_check [list charge $lo_step_point nand_medium ff_cold]

# choice over the lo limits
test sizing-lo-limits-edge {each lo figure just inside its kept margin holds, and just past it does not} -body {
    set results {}
    foreach {name inside outside} {
        gain_db      -2.999 -3.001
        iip3_dbm     6.001  5.999
        vgs_max_v    1.599  1.601
        off_margin_v 0.101  0.099
        duty_margin  1.501  1.499
        phase_deg    1.499  1.501
        phase_3sigma 1.499  1.501
        idd_ma       2.499  2.501
    } {
        lappend results $name \
            [dict get [choose::pick [list a [lo_step_candidate [list $name $inside]]] lo_limits] holds] \
            [dict get [choose::pick [list a [lo_step_candidate [list $name $outside]]] lo_limits] holds]
    }
    set results
} -result {gain_db 1 0 iip3_dbm 1 0 vgs_max_v 1 0 off_margin_v 1 0 duty_margin 1 0 phase_deg 1 0 phase_3sigma 1 0 idd_ma 1 0}

test sizing-lo-limits-exact {each lo figure exactly at its kept margin is the least, scores 1 and holds} -body {
    set results {}
    foreach {name value} {
        gain_db -3.0 iip3_dbm 6.0 vgs_max_v 1.60 off_margin_v 0.1
        duty_margin 1.5 phase_deg 1.5 phase_3sigma 1.5 idd_ma 2.5
    } {
        set pick [choose::pick [list a [lo_step_candidate [list $name $value]]] lo_limits]
        lappend results $name [dict get $pick least] [dict get $pick score] [dict get $pick holds]
    }
    set results
} -result {gain_db gain_db 1.0 1 iip3_dbm iip3_dbm 1.0 1 vgs_max_v vgs_max_v 1.0 1 off_margin_v off_margin_v 1.0 1 duty_margin duty_margin 1.0 1 phase_deg phase_deg 1.0 1 phase_3sigma phase_3sigma 1.0 1 idd_ma idd_ma 1.0 1}

test sizing-lo-limits-past {each lo figure just past the specification's limit scores below zero} -body {
    set results {}
    foreach {name value} {
        gain_db -4.001 iip3_dbm 2.999 vgs_max_v 1.651 off_margin_v -0.001
        duty_margin -0.001 phase_deg 2.001 phase_3sigma 2.001 idd_ma 3.001
    } {
        lappend results $name [expr {[choose::score $name $value lo_limits] < 0}]
    }
    set results
} -result {gain_db 1 iip3_dbm 1 vgs_max_v 1 off_margin_v 1 duty_margin 1 phase_deg 1 phase_3sigma 1 idd_ma 1}

test sizing-lo-pick-order {unequal combinations give the same pick in both orders} -body {
    set weak [lo_step_candidate {phase_3sigma 1.4}]
    set strong [lo_step_candidate {phase_3sigma 1.2}]
    list [dict get [choose::pick [list a $weak b $strong] lo_limits] id] \
        [dict get [choose::pick [list b $strong a $weak] lo_limits] id] \
        [dict get [choose::pick [list a $strong b $weak] lo_limits] id] \
        [dict get [choose::pick [list b $weak a $strong] lo_limits] id]
} -result {b b a a}

# the least margin is gain_db at exactly 1 for both, so only idd_ma can decide
test sizing-lo-pick-tie {on an equal least margin the smaller supply current wins, in both orders and under either name} -body {
    set light [lo_step_candidate {gain_db -3.0 idd_ma 1.0}]
    set heavy [lo_step_candidate {gain_db -3.0 idd_ma 1.2}]
    list [dict get [choose::pick [list a $heavy b $light] lo_limits] id] \
        [dict get [choose::pick [list b $light a $heavy] lo_limits] id] \
        [dict get [choose::pick [list a $light b $heavy] lo_limits] id] \
        [dict get [choose::pick [list b $heavy a $light] lo_limits] id]
} -result {b b a a}

test sizing-lo-pick-missing {a combination without a figure stops the pick} -body {
    choose::pick [list a $lo_step_good b [dict remove $lo_step_good phase_3sigma]] lo_limits
} -returnCodes error -result {b: no phase_3sigma}

test sizing-lo-pick-failed {a figure printed as failed stops the pick} -body {
    choose::pick [list a $lo_step_good b [lo_step_candidate {duty_margin failed}]] lo_limits
} -returnCodes error -result {b: duty_margin is 'failed', not a number}

test sizing-lo-pick-nan {a nan figure stops the pick} -body {
    choose::pick [list a [lo_step_candidate {phase_deg nan}]] lo_limits
} -returnCodes error -result {a: phase_deg is 'nan', not a number}

# the planted record as it is
test sizing-lo-derive-record {the planted record gives its duty margin, phase error and current from the right cases} -body {
    lo_step_with {} {
        set derived_lo [lo_step_derive $lo_step_record]
    }
    set figures [dict get $derived_lo combinations $lo_step_id figures]
    list [dict get $derived_lo screened] \
        [format %.6f [dict get $figures duty_margin]] \
        [format %.6f [dict get $figures phase_deg]] \
        [dict get $figures idd_ma] \
        [dict get $figures gain_db] [dict get $figures iip3_dbm]
} -result {w10u_k0.7_replica/nand_medium 2.443298 0.050323 3.28617 -0.5182 10.401}

# record faults
test sizing-lo-derive-missing-case {a combination without one of its cases fails naming it} -body {
    lo_step_with {} {
        lo_step_derive [lo_step_drop $lo_step_record lo [list $lo_step_point nand_medium ss_hot_1v2]] 0
    }
} -returnCodes error -result {w10u_k0.7_replica/nand_medium: no lo run at ss_hot_1v2}

test sizing-lo-derive-twice {a lo run recorded twice fails} -body {
    set again [lsearch -inline -exact -index 1 $lo_step_record [list $lo_step_point nand_medium ff_cold]]
    lo_step_with {} {lo_step_derive [concat $lo_step_record [list $again]] 0}
} -returnCodes error -result {lo run w10u_k0.7_replica nand_medium ff_cold is recorded twice}

test sizing-lo-derive-nan {a nan phase error of a corner fails naming the corner} -body {
    set records [lo_step_edit $lo_step_record lo [list $lo_step_point nand_medium ss_hot] phase_error_deg nan]
    lo_step_with {} {lo_step_derive $records 0}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium ss_hot phase is 'nan', not a number}

test sizing-lo-derive-sample-missing {a screened combination without one of its mismatch samples fails} -body {
    set records [lo_step_drop $lo_step_record lo_sample [list $lo_step_point nand_medium 2]]
    lo_step_with {} {lo_step_derive $records}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium: no mismatch sample 2}

test sizing-lo-derive-sample-beyond {a mismatch sample beyond the seeds fails} -body {
    set extra [lindex [lsearch -inline -all -index 0 $lo_step_record lo_sample] 0]
    lset extra 1 2 3
    lo_step_with {} {lo_step_derive [concat $lo_step_record [list $extra]]}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium: samples beyond the 2 seeds}

test sizing-lo-derive-mixer-absent {a gain run through the lo path that printed no gain fails} -body {
    set records [lo_step_edit $lo_step_record lo_mixer [list $lo_step_point nand_medium tt gain] {} {}]
    lo_step_with {} {lo_step_derive $records}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium: the gain run through the lo path at tt gave no cg_db}

test sizing-lo-derive-mixer-failed {a gain run through the lo path whose gain failed fails} -body {
    set records [lo_step_edit $lo_step_record lo_mixer [list $lo_step_point nand_medium tt gain] cg_db {failed failed}]
    lo_step_with {} {lo_step_derive $records}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium gain through the lo path at tt is 'failed', not a number}

test sizing-lo-derive-mixer-one {a two-tone run through the lo path with one of I and Q fails} -body {
    set records [lo_step_edit $lo_step_record lo_mixer [list $lo_step_point nand_medium tt iip3] iip3_dbm 10.4095]
    lo_step_with {} {lo_step_derive $records}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium iip3 through the lo path at tt: 1 values, not the two of I and Q}

# screen
test sizing-lo-screen-order {of two combinations the one with the greater least margin is screened, in both record and table orders} -body {
    set results {}
    foreach factor {0.8 1.1} {
        foreach place {after before} {
            foreach first {nand_medium nand_large} {
                set records [lo_step_clone $lo_step_record $factor $place]
                lo_step_with [list lo_candidates [lo_step_two $first]] {
                    lappend results [dict get [lo_step_derive $records 0] screened]
                }
            }
        }
    }
    set results
} -result [concat [lrepeat 4 w10u_k0.7_replica/nand_large] [lrepeat 4 w10u_k0.7_replica/nand_medium]]

test sizing-lo-screen-input {a combination over 10 fF of input capacitance is not screened, one just under is} -body {
    set results {}
    foreach input {10.01 9.99} {
        foreach first {nand_medium nand_large} {
            set records [lo_step_edit [lo_step_clone $lo_step_record 0.8] lo [list $lo_step_point nand_large ss_hot] {input_ff vloqn} $input]
            lo_step_with [list lo_candidates [lo_step_two $first]] {
                lappend results [dict get [lo_step_derive $records 0] screened]
            }
        }
    }
    set results
} -result {w10u_k0.7_replica/nand_medium w10u_k0.7_replica/nand_medium w10u_k0.7_replica/nand_large w10u_k0.7_replica/nand_large}

test sizing-lo-screen-input-room {a combination over 10 fF is not screened even when the screen has room for it} -body {
    set records [lo_step_edit [lo_step_clone $lo_step_record 0.8] lo [list $lo_step_point nand_large ss_hot] {input_ff vloqn} 10.01]
    lo_step_with [list lo_candidates [lo_step_two] lo_screen 2] {
        dict get [lo_step_derive $records 0] screened
    }
} -result w10u_k0.7_replica/nand_medium

# figures of a combination
test sizing-lo-duty-low {a phase at 19.9% by its crossings at ff_cold at 1.2 V sets the duty margin on the low side} -body {
    set records [lo_step_edit $lo_step_record lo [list $lo_step_point nand_medium ff_cold_1v2] {duty_edge_pct lo_p2} 19.9]
    lo_step_with {} {set row [dict get [lo_step_derive $records 0] combinations $lo_step_id]}
    list [format %.3f [dict get $row figures duty_margin]] [format %.3f [dict get $row duty_min]] [format %.3f [dict get $row duty_max]]
} -result {-0.100 19.900 27.557}

test sizing-lo-duty-high {a phase at 30.1% by its mean at ss_hot at 1.2 V sets the duty margin on the high side} -body {
    set records [lo_step_edit $lo_step_record lo [list $lo_step_point nand_medium ss_hot_1v2] {duty_pct lo_p1} 30.1]
    lo_step_with {} {set row [dict get [lo_step_derive $records 0] combinations $lo_step_id]}
    list [format %.3f [dict get $row figures duty_margin]] [format %.3f [dict get $row duty_min]] [format %.3f [dict get $row duty_max]]
} -result {-0.100 24.685 30.100}

test sizing-lo-duty-native {a duty far out at a corner's own supply other than 1.2 V does not count} -body {
    set records [lo_step_edit $lo_step_record lo [list $lo_step_point nand_medium ff_hot] {duty_pct lo_p0} 35.0]
    lo_step_with {} {set row [dict get [lo_step_derive $records 0] combinations $lo_step_id]}
    format %.3f [dict get $row duty_max]
} -result 27.557

# ss_cold_1v2 at -3 deg is a 1.2 V case of a 1.08 V corner and must not count
test sizing-lo-phase-largest {the largest phase error magnitude over the native corners wins, in both orders} -body {
    set results {}
    foreach {ff_hot fs} {-1.5 1.2 1.2 -1.5} {
        set records $lo_step_record
        foreach {case value} [list ff_hot $ff_hot fs $fs ss_cold_1v2 -3.0] {
            set records [lo_step_edit $records lo [list $lo_step_point nand_medium $case] phase_error_deg $value]
        }
        lo_step_with {} {lappend results [dict get [lo_step_derive $records 0] combinations $lo_step_id figures phase_deg]}
    }
    set results
} -result {1.5 1.5}

test sizing-lo-idd-largest {the largest supply current over all eleven cases wins, in both orders} -body {
    set results {}
    foreach {tt ss_hot_1v2} {3.4 3.5 3.5 3.4} {
        set records $lo_step_record
        foreach {case value} [list tt $tt ss_hot_1v2 $ss_hot_1v2] {
            set records [lo_step_edit $records lo [list $lo_step_point nand_medium $case] idd_ma $value]
        }
        lo_step_with {} {lappend results [dict get [lo_step_derive $records 0] combinations $lo_step_id figures idd_ma]}
    }
    set results
} -result {3.5 3.5}

test sizing-lo-peak-lowest {the pulse peak at ss_cold and ss_hot is the lowest of the four phases, on whichever phase it lies} -body {
    set results {}
    foreach {cold hot} {
        {0.70 0.80 0.90 0.85} {0.92 0.86 0.81 0.72}
        {0.85 0.90 0.80 0.70} {0.72 0.81 0.86 0.92}
    } {
        set records $lo_step_record
        foreach corner {ss_cold ss_hot} peaks [list $cold $hot] {
            foreach phase {lo_p0 lo_p1 lo_p2 lo_p3} value $peaks {
                set records [lo_step_edit $records lo [list $lo_step_point nand_medium $corner] [list peak_v $phase] $value]
            }
        }
        lo_step_with {} {set row [dict get [lo_step_derive $records 0] combinations $lo_step_id]}
        lappend results [dict get $row peak_ss_cold] [dict get $row peak_ss_hot]
    }
    set results
} -result {0.7 0.72 0.7 0.72}

test sizing-lo-peak-garbled {a pulse peak that is no number fails naming its run and phase} -body {
    set records [lo_step_edit $lo_step_record lo [list $lo_step_point nand_medium ss_hot] {peak_v lo_p2} 0.8x]
    lo_step_with {} {lo_step_derive $records 0}
} -returnCodes error -result {w10u_k0.7_replica/nand_medium ss_hot peak lo_p2 is '0.8x', not a number}

# samples 0.2, -0.4, 0.6, 1.0 deg: mean 0.35, sigma sqrt(1.07 / 3) = 0.597216
test sizing-lo-phase-3sigma {the mismatch figure is the magnitude of the mean plus 3 sigma, for either sign} -body {
    set samples [lo_step_read samples.txt]
    set negative [lmap record $samples {
        lassign $record kind key figures
        list $kind $key [dict replace $figures phase_error_deg [expr {-[dict get $figures phase_error_deg]}]]
    }]
    set results {}
    foreach planted [list $samples $negative] {
        set records [concat [lsearch -inline -all -not -index 0 $lo_step_record lo_sample] $planted]
        lo_step_with {lo_samples 4} {set row [dict get [lo_step_derive $records] combinations $lo_step_id]}
        lappend results [format %.6f [dict get $row sample_mean]] [format %.6f [dict get $row sample_sigma]] \
            [expr {abs([dict get $row figures phase_3sigma] - 2.141647) < 1e-6}]
    }
    set results
} -result {0.350000 0.597216 1 -0.350000 0.597216 1}

# spread and cases
test sizing-lo-mean-sigma {mean and sample sigma of known values} -body {
    lmap value [sizing::mean_sigma {1 2 3 4} known] {format %.6f $value}
} -result {2.500000 1.290994}

test sizing-lo-mean-sigma-one {one value gives no spread} -body {
    sizing::mean_sigma {0.5} planted
} -returnCodes error -result {planted: 1 values, too few for a spread}

test sizing-lo-mean-sigma-none {no value gives no spread} -body {
    sizing::mean_sigma {} planted
} -returnCodes error -result {planted: 0 values, too few for a spread}

test sizing-lo-cases {eleven lo cases, seven duty cases, each duty case one of them at 1.2 V} -body {
    set cases [sizing::lo_cases]
    set wrong {}
    foreach case [sizing::lo_duty_cases] {
        if {![dict exists $cases $case]} {lappend wrong "$case is no lo case"; continue}
        lassign [dict get $cases $case] corner options
        set supply [expr {[dict exists $options supply] ? [dict get $options supply] : [dict get [corners::settings $corner] vdd]}]
        if {$supply != 1.2} {lappend wrong "$case at $supply V"}
    }
    set corners [lmap case [sizing::lo_duty_cases] {lindex [dict get $cases $case] 0}]
    list [dict size $cases] [llength [sizing::lo_duty_cases]] [expr {[lsort $corners] eq [lsort $sizing::all_corners]}] $wrong
} -result {11 7 1 {}}

# outputs into a scratch tree
test sizing-lo-outputs {the complete record gives sizes of the chosen lo candidate's widths and the report} -body {
    set out [file join $lo_step_scratch outputs]
    file delete -force $out
    set records [lo_step_rekey [lo_step_clone $lo_step_record 0.8] lo_check $lo_step_check {charge w10u_k0.7_replica nand_large ff_cold}]
    set records [lo_step_rekey $records lo_check [list spread $lo_step_point nand_medium tt] {spread w10u_k0.7_replica nand_large tt}]
    lo_step_with [list lo_candidates [lo_step_two] lo_screen 2] {
        sizing::outputs $records $out
    }
    set sizes_interp [interp create]
    try {
        $sizes_interp eval [list source [file join $out mixer sizes.tcl]]
        set named [dict create logic [$sizes_interp eval {set sizes::lo_logic}]]
        foreach name {stages first taper ratio gate_n gate_p hold final_n final_p} {
            dict set named $name [$sizes_interp eval [list set sizes::lo_$name]]
        }
    } finally {
        interp delete $sizes_interp
    }
    set spice [lo_step_text [file join $out mixer sizes.spice]]
    set report [lo_step_text [file join $out docs sizing.md]]
    set large [dict get $sizing::lo_candidates nand_large]
    list [expr {$named eq $large}] \
        [regexp {mixer_lo_gate_n=8 mixer_lo_gate_p=8 mixer_lo_hold=1 mixer_lo_final_n=11 mixer_lo_final_p=16} $spice] \
        [string match "*point w10u_k0.7_replica with LO path nand_large*" $spice] \
        [string match "*Its LO path is the candidate nand_large of*" $report]
} -result {1 1 1 1}

test sizing-lo-outputs-other-point {a gate-level run of another point than the chosen one is refused} -body {
    set records [lo_step_rekey $lo_step_record chosen [list $lo_step_point tt] {nokit_point tt}]
    lo_step_with {} {
        sizing::outputs $records [file join $lo_step_scratch other]
    }
} -returnCodes error -result {the chosen run at tt is of nokit_point, but the study chooses w10u_k0.7_replica}

test sizing-lo-outputs-check-other {a charge check of another combination than the chosen one is refused} -body {
    set records [lo_step_rekey $lo_step_record lo_check $lo_step_check {charge w10u_k0.7_replica nand_large ff_cold}]
    lo_step_with {} {
        sizing::outputs $records [file join $lo_step_scratch check_other]
    }
} -returnCodes error -result {the charge check is of w10u_k0.7_replica/nand_large, but the study chooses w10u_k0.7_replica/nand_medium}

test sizing-lo-outputs-check-missing {a record without the charge check is refused} -body {
    set records [lo_step_drop $lo_step_record lo_check $lo_step_check]
    lo_step_with {} {
        sizing::outputs $records [file join $lo_step_scratch check_missing]
    }
} -returnCodes error -result {no charge check is recorded}

test sizing-lo-outputs-spread-other {a spread check of another combination than the chosen one is refused} -body {
    set records [lo_step_rekey $lo_step_record lo_check [list spread $lo_step_point nand_medium tt] {spread w10u_k0.7_replica nand_large tt}]
    lo_step_with {} {
        sizing::outputs $records [file join $lo_step_scratch spread_other]
    }
} -returnCodes error -result {the spread check is of w10u_k0.7_replica/nand_large, but the study chooses w10u_k0.7_replica/nand_medium}

test sizing-lo-outputs-spread-missing {a record without the spread check is refused} -body {
    set records [lo_step_drop $lo_step_record lo_check [list spread $lo_step_point nand_medium tt]]
    lo_step_with {} {
        sizing::outputs $records [file join $lo_step_scratch spread_missing]
    }
} -returnCodes error -result {no spread check is recorded}

test sizing-lo-outputs-spread-ratio {the report gives the sampled chain spread over the planted hand figure} -body {
    set out [file join $lo_step_scratch spread_ratio]
    file delete -force $out
    lo_step_with {} {
        set row [dict get [lo_step_derive $lo_step_record] combinations $lo_step_id]
        sizing::outputs $lo_step_record $out
    }
    set report [lo_step_text [file join $out docs sizing.md]]
    set rise [expr {[lindex [dict get $row chain_rise] 1] / 6.0e-13}]
    set fall [expr {[lindex [dict get $row chain_fall] 1] / 7.0e-13}]
    string match "*the samples read [format %.2f $rise] and [format %.2f $fall] times the threshold figure*" $report
} -result 1

test sizing-lo-check-twice {a charge check recorded twice is refused} -body {
    set again [lsearch -inline -exact -index 1 $lo_step_record $lo_step_check]
    lo_step_with {} {lo_step_derive [concat $lo_step_record [list $again]]}
} -returnCodes error -result {the charge check is recorded twice}

# the report's table of every combination states that its least margin takes
# the ideal-pulse gain and iip3, which is the screen's figure
test sizing-lo-report-least {the least margin of a screened combination in the report is its screen margin} -body {
    set out [file join $lo_step_scratch report]
    file delete -force $out
    set records [lo_step_edit $lo_step_record lo_mixer [list $lo_step_point nand_medium tt gain] cg_db {-4.8 -4.8}]
    lo_step_with {} {
        set screen [dict get [lo_step_derive $records] combinations $lo_step_id screen]
        sizing::outputs $records $out
    }
    set report [lo_step_text [file join $out docs sizing.md]]
    if {![regexp -line {^\| w10u_k0.7_replica \| nand_medium \|.* \| (\S+) \((\w+)\) \|$} $report -> least name]} {
        error "no row of the combination"
    }
    list $least [format %.2f $screen]
} -result {-0.57 -0.57}

file delete -force $lo_step_scratch
