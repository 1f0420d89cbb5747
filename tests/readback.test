namespace eval shelf {}
source [file join $::root cells library.tcl]
source [file join $::root cells switch_quad.tcl]
set checker [file join $::root tests quad_readback.py]
set readback_scratch [scratch readback_test]

# run the checker and return its exit code and output
proc readback {path fingers dummies} {
    set status 0
    if {[catch {exec $::python -B $::checker $path $fingers $dummies 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# built cells
set quads {}
dict for {cell call} $shelf::library {
    if {[lindex $call 0] ne "switch_quad"} continue
    lappend quads $cell
    set parameters [dict merge [dict get $shelf::defaults switch_quad] [lrange $call 1 end]]
    test readback-$cell "$cell read back from its GDS" -body {
        readback [file join $::root build gds $cell.gds] [dict get $parameters nf] [dict get $parameters dummies]
    } -result {0 ok}
}

test readback-quad-count {every switch quad of the library is read back} -body {
    llength $quads
} -result 4

# damaged copies of the default cell
set folder [file join $readback_scratch quad_mutants]
exec $::python -B [file join $::root tests quad_mutants.py] [file join $::root build gds switch_quad.gds] $folder

foreach {mutant status says} {
    b_right_at_grid      0 ok
    b_right_past_grid    1 {centroids of A and B differ by -0.0075 um in x}
    a_left_past_grid     1 {centroids of A and B differ by -0.0075 um in x}
    b_left_at_grid       0 ok
    b_left_past_grid     1 {centroids of A and B differ by 0.0075 um in x}
    unit_gates_deleted   1 {16 gate fingers, not 20}
    b_on_a_tracks        1 {units are ordered}
    gate_label_off_metal 1 {label G at (*) is not on Metal1}
    source_label_deleted 1 {port SB has no label}
} {
    test readback-$mutant "damaged quad $mutant" -body {
        lassign [readback [file join $folder $mutant.gds] 4 2] got output
        expr {$got == $status && [string match *$says* $output] ? "ok" : "$got: $output"}
    } -result ok
}

test readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $folder *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {9 9}

test readback-wrong-count {a quad read with the wrong finger count fails} -body {
    lindex [readback [file join $::root build gds switch_quad.gds] 5 2] 0
} -result 1

test readback-missing-file {a missing GDS cannot pass} -body {
    lindex [readback [file join $folder nofile.gds] 4 2] 0
} -result 2

test readback-garbled-file {a garbled GDS cannot pass} -body {
    lindex [readback [file join $::root tests cases garbled.gds] 4 2] 0
} -result 2

file delete -force $readback_scratch
