source [file join $::root sizing size_iq_mixer.tcl]
source [file join $::root sizing dcblock.tcl]

set dcblock_cases [file join $::root tests cases dcblock]
set dcblock_scratch [scratch sizing_dcblock]
set dcblock_name w10u_k0.7_replica

# the switch point of the study, off margin 0.418014 - (0.577392 - 0.6) V
set dcblock_point [dict create name $dcblock_name w 10u ratio 0.7 network replica \
    core {w 10u nf 8 cc 1.211e-13 rb 23120 cdc 5p rdc 3.75 rif 20k cvb 1p vbform 1 rw 0.5u rl 200u wd 100u ngd 20} \
    vth_v 0.418014 levels {ff_hot {gate 1.501392 low 0.577392}}]

# gains at tt, ss_cold and ss_hot; with Zin 400 ohm at every value the hand
# loss is 0.06 dB at 2 pF and 0.27 dB at 1 pF
set dcblock_gains {
    1p {-0.60 -0.80 -0.90}
    2p {-0.45 -0.65 -0.75}
    5p {-0.30 -0.50 -0.60}
}

proc dcblock_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc dcblock_case {name} {
    dcblock_text [file join $::dcblock_cases $name]
}

# every run of each value, I and Q alike; the other figures hold their margins
proc dcblock_plant {{gains {}}} {
    if {$gains eq ""} {set gains $::dcblock_gains}
    set records {}
    dict for {value row} $gains {
        foreach corner {tt ss_cold ss_hot} gain $row {
            set figures [dict create cg_db [list $gain $gain]]
            if {$corner eq "tt"} {dict set figures zin_ohm 400.0; dict set figures zin_deg 0.0}
            lappend records [list dcblock [list $::dcblock_name $value $corner gain] $figures]
            lappend records [list dcblock [list $::dcblock_name $value $corner iip3] {iip3_dbm {8.0 8.0}}]
        }
        foreach corner {ff_cold ff_hot} {
            lappend records [list dcblock [list $::dcblock_name $value $corner steady] {vgs_max_v 1.50 gate_low_v 0.58}]
            lappend records [list dcblock [list $::dcblock_name $value $corner start_low] {vgs_max_v 1.52 gate_low_v 0.56}]
        }
    }
    return $records
}

# a figure of one run set, each edit must find its run
proc dcblock_edit {records value corner run figure number} {
    set found 0
    set result {}
    foreach record $records {
        lassign $record kind key figures
        if {$key eq [list $::dcblock_name $value $corner $run]} {
            dict set figures $figure $number
            set found 1
        }
        lappend result [list $kind $key $figures]
    }
    if {!$found} {error "no run $value $corner $run"}
    return $result
}

proc dcblock_drop {records value corner run} {
    set result [lmap record $records {
        expr {[lindex $record 1] eq [list $::dcblock_name $value $corner $run] ? [continue] : $record}
    }]
    if {[llength $result] == [llength $records]} {error "no run $value $corner $run"}
    return $result
}

proc dcblock_derive {records} {
    sizing::derive_dcblock $records $::dcblock_point
}

proc dcblock_chosen {records} {
    dict get [dcblock_derive $records] chosen
}

# hand loss
# Zin 200 ohm at 5 pF and 100 - j100 ohm at 1 pF, rdc 3.75 ohm, w = 2 pi 2.44 GHz:
# 1/(w 5p) = 13.0455 ohm and 1/(w 1p) = 65.2274 ohm, and the gain bench
# refers the gain to the pins, so
# |H(5p)| = 200 / |207.5 - j26.0910| = 0.956325
# |H(1p)| = 141.4214 / |107.5 - j230.4549| = 0.556132
# and the loss is 20 log10(0.956325 / 0.556132) = 4.7086 dB
test dcblock-hand-paper {the hand loss of a case computed on paper is 4.7086 dB} -body {
    set loss [sizing::dcblock_hand_loss {200 0 5e-12} [list [expr {100 * sqrt(2)}] -45 1e-12] 3.75]
    expr {abs($loss - 4.7086) < 0.0005 ? "" : "$loss dB"}
} -result {}

