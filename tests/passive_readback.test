namespace eval shelf {}
source [file join $::root cells library.tcl]
source [file join $::root cells rppd_array.tcl]
source [file join $::root cells cmim_array.tcl]
set passive_checker [file join $::root tests passive_readback.py]
set passive_scratch [scratch passive_readback_test]

# run the checker and return its exit code and output
proc passive_readback {args} {
    set status 0
    if {[catch {exec $::python -B $::passive_checker {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# built cells
set passive_counts {rppd_array {count dummies} cmim_array {units groups rows}}
set passive_read {rppd_array 0 cmim_array 0}
dict for {cell call} $shelf::library {
    set generator [lindex $call 0]
    if {![dict exists $passive_counts $generator]} continue
    dict incr passive_read $generator
    set parameters [dict merge [dict get $shelf::defaults $generator] [lrange $call 1 end]]
    set counts [lmap key [dict get $passive_counts $generator] {dict get $parameters $key}]
    set mode [string range $generator 0 3]
    test passive-readback-$cell "$cell read back from its GDS" -body {
        passive_readback $mode [file join $::root build gds $cell.gds] {*}$counts
    } -result {0 ok}
}

# a library that lost its passive entries would make fewer tests above
test passive-readback-library-count {the library holds six rppd arrays and four MIM arrays} -body {
    set passive_read
} -result {rppd_array 6 cmim_array 4}

# damaged copies of rppd_array, cmim_array and cmim_array_cc
set passive_folder [file join $passive_scratch passive_mutants]
exec $::python -B [file join $::root tests passive_mutants.py] [file join $::root build gds] $passive_folder

foreach {mutant status says} {
    rppd_bar_deleted           1 {5 bars, not 6}
    rppd_bar_longer_at         0 ok
    rppd_bar_longer_past       1 {bar lengths range from 10.000 to 10.010 um}
    rppd_bar_shorter_past      1 {bar lengths range from 9.990 to 10.000 um}
    rppd_bar_wider_at          0 ok
    rppd_bar_wider_past        1 {bar widths range from 0.500 to 0.510 um}
    rppd_extblock_removed      1 {bar 1 is not under EXTBlock (111/0)}
    rppd_extblock_left_at      0 ok
    rppd_extblock_left_past    1 {EXTBlock encloses bar 1 by 0.175 um, under 0.18 um}
    rppd_extblock_top_past     1 {EXTBlock encloses bar 6 by 0.175 um, under 0.18 um}
    rppd_left_dummy_strap_cut  1 {dummy bar 1 top head is not on VSS}
    rppd_right_dummy_strap_cut 1 {dummy bar 6 bottom head is not on VSS}
    rppd_signal_strapped       1 {ports R1A and VSS share one net}
    rppd_labels_swapped        1 {R1A reaches the top head of bar 3, not the top head of bar 2}
    rppd_label_deleted         1 {port R3B has no label}
    rppd_label_off_metal       1 {label R2B at (-0.490, -6.240) is not on Metal2}
    rppd_vss_label_deleted     1 {port VSS has no label}
    rppd_extra_label           1 {unexpected label R5A at (-2.450, 5.215)}
    cmim_unit_deleted          1 {3 MIM units, not 4}
    cmim_unit_wider_at         0 ok
    cmim_unit_wider_past       1 {MIM unit at (3.105, -3.100) is 5.010 x 5.000 um, not square}
    cmim_unit_right_at         0 ok
    cmim_unit_right_past       1 {group 2 centroid is off the array centre by -0.00700 um in x}
    cmim_unit_left_past        1 {group 2 centroid is off the array centre by -0.00750 um in x}
    cmim_unit_down_at          0 ok
    cmim_unit_down_past        1 {units sit in 2 rows, not 1}
    cmim_plus_tracks_shorted   1 {ports PLUS1 and PLUS2 share one net}
    cmim_label_deleted         1 {port MINUS2 has no label}
    cmim_pblock_added          1 {PWell:block (46/21) is drawn, which makes the MIM a cap_rfcmim}
    cmim_cc_column_right_at    0 ok
    cmim_cc_column_right_past  1 {group 2 centroid is off the array centre by 0.00750 um in x}
    cmim_cc_column_left_past   1 {group 3 centroid is off the array centre by -0.00750 um in x}
    cmim_cc_top_plates_exchanged 1 {MIM unit at (2.820, -2.820) has its top plate on PLUS3 and its bottom plate on MINUS1}
    cmim_cc_bridge_cut         1 {MIM unit at (2.820, -9.060) has its top plate on no port and its bottom plate on MINUS1}
} {
    switch -glob $mutant {
        rppd_*    {set counts {rppd 4 1}}
        cmim_cc_* {set counts {cmim 4 4 2}}
        default   {set counts {cmim 2 2 1}}
    }
    test passive-readback-$mutant "damaged array $mutant" -body {
        set path [file join $passive_folder $mutant.gds]
        lassign [passive_readback [lindex $counts 0] $path {*}[lrange $counts 1 end]] got output
        set lines [split $output \n]
        expr {$got == $status && [lsearch -exact $lines $says] >= 0 ? "ok" : "$got: $output"}
    } -result ok
}

test passive-readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $passive_folder *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {34 34}

test passive-readback-rppd-wrong-count {an rppd array read with the wrong count fails} -body {
    passive_readback rppd [file join $::root build gds rppd_array.gds] 5 1
} -result {1 {6 bars, not 7}}

# the bar count still matches (2 + 2 x 2 = 6), so the GDS is read and bars
# 2 and 5, which carry R1 and R4, are taken as dummies
test passive-readback-rppd-wrong-dummies {an rppd array read with two dummies a side fails on its dummies} -body {
    lassign [passive_readback rppd [file join $::root build gds rppd_array.gds] 2 2] status output
    list $status [lsearch -all -inline [split $output \n] "dummy bar *"]
} -result {1 {{dummy bar 2 top head is not on VSS} {dummy bar 2 bottom head is not on VSS} {dummy bar 5 top head is not on VSS} {dummy bar 5 bottom head is not on VSS}}}

test passive-readback-rppd-zero-dummies {an rppd array read with no dummies cannot pass} -body {
    lindex [passive_readback rppd [file join $::root build gds rppd_array.gds] 6 0] 0
} -result 2

test passive-readback-cmim-wrong-units {a MIM array read with the wrong unit count fails} -body {
    passive_readback cmim [file join $::root build gds cmim_array.gds] 3 2 1
} -result {1 {4 MIM units, not 6}}

test passive-readback-cmim-wrong-groups {a MIM array read as four groups of one fails} -body {
    lindex [passive_readback cmim [file join $::root build gds cmim_array.gds] 1 4 1] 0
} -result 1

test passive-readback-cmim-wrong-rows {a MIM array read with the wrong row count fails} -body {
    passive_readback cmim [file join $::root build gds cmim_array.gds] 2 2 2
} -result {1 {units sit in 1 rows, not 2}}

test passive-readback-wrong-kind {an rppd array read as a MIM array fails} -body {
    passive_readback cmim [file join $::root build gds rppd_array.gds] 2 2 2
} -result {1 {0 MIM units, not 4}}

test passive-readback-missing-file {a missing GDS cannot pass} -body {
    list [lindex [passive_readback rppd [file join $passive_folder nofile.gds] 4 1] 0] \
         [lindex [passive_readback cmim [file join $passive_folder nofile.gds] 2 2 2] 0]
} -result {2 2}

test passive-readback-garbled-file {a garbled GDS cannot pass} -body {
    list [lindex [passive_readback rppd [file join $::root tests cases garbled.gds] 4 1] 0] \
         [lindex [passive_readback cmim [file join $::root tests cases garbled.gds] 2 2 2] 0]
} -result {2 2}

test passive-readback-garbled-counts {counts that are not whole numbers cannot pass} -body {
    list [lindex [passive_readback rppd [file join $::root build gds rppd_array.gds] four 1] 0] \
         [lindex [passive_readback cmim [file join $::root build gds cmim_array.gds] 2 2] 0] \
         [lindex [passive_readback quad [file join $::root build gds cmim_array.gds] 2 2 2] 0]
} -result {2 2 2}

file delete -force $passive_scratch
