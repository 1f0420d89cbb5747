namespace eval shelf {}
source [file join $::root cells library.tcl]
source [file join $::root benches layout shield.tcl]
set shield_checker [file join $::root tests shield_readback.py]
set shield_cases [file join $::root tests cases shield]
set shield_scratch [scratch shield_readback_test]

proc shield_readback {args} {
    set status 0
    if {[catch {exec $::python -B $::shield_checker {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# built cells
foreach {cell layer spacing side pitch} {
    lo_shield      Metal2 0.5  0.5 5
    lo_shield_bend Metal3 0.5  0.5 5
    lo_shield_min  Metal2 0.21 0.2 0.82
} {
    test shield-readback-$cell "$cell read back from its GDS" -body {
        shield_readback [file join $::root build gds $cell.gds] $layer Metal1 $spacing $side $pitch
    } -result {0 ok}
}

test shield-readback-library-count {the library holds three LO shields} -body {
    llength [lsearch -all -inline -index 0 [dict values $shelf::library] lo_shield]
} -result 3

# damaged copies of lo_shield and lo_shield_bend
set shield_folder [file join $shield_scratch shield_mutants]
exec $::python -B [file join $::root tests shield_mutants.py] [file join $::root build gds] $shield_folder

foreach {mutant status says} {
    plane_gap                1 {route at (25.000, 0.000) is not over the plane}
    plane_gap_under_route    1 {route at (25.000, 0.000) is not over the plane}
    plane_narrow_at          0 ok
    plane_narrow_past        1 {plane ends short of the side wire at (25.000, 1.247)}
    side_cut                 1 {side wire missing at (25.000, 1.000)}
    side_cut_below           1 {side wire missing at (10.250, -1.000)}
    tie_missing              1 {side wire at (25.000, 1.000) is more than 2.500 um from a tie}
    gap_filled               1 {LO and VSS share one net}
    label_deleted            1 {0 LO labels on Metal2, not 2}
    bend_plane_gap_at_corner 1 {route at (19.625, 0.050) is not over the plane}
    bend_inside_side_cut     1 {side wire missing at (18.975, 1.025)}
    bend_outside_side_cut    1 {side wire missing at (20.975, -0.975)}
    bend_tie_via2_missing    1 {side wire at (19.000, 7.012) is more than 2.500 um from a tie}
    bend_tie_via1_missing    1 {side wire at (29.902, 16.000) is more than 2.500 um from a tie}
} {
    set layer [expr {[string match bend_* $mutant] ? "Metal3" : "Metal2"}]
    test shield-readback-$mutant "damaged shield $mutant" -body {
        lassign [shield_readback [file join $shield_folder $mutant.gds] $layer Metal1 0.5 0.5 5] got output
        expr {$got == $status && [lsearch -exact [split $output \n] $says] >= 0 ? "ok" : "$got: $output"}
    } -result ok
}

test shield-readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $shield_folder *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {14 14}

test shield-readback-wide-pitch-read {a shield read with a pitch under its own fails on ties} -body {
    lindex [shield_readback [file join $::root build gds lo_shield.gds] Metal2 Metal1 0.5 0.5 4] 0
} -result 1

test shield-readback-missing-file {a missing GDS cannot pass} -body {
    lindex [shield_readback [file join $shield_folder nofile.gds] Metal2 Metal1 0.5 0.5 5] 0
} -result 2

test shield-readback-garbled-file {a garbled GDS cannot pass} -body {
    lindex [shield_readback [file join $::root tests cases garbled.gds] Metal2 Metal1 0.5 0.5 5] 0
} -result 2

test shield-readback-garbled-arguments {arguments that do not parse cannot pass} -body {
    list [lindex [shield_readback [file join $::root build gds lo_shield.gds] Metal2 Metal1 half 0.5 5] 0] \
         [lindex [shield_readback [file join $::root build gds lo_shield.gds] Metal1 Metal2 0.5 0.5 5] 0] \
         [lindex [shield_readback [file join $::root build gds lo_shield.gds] Metal2 Metal1 0.5 0.5] 0]
} -result {2 2 2}

# generator refusals, each case just past its limit and just inside
proc shield_cases {} {
    set handle [open [file join $::shield_cases refusals.txt]]
    set text [read $handle]
    close $handle
    set cases {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![string is list $line] || [llength $line] < 3 || [llength $line] % 2 == 1} {error "unparsed case line: $line"}
        lappend cases [lindex $line 0] [lindex $line 1] [lrange $line 2 end]
    }
    return $cases
}

set shield_refusals [once refusals {
    set script "source [list [file join $::root cells build.tcl]]\n"
    foreach {name expected arguments} [shield_cases] {
        append script "if {\[catch {shelf::lo_shield name case_$name $arguments} message\]} {puts \[list refused $name \$message\]} else {puts \[list drawn $name\]}\n"
    }
    set results {}
    foreach line [split [magic_script $script] \n] {
        if {[regexp {^(refused|drawn) } $line] && [string is list $line]} {dict set results [lindex $line 1] [lrange $line 0 0] [lindex $line 2]}
    }
    set results
}]

foreach {name expected arguments} [shield_cases] {
    test shield-generator-$name "lo_shield $arguments" -body {
        if {![dict exists $shield_refusals $name]} {return "not run"}
        set outcome [dict get $shield_refusals $name]
        lassign [dict keys $outcome] kind
        set message [dict get $outcome $kind]
        if {$expected eq "ok"} {
            expr {$kind eq "drawn" ? "ok" : $message}
        } else {
            expr {$kind eq "refused" && [string match "lo_shield: $expected *" $message] ? "ok" : "$kind: $message"}
        }
    } -result ok
}

# characterisation reader
test shield-reader-good {capacitors between two nets add up in either order} -body {
    format %.4g [shield::capacitance [file join $shield_cases good.spice] VSS LO]
} -result 1.23e-14

test shield-reader-garbled {a capacitor with a garbled value cannot pass} -body {
    catch {shield::capacitance [file join $shield_cases garbled.spice] LO VSS}
} -result 1

test shield-reader-missing-file {a missing netlist cannot pass} -body {
    catch {shield::capacitance [file join $shield_cases nofile.spice] LO VSS}
} -result 1

test shield-reader-no-coupling {a netlist without the pair cannot pass} -body {
    list [catch {shield::capacitance [file join $shield_cases no_coupling.spice] LO VSS}] \
         [catch {shield::capacitance [file join $shield_cases no_coupling.spice] LO VSS zero}]
} -result {1 1}

test shield-reader-zero-named {a pair that Magic did not couple reads as zero when both nets are named} -body {
    shield::capacitance [file join $shield_cases good.spice] VSS untied_substrate zero
} -result 0.0

foreach {name extracted within} {
    high_inside 1.249 1
    high_past   1.251 0
    low_inside  0.751 1
    low_past    0.749 0
} {
    test shield-compare-$name "$extracted against 1.0 with a 25% limit" -body {
        lindex [shield::compare $extracted 1.0 0.25] 1
    } -result $within
}

test shield-compare-garbled {a figure that is not a number cannot be compared} -body {
    list [catch {shield::compare twelve 1.0 0.25}] [catch {shield::compare 1.0 0 0.25}]
} -result {1 1}

test shield-estimate-missing-rules {an estimate without the kit's rules cannot be made} -body {
    catch {shield::estimate [file join $shield_cases nofile.tech] 0.5 0.5}
} -result 1

file delete -force $shield_scratch
