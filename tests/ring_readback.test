namespace eval shelf {}
source [file join $::root cells library.tcl]
source [file join $::root cells guard_ring.tcl]
source [file join $::root benches layout ring.tcl]
set ring_checker [file join $::root tests ring_readback.py]
set ring_scratch [scratch ring_readback_test]
set ring_cases [file join $::root tests cases ring]

# run the checker and return its exit code and output
proc ring_readback {path args} {
    set status 0
    if {[catch {exec $::python -B $::ring_checker $path {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# built cells, each read with the inner rectangle its call asks for
set rings_read 0
dict for {cell call} $shelf::library {
    if {[lindex $call 0] ne "guard_ring"} continue
    incr rings_read
    test ring-readback-$cell "$cell read back from its GDS" -body {
        lassign [ring::geometry $cell] inner width
        ring_readback [file join $::root build gds $cell.gds] {*}$inner $width
    } -result {0 ok}
}

test ring-readback-library-count {the library holds three guard rings} -body {
    set rings_read
} -result 3

# the wrapped quad carries the switch unit of the sizes
proc ring_quad_sizes {library sizes} {
    set child [interp create]
    try {
        $child eval {namespace eval shelf {}}
        $child eval [list source $library]
        $child eval [list source $sizes]
        set ring [lrange [$child eval {dict get $shelf::library guard_ring_quad}] 1 end]
        set quad [lrange [$child eval [list dict get $shelf::library [dict get $ring around]]] 1 end]
        set errors {}
        foreach {key size} {w switch_w nf switch_nf} {
            set target [$child eval [list set sizes::$size]]
            if {[dict get $quad $key] != $target} {lappend errors "$key [dict get $quad $key] against $size $target"}
        }
        return [join $errors {, }]
    } finally {
        interp delete $child
    }
}

test ring-quad-sizes {guard_ring_quad wraps the quad with the switch unit of mixer/sizes.tcl} -body {
    ring_quad_sizes [file join $::root cells library.tcl] [file join $::root mixer sizes.tcl]
} -result {}

foreach {name width fingers expected} {
    wider   12 8 {w 10 against switch_w 12}
    fingers 10 6 {nf 8 against switch_nf 6}
} {
    test ring-quad-sizes-$name "the sizes check on planted sizes: $name" -body {
        set path [file join $ring_scratch sizes_$name.tcl]
        set handle [open $path w]
        puts $handle "namespace eval sizes {variable switch_w $width; variable switch_nf $fingers}"
        close $handle
        ring_quad_sizes [file join $::root cells library.tcl] $path
    } -result $expected
}

test ring-quad-sizes-missing {sizes without the switch width cannot be checked} -body {
    set path [file join $ring_scratch sizes_missing.tcl]
    set handle [open $path w]
    puts $handle "namespace eval sizes {variable switch_nf 8}"
    close $handle
    ring_quad_sizes [file join $::root cells library.tcl] $path
} -returnCodes error -result {can't read "sizes::switch_w": no such variable}

# damaged copies of the default ring
set ring_folder [file join $ring_scratch ring_mutants]
exec $::python -B [file join $::root tests ring_mutants.py] [file join $::root build gds guard_ring.gds] $ring_folder

foreach {mutant says} {
    ring_side_cut       {the p+ ring has 0 holes, not one, so it does not close}
    contact_row_missing {the right side has contact rows 0.580 um in}
    metal1_side_cut     {Metal1 leaves 0.4000 um2 of the top side uncovered}
} {
    test ring-readback-$mutant "damaged ring $mutant" -body {
        lassign [ring_readback [file join $ring_folder $mutant.gds] -5 -5 5 5 0.8] status output
        expr {$status == 1 && [lsearch -exact [split $output \n] $says] >= 0 ? "ok" : "$status: $output"}
    } -result ok
}

test ring-readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $ring_folder *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {3 3}

test ring-readback-wrong-width {a ring read with another width fails} -body {
    lindex [ring_readback [file join $::root build gds guard_ring.gds] -5 -5 5 5 0.5] 0
} -result 1

test ring-readback-wrong-inner {a ring read round another rectangle fails} -body {
    lindex [ring_readback [file join $::root build gds guard_ring.gds] -5 -5 5.01 5 0.8] 0
} -result 1

test ring-readback-missing-file {a missing GDS cannot pass} -body {
    lindex [ring_readback [file join $ring_folder nofile.gds] -5 -5 5 5 0.8] 0
} -result 2

test ring-readback-garbled-file {a garbled GDS cannot pass} -body {
    lindex [ring_readback [file join $::root tests cases garbled.gds] -5 -5 5 5 0.8] 0
} -result 2

test ring-readback-garbled-sizes {sizes that are not numbers or give no ring cannot pass} -body {
    set gds [file join $::root build gds guard_ring.gds]
    list [lindex [ring_readback $gds -5 -5 5 five 0.8] 0] [lindex [ring_readback $gds -5 -5 5 nan 0.8] 0] \
         [lindex [ring_readback $gds 5 -5 -5 5 0.8] 0] [lindex [ring_readback $gds -5 -5 5 5] 0]
} -result {2 2 2 2}

# refusals and drawings of the generator, every case in one magic run
proc ring_cases {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set cases {}
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![string is list $line] || [llength $line] < 3} {error "unparsed case line: $line"}
        lappend cases $line
    }
    if {![llength $cases]} {error "no cases in $path"}
    return $cases
}

proc ring_run_cases {cases} {
    set script "source [list [file join $::root cells build.tcl]]\n"
    append script "proc report {args} {puts \[string map {\\n { }} \[list {*}\$args\]\]}\n"
    set index 0
    foreach line $cases {
        set arguments [lassign $line case expect named]
        append script "if {\[catch {shelf::guard_ring name ring_case[incr index] $arguments} message\]} {report result $case refused \$message} else {select top cell; report result $case drawn \[box values\]}\n"
    }
    set results {}
    foreach line [split [magic_script $script] \n] {
        if {[string match "result *" $line] && [string is list $line] && [llength $line] == 4} {
            dict set results [lindex $line 1] [lrange $line 2 3]
        }
    }
    return $results
}

proc ring_case_verdict {line results} {
    lassign $line case expect named
    if {![dict exists $results $case]} {return "no result"}
    lassign [dict get $results $case] outcome detail
    if {$outcome ne $expect} {return "$outcome: $detail"}
    if {$expect eq "refused"} {
        if {![string match "guard_ring: *" $detail]} {return "not a guard_ring check: $detail"}
        if {![regexp "\\m$named\\M" $detail]} {return "message does not name $named: $detail"}
    }
    if {$expect eq "drawn" && [llength $detail] != 4} {return "no cell: $detail"}
    return $expect
}

set ring_case_lines [once ring-cases {ring_cases [file join $ring_cases parameters.txt]}]
set ring_results [once ring-runs {ring_run_cases $ring_case_lines}]
foreach line $ring_case_lines {
    lassign $line case expect
    test ring-generator-$case "guard_ring $expect: [lrange $line 3 end]" -body {
        ring_case_verdict $line $ring_results
    } -result $expect
}

test ring-generator-cases-tried {every case has one result} -body {
    expr {[llength $ring_case_lines] == [dict size $ring_results] && [dict size $ring_results] > 0}
} -result 1

test ring-generator-cases-missing {a missing case file fails} -body {
    ring_cases [file join $ring_cases absent.txt]
} -returnCodes error -match glob -result {couldn't open *}

test ring-generator-cases-garbled {a case line that does not parse fails} -body {
    set path [file join $ring_scratch garbled_cases.txt]
    set handle [open $path w]
    puts $handle "default drawn -\nshort drawn\nbrace refused w w \{0.1"
    close $handle
    ring_cases $path
} -returnCodes error -result {unparsed case line: short drawn}

test ring-generator-verdict-wrong-name {a refusal that names another parameter fails} -body {
    ring_case_verdict {narrow refused w w 0.1} {narrow {refused {guard_ring: h 0.1 um is under the 0.56 um minimum}}}
} -match glob -result "message does not name w: *"

# the reader of the characterisation
test ring-read-resistance {the loop resistance is read from an ngspice log} -body {
    ring::read_resistance [file join $ring_cases good.log]
} -result 5.56875

foreach {name file message} {
    garbled   garbled.log   {*resistance is '5.5a69e+00', not a number}
    no-end    no_end.log    {no end line, ngspice stopped early}
    no-figure no_figure.log {*gives no resistance}
    missing   absent.log    {no ngspice log *}
} {
    test ring-read-resistance-$name "a $name log cannot give a resistance" -body {
        ring::read_resistance [file join $ring_cases $file]
    } -returnCodes error -match glob -result $message
}

test ring-deck {the deck holds the extracted network between A and B} -body {
    set deck [ring::deck guard_ring [file join $ring_cases good.res.ext]]
    lsearch -inline -all [split $deck \n] r*
} -result {{r0 n_B n_A 5.56875}}

foreach {name file message} {
    garbled      garbled.res.ext      {*cannot read 'resist "B" "A" five'}
    no-resistor  no_resistor.res.ext  {*has no resistor at A}
    missing      absent.res.ext       {no resistance extraction *}
} {
    test ring-deck-$name "a $name extraction gives no deck" -body {
        ring::deck guard_ring [file join $ring_cases $file]
    } -returnCodes error -match glob -result $message
}

foreach {name extracted within} {
    high_inside  12.49 1
    high_past    12.51 0
    low_inside   7.51  1
    low_past     7.49  0
} {
    test ring-compare-$name "$extracted ohm against a hand 10 ohm" -body {
        lindex [ring::compare $extracted 10.0] 1
    } -result $within
}

test ring-compare-garbled {a resistance that is not a positive number cannot be compared} -body {
    list [catch {ring::compare five 10.0}] [catch {ring::compare 5 0}] [catch {ring::compare -5 10}]
} -result {1 1 1}

test ring-report-command {the report names the command that made it and gives every cell} -body {
    set handle [open [file join $::root docs guard-ring.md]]
    set text [read $handle]
    close $handle
    list [string match "*`tclsh benches/layout/ring.tcl`*" $text] \
        [llength [regexp -all -inline -line {^\| guard_ring\w* \| .* \| [-+][0-9.]+% \|$} $text]]
} -result {1 3}

file delete -force $ring_scratch
