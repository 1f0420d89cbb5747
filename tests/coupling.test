source [file join $::root benches passives check.tcl]

set coupling_cases [file join $::root tests cases coupling]
set coupling_scratch [scratch coupling_test]

proc coupling_case {name} {
    file join $::coupling_cases $name
}

# total, largest net pair and its part of groups 1 and 2, in fF to 1 aF
proc coupling_first_pair {name} {
    set pair [dict get [coupling::read_netlist [coupling_case $name.spice] 2] pairs {1 2}]
    lassign [coupling::largest [dict get $pair parts]] largest part
    list [format %.3f [dict get $pair total]] $largest [format %.3f $part]
}

# exit status and output of check.tcl on the planted library
proc coupling_check {netlists args} {
    set command [list tclsh [file join $::root benches passives check.tcl] \
        -library [coupling_case library.tcl] -sizes [coupling_case sizes.tcl] \
        -netlists $netlists -layouts $::coupling_cases \
        -build [file join $::coupling_scratch runs] -report [file join $::coupling_scratch report.md] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {error "check.tcl did not run: $output"}
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# the exit status, then the rows of one table of the output (picked by the
# number of columns), then the reasons a check could not run
proc coupling_rows {result columns} {
    lassign $result status output
    set rows [list $status]
    foreach line [split $output \n] {
        if {[regexp {^cannot run: (.*)$} $line -> reason]} {
            lappend rows $reason
            continue
        }
        if {![regexp {^\| [a-z]} $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] == $columns} {lappend rows $cells}
    }
    return $rows
}

# reading the coupling
test coupling-nine-ff {9 fF over five node pairs reads 9 fF, split by net pair} -body {
    set pair [dict get [coupling::read_netlist [coupling_case nine_ff.spice] 2] pairs {1 2}]
    list [format %.6f [dict get $pair total]] \
        [dict map {name value} [dict get $pair parts] {format %.6f $value}]
} -result {9.000000 {PLUS1-PLUS2 4.000000 PLUS1-MINUS2 0.000000 MINUS1-PLUS2 2.000000 MINUS1-MINUS2 3.000000}}

test coupling-nine-ff-largest {the largest net pair of the 9 fF case is PLUS1-PLUS2} -body {
    coupling_first_pair nine_ff
} -result {9.000 PLUS1-PLUS2 4.000}

test coupling-larger-first {1.7 fF in two capacitors outweighs 1.5 fF in one written first} -body {
    coupling_first_pair larger_first
} -result {3.200 MINUS1-PLUS2 1.700}

test coupling-larger-last {1.7 fF in two capacitors outweighs 1.5 fF in one written last} -body {
    coupling_first_pair larger_last
} -result {3.200 MINUS1-PLUS2 1.700}

test coupling-four-groups {four groups give six pairs in order} -body {
    dict keys [dict get [coupling::read_netlist [coupling_case under_limit/cmim_array_cc.spice] 4] pairs]
} -result {{1 2} {1 3} {1 4} {2 3} {2 4} {3 4}}

# values as magic and signoff write them, and what is refused
foreach {text result} {
    2.37484e-15 2.37484
    2.4f        2.4
    2.4fF       2.4
    0.0024pF    2.4
    1.5E-15     1.5
} {
    test coupling-value-$text "$text reads as $result fF" -body {
        coupling::femtofarads $text
    } -result $result
}

foreach text {2.4e-15f 2.4x 2.37.484e-15 -1f nan {}} {
    test coupling-value-refused-$text "'$text' is refused" -body {
        coupling::femtofarads $text
    } -returnCodes error -result "'$text' is not a capacitance"
}

# netlists that cannot be read
foreach {name groups result} {
    no_minus2     2 {no_minus2.spice: group port MINUS2 is not a port of no_minus2}
    bare_port     2 {bare_port.spice: port MINUS2 of bare_port carries no node}
    stray_node    2 {stray_node.spice line 5: node a_120_n340# lies on no port of stray_node}
    garbled_value 2 {garbled_value.spice line 6: '2.37.484e-15' is not a capacitance}
    unknown_line  2 {unknown_line.spice line 6: cannot read 'Lw0 MINUS1 MINUS2 1n'}
    no_subckt     2 {no_subckt.spice line 2: element before the .subckt line}
    no_capacitor  2 {no_capacitor.spice holds no capacitor}
    unit_across   2 {unit_across.spice line 4: X1 joins groups 1 and 2}
    nine_ff       3 {nine_ff.spice: group port PLUS3 is not a port of nine_ff}
    nowhere       2 {no netlist *nowhere.spice}
} {
    test coupling-refused-$name "$name cannot be read" -body {
        coupling::read_netlist [coupling_case $name.spice] $groups
    } -returnCodes error -match glob -result *$result
}

# cmim_array_cc against its 2 fF limit, through the whole check
set coupling_under [coupling_check [coupling_case under_limit] -report [file join $coupling_scratch under.md] cmim_array_cc]
set coupling_over [coupling_check [coupling_case over_limit] cmim_array_cc]
set coupling_at [coupling_check [coupling_case at_limit] cmim_array_cc]

test coupling-limit-under {1.999 fF between two groups of cmim_array_cc passes} -body {
    lrange [coupling_rows $coupling_under 7] 0 1
} -result {0 {cmim_array_cc {1 and 2} 1.999 PLUS1-PLUS2 1.200 2 pass}}

test coupling-limit-over {2.001 fF between two groups of cmim_array_cc fails the check} -body {
    lrange [coupling_rows $coupling_over 7] 0 1
} -result {1 {cmim_array_cc {1 and 2} 2.001 PLUS1-PLUS2 1.200 2 fail}}

test coupling-limit-at {exactly 2.000 fF in five capacitors between two groups of cmim_array_cc passes} -body {
    lrange [coupling_rows $coupling_at 7] 0 1
} -result {0 {cmim_array_cc {1 and 2} 2.000 PLUS1-PLUS2 1.333 2 pass}}

test coupling-limit-other-pairs {the other pairs of the 2.001 fF case are listed and pass} -body {
    lmap row [lrange [coupling_rows $coupling_over 7] 2 end] {lrange $row 1 end}
} -result {{{1 and 3} 0.000 PLUS1-PLUS3 0.000 2 pass} {{1 and 4} 0.000 PLUS1-PLUS4 0.000 2 pass} {{2 and 3} 0.000 PLUS2-PLUS3 0.000 2 pass} {{2 and 4} 0.000 PLUS2-PLUS4 0.000 2 pass} {{3 and 4} 0.500 PLUS3-MINUS4 0.500 2 pass}}

test coupling-limit-only-coupling {the 2.001 fF case fails on its coupling alone} -body {
    set rows [lrange [coupling_rows $coupling_over 6] 1 end]
    lmap row $rows {lindex $row end}
} -result {pass pass}

test coupling-limit-report {the report names the run, keeps the 10 % limit and holds the coupling and area rows} -body {
    set lines [split [passives::read_text [file join $coupling_scratch under.md]] \n]
    list [string match "Generated by `tclsh benches/passives/check.tcl *-layouts * cmim_array_cc` *" [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines "*fails when its figure lies more than 10 % from the formula."]] \
        [llength [lsearch -all $lines "| cmim_array_cc | 1 and 2 | 1.999 | PLUS1-PLUS2 | 1.200 | 2 | pass |"]] \
        [llength [lsearch -all $lines "| cmim_array_cc | 1600.00 | 315.42 | 5.073 | 623.00 | 2.568 | 118.28 | - |"]]
} -result {1 1 1 1}

# cell area against twice the MIM area
set coupling_area [coupling_rows [coupling_check $coupling_cases area_over area_under area_small] 8]

test coupling-area-status {a cell just past twice its MIM area fails the check} -body {
    lindex $coupling_area 0
} -result 1

foreach {cell result} {
    area_over  {area_over 400.20 200.00 2.001 278.48 1.437 300.00 fail}
    area_under {area_under 399.80 200.00 1.999 278.48 1.436 300.00 pass}
    area_small {area_small 900.00 100.00 9.000 139.24 6.464 150.00 -}
} {
    test coupling-area-$cell "the area row of $cell" -body {
        lsearch -inline -index 0 [lrange $coupling_area 1 end] $cell
    } -result $result
}

test coupling-area-under-alone {a cell just under twice its MIM area passes} -body {
    lindex [coupling_check $coupling_cases area_under area_small] 0
} -result 0

# the area reader
test coupling-area-signoff {the cell area of cmim_array_min equals signoff's cmim_array_min.area_um2} -body {
    # magic's .mag of the cmim_array_min that signoff's report of the drawing
    # before the channel-free rewrite gives 163.696 um2
    format %.4f [passives::cell_area [coupling_case signoff_min.mag]]
} -result 163.6960

test coupling-area-magscale {a layout at magscale 1 2 is read in half lambda} -body {
    format %.2f [passives::cell_area [coupling_case cmim_array_cc.mag]]
} -result 1600.00

foreach {name result} {
    garbled_rect {garbled_rect.mag line 6: cannot read 'rect 0 0 2000'}
    cut_short    {cut_short.mag has no end line, the file is cut short}
    subcell      {subcell.mag line 6: the layout holds subcells, which are not read}
    nowhere      {no file *nowhere.mag}
} {
    test coupling-area-refused-$name "the layout $name cannot be read" -body {
        passives::cell_area [coupling_case $name.mag]
    } -returnCodes error -match glob -result *$result
}

test coupling-area-missing {a cap array without a layout cannot run} -body {
    set result [coupling_check $coupling_cases area_under -layouts [file join $coupling_scratch nowhere]]
    list [lindex $result 0] [lindex [coupling_rows $result 8] end]
} -result [list 2 "area_under: no layout [file join $coupling_scratch nowhere area_under.mag]"]

test coupling-netlist-refused {a cap array whose netlist cannot be read cannot run} -body {
    set rows [coupling_rows [coupling_check $coupling_cases -library [coupling_case refused_library.tcl] garbled_value] 7]
    list [lindex $rows 0] [lsearch -inline -glob $rows "*line 6:*"]
} -result [list 2 "garbled_value: [coupling_case garbled_value.spice] line 6: '2.37.484e-15' is not a capacitance"]

# the real cap arrays, read from build without a simulation
dict for {cell call} [passives::load_library [file join $::root cells library.tcl]] {
    if {[lindex $call 0] ne "cmim_array"} continue
    set parameters [passives::parameters $call]

    test coupling-real-$cell "no pair of groups of $cell is over its limit" -body {
        set netlist [file join $::root build extracted $cell.spice]
        lassign [passives::coupling_rows $cell $netlist [dict get $parameters groups]] rows
        lsearch -all -inline -index end $rows fail
    } -result {}

    test coupling-real-area-$cell "$cell is within its area limit, or has none" -body {
        lindex [lindex [passives::area_row $cell $parameters [file join $::root build mag $cell.mag]] 0] end
    } -match regexp -result {^(pass|-)$}
}

file delete -force $coupling_scratch
