set generators {switch_quad rppd_array cmim_array inverter_chain pulse_gate}
set generator_scratch [scratch generator_test]

# case lines of one generator, and the lines that do not parse
proc read_cases {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        return [dict create cases {} unparsed {} unreadable $message]
    }
    set cases {}
    set unparsed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[string is list $line] && [llength $line] >= 3} {
            lappend cases $line
        } else {
            lappend unparsed $line
        }
    }
    return [dict create cases $cases unparsed $unparsed unreadable ""]
}

# results by generator and case, driver failures by generator
proc read_output {output failure} {
    set results {}
    set failures {}
    set garbled {}
    foreach line [split $output \n] {
        if {![regexp {^(result|failed) } $line]} continue
        if {![string is list $line]} {
            lappend garbled $line
        } elseif {[lindex $line 0] eq "failed" && [llength $line] == 3} {
            dict lappend failures [lindex $line 1] [lindex $line 2]
        } elseif {[lindex $line 0] eq "result" && [llength $line] == 5} {
            lassign $line - generator case outcome detail
            dict set results $generator $case [list $outcome $detail]
        } else {
            lappend garbled $line
        }
    }
    return [dict create results $results failures $failures garbled $garbled failure $failure]
}

proc tried_verdict {generator read run} {
    dict with read {}
    dict with run {}
    if {$unreadable ne ""} {return "no case file: $unreadable"}
    if {[llength $unparsed]} {return "unparsed case lines: [join $unparsed "; "]"}
    if {$failure ne ""} {return "magic failed: $failure"}
    if {[llength $garbled]} {return "unparsed magic output: $garbled"}
    if {[dict exists $failures $generator]} {return [join [dict get $failures $generator] "; "]}
    if {![llength $cases]} {return "no cases"}

    set names [lmap line $cases {lindex $line 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {return "case names repeat"}
    set tried [expr {[dict exists $results $generator] ? [dict keys [dict get $results $generator]] : {}}]
    set untried [lmap name $names {expr {$name in $tried ? [continue] : $name}}]
    if {[llength $untried]} {return "no result for $untried"}
    if {[llength $tried] != [llength $names]} {return "results for cases not in the file"}
    return "all tried"
}

proc case_verdict {generator line results} {
    lassign $line case expect named
    if {![dict exists $results $generator $case]} {return "no result"}
    lassign [dict get $results $generator $case] outcome detail
    if {$outcome ne $expect} {return "$outcome: $detail"}

    # a refusal must come from the generator's checks, not from tcl
    if {$expect eq "refused"} {
        if {![string match "$generator: *" $detail]} {return "not a $generator check: $detail"}
        if {![regexp "\\m$named\\M" $detail]} {return "message does not name $named: $detail"}
    }

    # a drawn cell has an area, and the extent of the case it names
    if {$expect eq "drawn"} {
        if {[llength $detail] != 4} {return "no cell: $detail"}
        foreach value $detail {
            if {![string is double -strict $value]} {return "no cell: $detail"}
        }
        lassign $detail x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {return "empty cell: $detail"}
        if {$named ne "-"} {
            if {![dict exists $results $generator $named]} {return "no result for $named"}
            lassign [dict get $results $generator $named] other extent
            if {$other ne "drawn" || $extent ne $detail} {
                return "extent $detail, but $named gave $other $extent"
            }
        }
    }
    return $expect
}

# every case file in one magic run
# magic exits abnormally on a crash, and what it printed before still counts
set script "set generators [list $generators]\nsource [list [file join $::root tests generator_cases.tcl]]"
set failure ""
if {[catch {magic_script $script} output]} {
    set failure [lindex [split [string trim $output] \n] end]
}
set run [read_output $output $failure]

# switch_quad keeps its older test names without the generator
foreach generator $generators {
    set prefix [expr {$generator eq "switch_quad" ? "" : "$generator-"}]
    set read [read_cases [file join $::root tests cases ${generator}_parameters.txt]]

    test generator-${prefix}cases-read "every $generator case was tried in magic" -body {
        tried_verdict $generator $read $run
    } -result "all tried"

    foreach line [dict get $read cases] {
        lassign $line case expect
        test generator-$prefix$case "$generator $expect: [lrange $line 3 end]" -body {
            case_verdict $generator $line [dict get $run results]
        } -result $expect
    }
}

# the checks above, on damaged inputs and results
set good [dict create cases {{wide drawn -} {narrow refused w w 0.1}} unparsed {} unreadable ""]
set results {rppd_array {wide {drawn {-1 -1 1 1}} narrow {refused {rppd_array: w 0.1 um is under the 0.5 um minimum}}}}
set clean [dict create results $results failures {} garbled {} failure ""]

test generator-check-clean {a run with every case tried passes} -body {
    list [tried_verdict rppd_array $good $clean] \
        {*}[lmap line [dict get $good cases] {case_verdict rppd_array $line $results}]
} -result {{all tried} drawn refused}

test generator-check-missing-file {a missing case file fails} -body {
    tried_verdict rppd_array [read_cases [file join $::root tests cases absent_parameters.txt]] $clean
} -match glob -result "no case file: *"

test generator-check-garbled-line {a case line that does not parse fails} -body {
    set damaged $good
    dict lappend damaged unparsed "short drawn"
    tried_verdict rppd_array $damaged $clean
} -match glob -result "unparsed case lines: *"

test generator-check-garbled-file {read_cases sorts out lines that do not parse} -setup {
    set handle [file tempfile path [file join $generator_scratch generator_parameters.txt]]
    puts $handle "# case expect named arguments\nwide drawn -\nshort drawn\nbrace refused w w \{0.1"
    close $handle
} -body {
    lmap line [dict get [read_cases $path] unparsed] {lindex [split $line] 0}
} -cleanup {
    file delete $path
} -result {short brace}

test generator-check-untried {a case without a result fails} -body {
    set damaged $clean
    dict unset damaged results rppd_array narrow
    tried_verdict rppd_array $good $damaged
} -result "no result for narrow"

test generator-check-repeat {a repeated case name fails} -body {
    set damaged $good
    dict lappend damaged cases {wide drawn -}
    tried_verdict rppd_array $damaged $clean
} -result "case names repeat"

test generator-check-magic-failure {magic exiting abnormally fails} -body {
    tried_verdict rppd_array $good [dict replace $clean failure "child process exited abnormally"]
} -match glob -result "magic failed: *"

test generator-check-driver-failure {a generator that could not be loaded fails} -body {
    set damaged [read_output [magic_script "set generators absent\nsource [list [file join $::root tests generator_cases.tcl]]"] ""]
    tried_verdict absent $good $damaged
} -match glob -result "couldn't read file *absent.tcl*"

test generator-check-garbled-output {a result line that does not parse fails} -body {
    tried_verdict rppd_array $good [read_output "result rppd_array wide drawn\nresult rppd_array \{" ""]
} -match glob -result "unparsed magic output: *"

test generator-check-wrong-outcome {a drawn case that was refused fails, and the reverse} -body {
    set swapped [dict create rppd_array [dict create \
        wide {refused {rppd_array: w 0.1 um is under the 0.5 um minimum}} narrow {drawn {-1 -1 1 1}}]]
    lmap line [dict get $good cases] {case_verdict rppd_array $line $swapped}
} -result {{refused: rppd_array: w 0.1 um is under the 0.5 um minimum} {drawn: -1 -1 1 1}}

test generator-check-tcl-error {a refusal by a tcl error fails} -body {
    case_verdict rppd_array {narrow refused w w 08} \
        {rppd_array {narrow {refused {can't use invalid octal number as operand of "/" for w}}}}
} -match glob -result "not a rppd_array check: *"

test generator-check-unnamed {a refusal that names another parameter fails} -body {
    case_verdict rppd_array {narrow refused w w 0.1} \
        {rppd_array {narrow {refused {rppd_array: l 0.1 um is under the 0.5 um minimum}}}}
} -match glob -result "message does not name w: *"

test generator-check-empty-cell {a drawn cell without area fails} -body {
    list [case_verdict rppd_array {wide drawn -} {rppd_array {wide {drawn {0 0 0 0}}}}] \
        [case_verdict rppd_array {wide drawn -} {rppd_array {wide {drawn {0 0 1 -1}}}}] \
        [case_verdict rppd_array {wide drawn -} {rppd_array {wide {drawn {0 0 1um 1}}}}] \
        [case_verdict rppd_array {wide drawn -} {rppd_array {wide {drawn {0 0 1}}}}]
} -result {{empty cell: 0 0 0 0} {empty cell: 0 0 1 -1} {no cell: 0 0 1um 1} {no cell: 0 0 1}}

test generator-check-extent {a drawn case whose extent differs from the case it names fails} -body {
    set results {rppd_array {ten {drawn {-2 -1 2 1}} eight {drawn {-1 -1 1 1}} wrong {refused {rppd_array: w}}}}
    list [case_verdict rppd_array {eight drawn ten} $results] \
        [case_verdict rppd_array {ten drawn eight} $results] \
        [case_verdict rppd_array {ten drawn wrong} $results] \
        [case_verdict rppd_array {ten drawn absent} $results]
} -result {{extent -1 -1 1 1, but ten gave drawn -2 -1 2 1} {extent -2 -1 2 1, but eight gave drawn -1 -1 1 1} {extent -2 -1 2 1, but wrong gave refused rppd_array: w} {no result for absent}}

file delete -force $generator_scratch