test dcblock-hand-own-zin {derive takes each value's own Zin into the hand loss} -body {
    set records [dcblock_edit [dcblock_plant] 5p tt gain zin_ohm 200.0]
    set records [dcblock_edit $records 1p tt gain zin_ohm [expr {100 * sqrt(2)}]]
    set records [dcblock_edit $records 1p tt gain zin_deg -45]
    set row [dict get [dcblock_derive $records] rows 1p]
    list [format %.4f [dict get $row hand_loss_db]] [format %.2f [dict get $row sim_loss_db]] \
        [format %.4f [dict get $row difference_db]] [dict get $row agrees]
} -result {4.7086 0.30 4.4086 0}

# choice
test dcblock-choice-base {the planted record chooses its smallest value, and every loss agrees} -body {
    set derived [dcblock_derive [dcblock_plant]]
    list [dict get $derived chosen] [dict get $derived values] [dict get $derived failed] [dict get $derived rest]
} -result {1p {1p 2p 5p} {} low}

test dcblock-choice-drop {a gain 0.499 dB under the 5 pF gain at one bench corner keeps the value, 0.501 dB does not, at either corner and in both record orders} -body {
    set results {}
    foreach corner {tt ss_cold ss_hot} reference {-0.30 -0.50 -0.60} {
        foreach drop {0.499 0.501} {
            set gain [expr {$reference - $drop}]
            set records [dcblock_edit [dcblock_plant] 1p $corner gain cg_db [list $gain $gain]]
            lappend results $corner $drop [dcblock_chosen $records] [dcblock_chosen [lreverse $records]]
        }
    }
    set results
} -result {tt 0.499 1p 1p tt 0.501 2p 2p ss_cold 0.499 1p 1p ss_cold 0.501 2p 2p ss_hot 0.499 1p 1p ss_hot 0.501 2p 2p}

test dcblock-choice-drop-both {with ss_cold just inside and ss_hot just past, or the other way round, the value is dropped} -body {
    set results {}
    foreach {cold hot} {0.499 0.501 0.501 0.499} {
        set records [dcblock_edit [dcblock_plant] 1p ss_cold gain cg_db [lrepeat 2 [expr {-0.50 - $cold}]]]
        set records [dcblock_edit $records 1p ss_hot gain cg_db [lrepeat 2 [expr {-0.60 - $hot}]]]
        lappend results [dcblock_chosen $records]
    }
    set results
} -result {2p 2p}

test dcblock-choice-margin {each of gain, IIP3 and gate voltage just inside its kept margin keeps the value, and just past it does not} -body {
    set results {}
    foreach {kind run figure inside outside} {
        gain      gain    cg_db     -2.999 -3.001
        iip3      iip3    iip3_dbm  6.001  5.999
        ff_hot    steady  vgs_max_v 1.599  1.601
    } {
        foreach number [list $inside $outside] {
            set records [dcblock_plant {1p {-2.80 -2.90 -2.90} 2p {-2.70 -2.80 -2.80} 5p {-2.60 -2.70 -2.70}}]
            switch -- $kind {
                gain {set records [dcblock_edit $records 1p ss_hot gain cg_db [list $number $number]]}
                iip3 {set records [dcblock_edit $records 1p ss_cold iip3 iip3_dbm [list $number $number]]}
                default {set records [dcblock_edit $records 1p ff_hot steady vgs_max_v $number]}
            }
            lappend results $figure [dcblock_chosen $records]
        }
    }
    set results
} -result {cg_db 1p cg_db 2p iip3_dbm 1p iip3_dbm 2p vgs_max_v 1p vgs_max_v 2p}

