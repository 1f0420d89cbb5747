source [file join $::root benches passives check.tcl]

set passives_cases [file join $::root tests cases passives]
set passives_scratch [scratch passives_test]

# exit status and output of check.tcl, with its runs and report kept in the scratch folder
proc passives_check {args} {
    set report [file join $::passives_scratch report.md]
    file delete $report
    set command [list tclsh [file join $::root benches passives check.tcl] \
        -build [file join $::passives_scratch runs] -report $report {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {error "check.tcl did not run: $output"}
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# every planted cap array is one 20 um square of metal5, since the check reads
# the cell area of each cmim cell
set passives_layouts [file join $passives_scratch layouts]
file mkdir $passives_layouts
foreach folder {passives passives_min} {
    dict for {cell call} [passives::load_library [file join $::root tests cases $folder library.tcl]] {
        if {[lindex $call 0] ne "cmim_array"} continue
        set handle [open [file join $passives_layouts $cell.mag] w]
        puts $handle "magic\ntech ihp-sg13g2\n<< metal5 >>\nrect 0 0 2000 2000\n<< end >>"
        close $handle
    }
}

proc passives_planted {args} {
    passives_check -library [file join $::passives_cases library.tcl] -netlists $::passives_cases \
        -layouts $::passives_layouts {*}$args
}

# the exit status, then cell, deviation and result of every table row, then
# the reasons a check could not run
proc passives_summary {result} {
    lassign $result status output
    set summary [list $status]
    foreach line [split $output \n] {
        if {[regexp {^\| ([a-z]\w*) \| ([^|]+) \|.* \| (\S+) \| (pass|fail) \|$} $line -> cell what deviation verdict]} {
            lappend summary "$cell [string trim $what] $deviation $verdict"
        } elseif {[regexp {^cannot run: (.*)$} $line -> reason]} {
            lappend summary $reason
        }
    }
    return $summary
}

proc passives_output {name} {
    passives::read_text [file join $::passives_cases $name.txt]
}

# the real cells, once
set passives_start [clock milliseconds]
set passives_real [passives_check]
puts "passives: the real cells took [expr {[clock milliseconds] - $passives_start}] ms"

dict for {cell call} [passives::load_library [file join $::root cells library.tcl]] {
    if {[lindex $call 0] ni {rppd_array cmim_array}} continue
    test passives-real-$cell "$cell lies within 10 % of its formula" -body {
        set rows [lsearch -all -inline [lrange [passives_summary $passives_real] 1 end] "$cell \[RC\]1 *"]
        if {[llength $rows] != 1} {error "no single row for $cell: [lsearch -all -inline [passives_summary $passives_real] "$cell:*"]"}
        lindex [lindex $rows 0] end
    } -result pass
}

test passives-real-sizes {the block-size cells hold the sizing within 1 %} -body {
    set rows [lsearch -all -inline -regexp [lrange [passives_summary $passives_real] 1 end] {^\S+ \w+ \(}]
    set rows [lsearch -all -inline -not -regexp $rows {^\S+ [RC]1 }]
    list [llength $rows] [lsearch -all -inline -not -glob $rows "* pass"]
} -result {8 {}}

# cmim_array_min is a listed miss, so its known state is held instead, as one
# C1 row between +15 and +25 % of its formula (+19.25 % since the arrays lost
# their routing channels, +13.10 % before)
proc passives_known_miss {summary cell} {
    set rows [lsearch -all -inline [lrange $summary 1 end] "$cell C1 *"]
    if {[llength $rows] != 1} {return "[llength $rows] C1 rows for $cell"}
    set deviation [lindex $rows 0 end-1]
    if {![string is double -strict $deviation] || $deviation < 15 || $deviation > 25} {
        return "$cell at $deviation %, outside +15 to +25 %"
    }
    return ok
}

test passives-real-cmim_array_min-known {cmim_array_min stays within +15 to +25 % of its formula} -body {
    passives_known_miss [passives_summary $passives_real] cmim_array_min
} -result ok

set passives_window_cases [file join $::root tests cases passives_min]
set passives_window [passives_check -library [file join $passives_window_cases library.tcl] \
    -netlists $passives_window_cases -layouts $passives_layouts \
    cmim_over14_99 cmim_over15_01 cmim_over24_99 cmim_over25_01 cmim_double cmim_missing]

foreach {cell result} {
    cmim_over14_99 {cmim_over14_99 at +14.99 %, outside +15 to +25 %}
    cmim_over15_01 ok
    cmim_over24_99 ok
    cmim_over25_01 {cmim_over25_01 at +25.01 %, outside +15 to +25 %}
    cmim_double    {cmim_double at +100.00 %, outside +15 to +25 %}
    cmim_missing   {0 C1 rows for cmim_missing}
} {
    test passives-known-miss-$cell "the known state of a miss, held against $cell" -body {
        passives_known_miss [passives_summary $passives_window] $cell
    } -result $result
}

test passives-known-miss-two-rows {two C1 rows for one cell are refused} -body {
    passives_known_miss {1 {cmim_twice C1 (fF) +13.10 fail} {cmim_twice C1 (fF) +13.10 fail}} cmim_twice
} -result {2 C1 rows for cmim_twice}

test passives-known-miss-garbled {a deviation that is no number is refused} -body {
    passives_known_miss {1 {cmim_garbled C1 (fF) +13.1O fail}} cmim_garbled
} -result {cmim_garbled at +13.1O %, outside +15 to +25 %}

test passives-report {the report names its command, may not be edited and holds the table} -body {
    passives_planted rppd_over9
    set lines [split [passives::read_text [file join $passives_scratch report.md]] \n]
    list [string match "Generated by `tclsh benches/passives/check.tcl *rppd_over9` *" [lindex $lines 0]] \
        [string match "*do not edit*" [lindex $lines 0]] \
        [llength [lsearch -all $lines "| rppd_over9 | R1 (ohm) | 5820.60 | 5340.00 | +9.00 | pass |"]]
} -result {1 1 1}

test passives-report-not-run {no report is written when a check cannot run} -body {
    passives_planted rppd_over9 rppd_missing
    file exists [file join $passives_scratch report.md]
} -result 0

# the measurement itself on ideal parts
test passives-measure-resistor {an ideal 10 kohm resistor reads 10 kohm within 0.1 %} -body {
    set value [passives::measure resistor ideal_resistor [file join $passives_cases ideal_resistor.spice] \
        {R1A R1B VSS} [file join $passives_scratch ideal_resistor]]
    expr {abs($value / 10e3 - 1) <= 1e-3 ? "ok" : $value}
} -result ok

test passives-measure-capacitor {an ideal 100 fF capacitor reads 100 fF within 0.1 %} -body {
    set value [passives::measure capacitor ideal_capacitor [file join $passives_cases ideal_capacitor.spice] \
        {PLUS1 MINUS1} [file join $passives_scratch ideal_capacitor]]
    expr {abs($value / 100.0 - 1) <= 1e-3 ? "ok" : $value}
} -result ok

test passives-measure-series {1 pF behind 10 ohm reads 1 pF and 10 ohm within 0.1 %} -body {
    set run [passives::run capacitor ideal_series [file join $passives_cases ideal_series.spice] \
        {PLUS1 MINUS1} [file join $passives_scratch ideal_series]]
    set capacitance [dict get $run figure]
    set series [dict get $run series]
    expr {abs($capacitance / 1000.0 - 1) <= 1e-3 && abs($series / 10.0 - 1) <= 1e-3 ? "ok" : $run}
} -result ok

# planted netlists against the 10 % limit
test passives-resistor-double {a resistor at twice its formula fails} -body {
    passives_summary [passives_planted rppd_double]
} -result {1 {rppd_double R1 (ohm) +100.00 fail}}

test passives-resistor-over9 {a resistor 9 % over its formula passes} -body {
    passives_summary [passives_planted rppd_over9]
} -result {0 {rppd_over9 R1 (ohm) +9.00 pass}}

test passives-resistor-over11 {a resistor 11 % over its formula fails} -body {
    passives_summary [passives_planted rppd_over11]
} -result {1 {rppd_over11 R1 (ohm) +11.00 fail}}

test passives-capacitor-half {a capacitor at half its formula fails} -body {
    passives_summary [passives_planted cmim_half]
} -result {1 {cmim_half C1 (fF) -50.00 fail}}

test passives-capacitor-under9 {a capacitor 9 % under its formula passes} -body {
    passives_summary [passives_planted cmim_under9]
} -result {0 {cmim_under9 C1 (fF) -9.00 pass}}

test passives-capacitor-under11 {a capacitor 11 % under its formula fails} -body {
    passives_summary [passives_planted cmim_under11]
} -result {1 {cmim_under11 C1 (fF) -11.00 fail}}

test passives-worst-fail-last {a failing cell after a passing one fails the run} -body {
    lindex [passives_summary [passives_planted rppd_over9 rppd_over11]] 0
} -result 1

test passives-worst-fail-first {a failing cell before a passing one fails the run} -body {
    lindex [passives_summary [passives_planted cmim_under11 cmim_under9]] 0
} -result 1

test passives-worst-missing-last {a cell that cannot run outranks a failing one after it} -body {
    passives_summary [passives_planted rppd_over11 rppd_missing]
} -result [list 2 {rppd_over11 R1 (ohm) +11.00 fail} "rppd_missing: no netlist [file join $passives_cases rppd_missing.spice]"]

test passives-worst-missing-first {a cell that cannot run outranks a failing one before it} -body {
    lindex [passives_summary [passives_planted rppd_missing rppd_over11]] 0
} -result 2

# checks that cannot run
test passives-missing {a missing netlist cannot run} -body {
    passives_summary [passives_planted rppd_missing]
} -result [list 2 "rppd_missing: no netlist [file join $passives_cases rppd_missing.spice]"]

test passives-no-port {a subckt without R1B cannot run} -body {
    passives_summary [passives_planted rppd_no_r1b]
} -result [list 2 "rppd_no_r1b: [file join $passives_cases rppd_no_r1b.spice]: subckt rppd_no_r1b lacks port R1B"]

test passives-ngspice-fails {a netlist that ngspice refuses cannot run} -body {
    passives_summary [passives_planted rppd_broken]
} -result [list 2 "rppd_broken: ngspice failed in [file join $passives_scratch runs rppd_broken]: Error: unknown subckt: xdut.x1 drive 0 0 nosuchmodel"]

test passives-usage {an unknown option cannot run} -body {
    lindex [passives_check -corner tt] 0
} -result 2

test passives-garbled-call {a library call whose length is no number cannot run} -body {
    passives_summary [passives_planted rppd_garbled]
} -result {2 {rppd_garbled: l '10.0x' is not a positive number}}

test passives-unknown-cell {a cell the library does not hold cannot run} -body {
    passives_summary [passives_planted rppd_nowhere]
} -result [list 2 "rppd_nowhere: not in [file join $passives_cases library.tcl]"]

test passives-not-passive {a cell of another generator cannot run} -body {
    passives_summary [passives_planted switch_quad]
} -result {2 {switch_quad: generator switch_quad draws no passive array}}

test passives-no-sized-cells {a whole library without the block-size cells cannot run} -body {
    set summary [passives_summary [passives_planted]]
    list [lindex $summary 0] [llength [lsearch -all $summary "*so its sizes are not checked"]]
} -result {2 6}

test passives-missing-library {a missing library cannot run} -body {
    passives_summary [passives_check -library [file join $passives_cases nowhere.tcl]]
} -result [list 2 "no file [file join $passives_cases nowhere.tcl]"]

# block sizes against the 1 % limit, held against fixed sizes
proc passives_sized {library args} {
    passives_check -library [file join $::passives_cases $library.tcl] \
        -sizes [file join $::passives_cases sizes.tcl] {*}$args
}

test passives-sizes-over2 {a vb bar 2 % longer than the sizing fails} -body {
    passives_summary [passives_sized sizes_vb_over2 rppd_array_vb]
} -result {1 {rppd_array_vb R1 (ohm) -3.73 pass} {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +2.00 fail}}

test passives-sizes-over09 {a vb bar 0.88 % longer than the sizing passes} -body {
    passives_summary [passives_sized sizes_vb_over09 rppd_array_vb]
} -result {0 {rppd_array_vb R1 (ohm) -2.68 pass} {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +0.88 pass}}

test passives-sizes-fail-last {rif 0.9 % over, then vb 1.12 % over, fails on vb} -body {
    set summary [passives_summary [passives_sized sizes_vb_over11 rppd_array_rif rppd_array_vb]]
    list [lindex $summary 0] {*}[lrange $summary end-2 end]
} -result {1 {rppd_array_rif rif (ohm) +0.89 pass} {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +1.12 fail}}

test passives-sizes-fail-first {rif 1.1 % over, then vb 0.88 % over, fails on rif} -body {
    set summary [passives_summary [passives_sized sizes_rif_over11 rppd_array_rif rppd_array_vb]]
    list [lindex $summary 0] {*}[lrange $summary end-2 end]
} -result {1 {rppd_array_rif rif (ohm) +1.09 fail} {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +0.88 pass}}

test passives-sizes-drop-over09 {a vb drop bar 0.9 % longer than the sizing passes} -body {
    passives_summary [passives_sized sizes_vbdrop_over09 rppd_array_vbdrop]
} -result {0 {rppd_array_vbdrop R1 (ohm) -3.11 pass} {rppd_array_vbdrop vb_rw (um) 0.00 pass} {rppd_array_vbdrop vb_r2 (um) +0.90 pass}}

test passives-sizes-drop-over11 {a vb drop bar 1.1 % longer than the sizing fails} -body {
    passives_summary [passives_sized sizes_vbdrop_over11 rppd_array_vbdrop]
} -result {1 {rppd_array_vbdrop R1 (ohm) -3.30 pass} {rppd_array_vbdrop vb_rw (um) 0.00 pass} {rppd_array_vbdrop vb_r2 (um) +1.10 fail}}

test passives-sizes-drop-under11 {a vb drop bar 1.1 % shorter than the sizing fails} -body {
    passives_summary [passives_sized sizes_vbdrop_under11 rppd_array_vbdrop]
} -result {1 {rppd_array_vbdrop R1 (ohm) -1.16 pass} {rppd_array_vbdrop vb_rw (um) 0.00 pass} {rppd_array_vbdrop vb_r2 (um) -1.10 fail}}

test passives-sizes-drop-fail-last {vb 0.88 % over, then the drop 1.1 % over, fails on the drop} -body {
    set summary [passives_summary [passives_sized sizes_vbdrop_over11 rppd_array_vb rppd_array_vbdrop]]
    list [lindex $summary 0] {*}[lrange $summary end-3 end]
} -result {1 {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +0.88 pass} {rppd_array_vbdrop vb_rw (um) 0.00 pass} {rppd_array_vbdrop vb_r2 (um) +1.10 fail}}

test passives-sizes-drop-fail-first {vb 1.12 % over, then the drop 0.9 % over, fails on vb} -body {
    set summary [passives_summary [passives_sized sizes_vbdrop_over09 rppd_array_vb rppd_array_vbdrop]]
    list [lindex $summary 0] {*}[lrange $summary end-3 end]
} -result {1 {rppd_array_vb vb_rw (um) 0.00 pass} {rppd_array_vb vb_rl (um) +1.12 fail} {rppd_array_vbdrop vb_rw (um) 0.00 pass} {rppd_array_vbdrop vb_r2 (um) +0.90 pass}}

test passives-sizes-no-r2 {sizes without vb_r2 cannot run} -body {
    set summary [passives_summary [passives_check -sizes [file join $passives_cases sizes_no_r2.tcl] rppd_array_vbdrop]]
    list [lindex $summary 0] [lindex $summary end]
} -result [list 2 "sizes: [file join $passives_cases sizes_no_r2.tcl] has no sizes::vb_r2"]

test passives-sizes-no-r2-unused {sizes without vb_r2 still check the feed bar, which does not carry it} -body {
    lindex [passives_summary [passives_check -sizes [file join $passives_cases sizes_no_r2.tcl] rppd_array_vb]] 0
} -result 0

test passives-sizes-garbled {a size that is no number cannot run} -body {
    set summary [passives_summary [passives_check -sizes [file join $passives_cases sizes_garbled.tcl] rppd_array_rif]]
    list [lindex $summary 0] [lindex $summary end]
} -result [list 2 "sizes: [file join $passives_cases sizes_garbled.tcl]: sizes::rif is '2O000', not a positive number"]

test passives-sizes-missing {a missing sizes file cannot run} -body {
    set summary [passives_summary [passives_check -sizes [file join $passives_cases nowhere.tcl] cmim_array_dc]]
    list [lindex $summary 0] [lindex $summary end]
} -result [list 2 "sizes: no file [file join $passives_cases nowhere.tcl]"]

# the parser on damaged runs
test passives-parse-good {a whole run reads as its figure} -body {
    passives::parse [passives_output output_good] resistor
} -result 11463.77

foreach {name result} {
    garbled {line 13: resistance_ohm is '1.1463.77e+04', not a number}
    nan     {line 13: resistance_ohm is 'nan', not a number}
    twice   {line 14: resistance_ohm given twice}
    cut     {no end line, ngspice stopped early}
    missing {no resistance_ohm}
    error   {line 12: ngspice says 'Error: no such vector vdrive#branch'}
    after   {line 15: output after the end line}
} {
    test passives-parse-$name "a damaged run ($name) fails" -body {
        passives::parse [passives_output output_$name] resistor
    } -returnCodes error -result $result
}

test passives-parse-other-figure {a resistor run is not read as a capacitor run} -body {
    passives::parse [passives_output output_good] capacitor
} -returnCodes error -result {no capacitance_f}

test passives-parse-empty {an empty run fails} -body {
    passives::parse "" resistor
} -returnCodes error -result {no end line, ngspice stopped early}

file delete -force $passives_scratch