test dcblock-choice-off-margin {the point's off margin just inside its kept margin allows a choice, and just past it holds none} -body {
    set results {}
    foreach low {0.916 0.920} {
        set point $dcblock_point
        dict set point levels ff_hot low $low
        set derived [sizing::derive_dcblock [dcblock_plant] $point]
        lappend results [format %.3f [dict get $derived off_margin_v]] [dict get $derived chosen]
    }
    set results
} -result {0.102 1p 0.098 {}}

# worst figures, unequal values given in both orders
test dcblock-worst-iq {gain and IIP3 are the lower of I and Q in both orders} -body {
    set results {}
    foreach pair {{-0.40 -0.45} {-0.45 -0.40}} intercepts {{7.5 7.2} {7.2 7.5}} {
        set records [dcblock_edit [dcblock_plant] 2p ss_cold gain cg_db $pair]
        set records [dcblock_edit $records 2p ss_hot iip3 iip3_dbm $intercepts]
        set row [dict get [dcblock_derive $records] rows 2p]
        lappend results [dict get $row gain ss_cold] [dict get $row iip3 ss_hot] \
            [dict get $row figures iip3_dbm]
    }
    set results
} -result {-0.45 7.2 7.2 -0.45 7.2 7.2}

test dcblock-worst-gate {the largest gate voltage is the worst of steady and start at both corners, in every order} -body {
    set results {}
    foreach {corner run} {ff_cold steady ff_cold start_low ff_hot steady ff_hot start_low} {
        set records [dcblock_edit [dcblock_plant] 1p $corner $run vgs_max_v 1.58]
        lappend results [dict get [dcblock_derive $records] rows 1p vgs_max_v] \
            [dict get [dcblock_derive [lreverse $records]] rows 1p vgs_max_v]
    }
    set results
} -result {1.58 1.58 1.58 1.58 1.58 1.58 1.58 1.58}

test dcblock-worst-gain-corner {the gain figure of the choice is the lowest of the bench corners in both orders} -body {
    set results {}
    foreach {cold hot} {-1.0 -1.1 -1.1 -1.0} {
        set records [dcblock_edit [dcblock_plant] 5p ss_cold gain cg_db [list $cold $cold]]
        set records [dcblock_edit $records 5p ss_hot gain cg_db [list $hot $hot]]
        lappend results [dict get [dcblock_derive $records] rows 5p figures gain_db]
    }
    set results
} -result {-1.1 -1.1}

test dcblock-off-level {the simulated off level is the lowest gate of the steady ff_hot run less VCM} -body {
    set records [dcblock_edit [dcblock_plant] 2p ff_hot steady gate_low_v 0.5721]
    format %.4f [dict get [dcblock_derive $records] rows 2p off_sim_v]
} -result -0.0279

# faults of the record
test dcblock-missing-run {a value without one of its runs fails} -body {
    dcblock_derive [dcblock_drop [dcblock_plant] 2p ss_hot iip3]
} -returnCodes error -result {w10u_k0.7_replica: no iip3 run at ss_hot with Cdc 2p}

test dcblock-missing-start {a value without its start run at one corner fails} -body {
    dcblock_derive [dcblock_drop [dcblock_plant] 1p ff_cold start_low]
} -returnCodes error -result {w10u_k0.7_replica: no start_low run at ff_cold with Cdc 1p}

test dcblock-missing-zin {a tt gain run without Zin fails} -body {
    set records {}
    foreach record [dcblock_plant] {
        lassign $record kind key figures
        if {$key eq [list $dcblock_name 2p tt gain]} {set figures [dict remove $figures zin_ohm]}
        lappend records [list $kind $key $figures]
    }
    dcblock_derive $records
} -returnCodes error -result {w10u_k0.7_replica: the gain run at tt with Cdc 2p gave no zin_ohm}

test dcblock-no-reference {a record without 5 pF fails} -body {
    set records [dcblock_plant {1p {-0.6 -0.8 -0.9} 2p {-0.45 -0.65 -0.75}}]
    dcblock_derive $records
} -returnCodes error -result {w10u_k0.7_replica: no dcblock run with Cdc 5p}

test dcblock-reference-written-apart {5 pF written as 5e-12 is the reference} -body {
    set records {}
    foreach record [dcblock_plant] {
        lassign $record kind key figures
        if {[lindex $key 1] eq "5p"} {lset key 1 5e-12}
        lappend records [list $kind $key $figures]
    }
    dict get [dcblock_derive $records] reference
} -result 5e-12

test dcblock-no-run {a record without a run of the point fails} -body {
    dcblock_derive {{point {w10u_k0.7_replica tt gain} {cg_db {-0.6 -0.6}}}}
} -returnCodes error -result {no dcblock run of w10u_k0.7_replica}

test dcblock-twice {a run recorded twice fails} -body {
    set records [dcblock_plant]
    dcblock_derive [concat $records [lrange $records 0 0]]
} -returnCodes error -result {dcblock run w10u_k0.7_replica 1p tt gain is recorded twice}

test dcblock-same-value {one value written two ways fails} -body {
    set records [dcblock_plant]
    set extra [lindex $records 0]
    lset extra 1 1 1e-12
    dcblock_derive [concat $records [list $extra]]
} -returnCodes error -result {Cdc 1e-12 and 1p are the same value}

test dcblock-two-rests {starts from both rests fail} -body {
    set records [dcblock_plant]
    lappend records [list dcblock [list $dcblock_name 1p ff_cold start_high] {vgs_max_v 1.5 gate_low_v 0.5}]
    dcblock_derive $records
} -returnCodes error -result {w10u_k0.7_replica: the dcblock runs start from 2 rests, not one}

foreach {name value corner run figure number reason} {
    gain-failed 2p ss_cold gain     cg_db     {failed failed} {w10u_k0.7_replica gain at ss_cold with Cdc 2p is 'failed', not a number}
    gain-one    2p tt      gain     cg_db     -0.45           {w10u_k0.7_replica gain at tt with Cdc 2p: 1 values, not the two of I and Q}
    iip3-nan    1p tt      iip3     iip3_dbm  {nan 8.0}       {w10u_k0.7_replica iip3 at tt with Cdc 1p is 'nan', not a number}
    gate        5p ff_hot  start_low vgs_max_v 1.5x           {w10u_k0.7_replica start_low vgs_max_v at ff_hot with Cdc 5p is '1.5x', not a number}
    low         1p ff_hot  steady   gate_low_v {}             {w10u_k0.7_replica gate_low_v with Cdc 1p is '', not a number}
    zin         1p tt      gain     zin_ohm   -nan            {w10u_k0.7_replica zin_ohm with Cdc 1p is '-nan', not a number}
    zin-angle   5p tt      gain     zin_deg   failed          {w10u_k0.7_replica zin_deg with Cdc 5p is 'failed', not a number}
    zin-zero    2p tt      gain     zin_ohm   0               {w10u_k0.7_replica: Zin with Cdc 2p is 0.0 ohm}
} {
    test dcblock-not-number-$name "$figure of $value $corner $run that is not a usable number fails" -body {
        dcblock_derive [dcblock_edit [dcblock_plant] $value $corner $run $figure $number]
    } -returnCodes error -result $reason
}

test dcblock-rest-high {starts from a high rest are taken as the record's rest and named in the report} -body {
    set records {}
    foreach record [dcblock_plant] {
        lassign $record kind key figures
        if {[lindex $key 3] eq "start_low"} {lset key 3 start_high}
        lappend records [list $kind $key $figures]
    }
    set derived [dcblock_derive $records]
    list [dict get $derived rest] [llength [lsearch -all -regexp [sizing::report_dcblock $derived] {from a start at a high rest}]]
} -result {high 1}

test dcblock-name-derived {a point as sizing::derive builds it, without a name, is named from its width, ratio and network} -body {
    set point [dict remove $dcblock_point name]
    dict get [sizing::derive_dcblock [dcblock_plant] $point] point
} -result w10u_k0.7_replica

test dcblock-rest-name {a rest other than low or high fails} -body {
    sizing::simulate_dcblock [file join $dcblock_scratch nokit] $dcblock_point nokit {1p}
} -returnCodes error -result {rest is 'nokit', not low or high}

# cross-check
test dcblock-crosscheck-fails {a loss outside 0.3 dB is a failed cross-check of that value, and the others stay} -body {
    set records [dcblock_edit [dcblock_plant] 1p tt gain zin_deg -80]
    set derived [dcblock_derive $records]
    list [dict get $derived failed] [dict get $derived rows 2p agrees] [dict get $derived chosen]
} -result {1p 1 1p}

# zin reading
test dcblock-zin-good {a gain run of the study core reads its Zin at 2.44 GHz} -body {
    set zin [sizing::dcblock_zin [dcblock_case gain_tt.txt]]
    list [format %.2f [dict get $zin zin_ohm]] [format %.2f [dict get $zin zin_deg]] \
        [dict get $zin rf_node_v] [dict get $zin rf_current_deg]
} -result {996.48 -46.91 0.0258413 -172.28}

# line numbers count the carriage returns of ngspice's progress lines, as
# tcl reads the log
foreach {case reason} {
    gain_tt_garbled.txt      {line 379: rf_node row 61 holds '0.02x8413'}
    gain_tt_cut_row.txt      {line 449: rf_current row 61 is cut or garbled}
    gain_tt_no_current.txt   {no fourier table for rf_current}
    gain_tt_twice.txt        {line 383: a second table for rf_node}
    gain_tt_shifted.txt      {line 379: rf_node row 61 is harmonic 62}
    gain_tt_frequency.txt    {line 379: rf_node harmonic 61 is at 2.4e+09 Hz, not 2.44e9 Hz}
    gain_tt_zero.txt         {line 449: rf_current harmonic 61 has no magnitude (0)}
    gain_tt_cut.txt          {no end marker, ngspice stopped early}
    gain_tt_error.txt        {line 313: ngspice says 'Error: no such vector xdut.rf_p'}
} {
    test dcblock-zin-[file rootname $case] "$case fails" -body {
        sizing::dcblock_zin [dcblock_case $case]
    } -returnCodes error -match glob -result $reason
}

test dcblock-zin-absent {a run folder without run.log fails} -body {
    sizing::dcblock_read_zin [file join $dcblock_scratch nokit_folder]
} -returnCodes error -match glob -result {*nokit_folder: no ngspice output *run.log}

test dcblock-zin-deck-one {a deck without one line that echoes the level fails} -body {
    list [catch {sizing::dcblock_zin_deck "title\n.control\n.endc\n"} first] $first \
        [catch {sizing::dcblock_zin_deck "title\necho \"level 1\"\necho \"level 2\"\n"} second] $second
} -result {1 {the gain deck has 0 lines that echo the level, not one} 1 {the gain deck has 2 lines that echo the level, not one}}

test dcblock-gain-post {benches/post/gain.tcl reads a gain run with the Zin block as it read it without} -body {
    set folder [file join $dcblock_scratch post]
    file mkdir $folder
    file copy -force [file join $dcblock_cases gain_tt.txt] [file join $folder run.log]
    bench::figures [bench::post benches/post/gain.tcl $folder]
} -result {cg_db {-0.4551 -0.4554}}

# report
test dcblock-report {the report gives a row a value, the choice and the agreement} -body {
    set lines [sizing::report_dcblock [dcblock_derive [dcblock_plant]]]
    set rows [lsearch -all -inline -regexp $lines {^\| [0-9]}]
    list [llength $rows] [lindex $rows 1] \
        [llength [lsearch -all -regexp $lines {^The chosen Cdc is 1 pF, }]] \
        [llength [lsearch -all -regexp $lines {agrees with the simulated loss within 0.3 dB at every value}]]
} -result {3 {| 2 | -0.45 | -0.65 | -0.75 | 8.00 | 8.00 | 8.00 | 1.520 | 400.0 | 0.0 | 0.15 | 0.09 | -0.06 |} 1 1}

test dcblock-report-failed {a failed cross-check is named in the report} -body {
    set derived [dcblock_derive [dcblock_edit [dcblock_plant] 1p tt gain zin_deg -80]]
    lsearch -inline -regexp [sizing::report_dcblock $derived] {cross-check}
} -result {The cross-check fails at 1 pF (+1.97 dB), where the hand loss differs from the simulated loss by more than 0.3 dB.}

test dcblock-report-none {a record whose every value misses its margin names no choice} -body {
    set records [dcblock_plant]
    foreach value {1p 2p 5p} {set records [dcblock_edit $records $value ff_cold steady vgs_max_v 1.62]}
    set lines [sizing::report_dcblock [dcblock_derive $records]]
    llength [lsearch -all -regexp $lines {^No value keeps the gain within 0.5 dB}]
} -result 1

# the step's own run at the study's point
proc dcblock_records_file {name} {
    set records {}
    foreach line [split [dcblock_case $name] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lappend records $line
    }
    return $records
}

test dcblock-record-run {the recorded run at w10u_k0.7_replica chooses 1.5 pF, and every hand loss agrees} -body {
    set derived [dcblock_derive [dcblock_records_file records_run.txt]]
    set differences [lmap value [dict get $derived values] {format %+.2f [dict get $derived rows $value difference_db]}]
    list [dict get $derived chosen] [dict get $derived failed] $differences
} -result {1.5p {} {+0.07 +0.02 +0.01 +0.01 +0.00 +0.00}}

# ngspice on a known load: 100 ohm in series with 1 pF across the switch
# side of a 5 pF dc block, so Zin = 100 - j65.227 ohm, 119.39 ohm at -33.11 deg;
# the 1 Gohm resistors only give the nodes a dc path
test dcblock-zin-known {a known load reads its impedance at 2.44 GHz, angle and magnitude} -body {
    set deck [sizing::dcblock_zin_deck [join {
        {zin of a known load at 2.44 GHz}
        {.param frf=2.44e9 vrf=0.02828}
        {.subckt known_load RFP RFN}
        {cdcp RFP rf_p 5p}
        {cdcn RFN rf_n 5p}
        {rload rf_p mid 100}
        {cload mid rf_n 1p}
        {rholdp rf_p 0 1g}
        {rholdn rf_n 0 1g}
        {.ends}
        {xdut RFP RFN known_load}
        {vrfp rfp_src 0 dc 0 sin(0 {vrf/2} {frf})}
        {vrfn rfn_src 0 dc 0 sin(0 {-vrf/2} {frf})}
        {rsp rfp_src RFP 50}
        {rsn rfn_src RFN 50}
        {.control}
        {set num_threads=1}
        {tran 1.0416667p 35n 0 1.0416667p}
        {set nfreqs=64 fourgridsize=8192}
        {echo "level -30"}
        {echo "bench end"}
        {.endc}
        {.end}
    } \n]]
    set folder [file join $dcblock_scratch known]
    bench::simulate_all [list $folder $deck] 1
    set zin [sizing::dcblock_read_zin $folder]
    set errors {}
    if {abs([dict get $zin zin_ohm] / 119.39 - 1) > 0.005} {lappend errors "[dict get $zin zin_ohm] ohm"}
    if {abs([dict get $zin zin_deg] + 33.11) > 0.3} {lappend errors "[dict get $zin zin_deg] deg"}
    join $errors \n
} -result {}

file delete -force $dcblock_scratch
