source [file join $::root benches quad characterise.tcl]

set quad_cases [file join $::root tests cases]
set quad_scratch [scratch quad_test]

proc quad_test_run {name deck} {
    quad::parse [quad::simulate [file join $::quad_scratch $name] $deck]
}

# print lines of the hand deck, strictly
proc hand_figures {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {\m(error|warning)} $text]} {error "hand deck: ngspice complained"}
    if {![regexp -line {^hand end$} $text]} {error "hand deck: no end marker"}
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^hand_(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {error "hand deck: $name is $value"}
        dict set figures $name $value
    }
    foreach name {gds vth vgs} {
        if {![dict exists $figures $name]} {error "hand deck: no $name"}
    }
    return $figures
}

# wiring capacitance between two nets of an extracted netlist
proc wiring_capacitance {path first second} {
    set handle [open $path]
    set total 0.0
    set found 0
    foreach line [split [read $handle] \n] {
        if {![regexp {^Cw\S* (\S+) (\S+) (\S+)$} $line -> one two value]} continue
        set pair [lsort [list [lindex [split $one _] 0] [lindex [split $two _] 0]]]
        if {$pair eq [lsort [list $first $second]]} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    close $handle
    if {!$found} {error "no wiring capacitor between $first and $second in $path"}
    return $total
}

# hand cross-checks
test quad-hand-ron {schematic Ron of A at tt against 1/(2 gds) of one bare unit} -body {
    set bench [quad_test_run switch_quad_tt_schematic [quad::deck switch_quad tt schematic]]

    set handle [open [file join $quad_cases quad_hand.sp]]
    set deck [read $handle]
    close $handle
    set hand [hand_figures [quad::simulate [file join $::quad_scratch hand] $deck]]

    # at VDS = 0 a unit is a channel of conductance gds = beta (VGS - VT), and
    # switch A is two units in parallel, so Ron = 1 / (2 gds)
    set overdrive [expr {[dict get $hand vgs] - [dict get $hand vth]}]
    if {$overdrive <= 0} {return "hand point is not above threshold ($overdrive V)"}
    set expected [expr {1.0 / (2 * [dict get $hand gds])}]
    set ratio [expr {[dict get $bench ron_a] / $expected}]
    expr {abs($ratio - 1) < 0.02 ? "ok" : "ron_a [dict get $bench ron_a], hand $expected"}
} -result ok

test quad-hand-gate-off {gate at 0 V gives a resistance at least 1e5 times higher} -body {
    set on [quad_test_run switch_quad_tt_schematic [quad::deck switch_quad tt schematic]]
    set off [quad_test_run switch_quad_tt_schematic_gate0 [quad::deck switch_quad tt schematic 0]]
    set ratio [expr {[dict get $off ron_a] / [dict get $on ron_a]}]
    expr {$ratio > 1e5 ? "ok" : "off over on is only $ratio"}
} -result ok

test quad-hand-cds {extracted Cds of A and B at tt against the wiring capacitors between their own drain and source} -body {
    set netlist [quad::netlist switch_quad extracted]
    set bench [quad_test_run switch_quad_tt_extracted [quad::deck switch_quad tt extracted]]
    set errors {}
    foreach side {A B} {
        set expected [wiring_capacitance $netlist D$side S$side]
        set got [dict get $bench cds_[string tolower $side]]
        if {abs($got / $expected - 1) > 0.05} {lappend errors "cds $side $got, wiring $expected"}
    }
    expr {[llength $errors] ? $errors : "ok"}
} -result ok

# parser
test quad-parse-good {a complete output gives every figure} -body {
    set figures [quad::parse [file join $quad_cases quad_good.txt]]
    list [lsort [dict keys $figures]] [dict get $figures ron_a]
} -result {{cdd_a cdd_b cds_a cds_b ron_a ron_b} 1063.4703924}

foreach {case reason} {
    garbled    {*ron_a is not a number*}
    unreadable {*cannot read*}
    truncated  {*no cdd_a*}
    error      {*Error opening osdi lib*}
    complex    {*cdd_a is not a number*}
    negative   {*ron_a is not positive*}
    nan        {*cds_b is not a number*}
    twice      {*ron_a given twice*}
    missing    {*no ngspice output*}
} {
    test quad-parse-$case "a $case output fails" -body {
        list [catch {quad::parse [file join $quad_cases quad_$case.txt]} message] $message
    } -match glob -result [list 1 $reason]
}

test quad-netlist-missing {a missing netlist fails before ngspice runs} -body {
    list [catch {quad::deck nocell tt extracted} message] $message
} -match glob -result {1 *nocell.spice is missing*}

test quad-ngspice-fails {ngspice exiting with an error fails the run} -body {
    set deck [quad::deck switch_quad tt schematic]
    set deck [string map [list [quad::netlist switch_quad schematic] /nonexistent/nocell.spice] $deck]
    list [catch {quad_test_run ngspice_fails $deck} message] $message
} -match glob -result {1 *ngspice exited with*}

# a planted quad whose B has twice the resistance and capacitance of A, so
# that a figure read from the wrong side shows
proc unequal_figures {} {
    if {![info exists ::unequal_figures]} {
        set deck [quad::deck switch_quad tt schematic]
        set planted [file join $::quad_cases quad unequal.spice]
        set deck [string map [list [quad::netlist switch_quad schematic] $planted] $deck]
        set ::unequal_figures [quad_test_run unequal $deck]
    }
    return $::unequal_figures
}

test quad-unequal-ron {Ron of the planted A and B, 1 and 2 kohm} -body {
    set figures [unequal_figures]
    lmap name {ron_a ron_b} {format %.6g [dict get $figures $name]}
} -result {1000 2000}

test quad-unequal-cds {Cds and Cdd of the planted A and B in fF, 1 and 2 fF} -body {
    set figures [unequal_figures]
    lmap name {cds_a cds_b cdd_a cdd_b} {format %.6g [expr {[dict get $figures $name] * 1e15}]}
} -result {1 2 1 2}

test quad-unequal-sign {A below B gives a negative mismatch of Ron and of Cds} -body {
    set figures [unequal_figures]
    list [format %+.4g [quad::mismatch [dict get $figures ron_a] [dict get $figures ron_b]]] \
        [format %+.4g [quad::mismatch [dict get $figures cds_a] [dict get $figures cds_b]]]
} -result {-66.67 -66.67}

# worst of the corners
test quad-worst-mismatch-order {the larger magnitude wins in either order} -body {
    list [quad::worst {tt 0.2 ff_hot -0.3}] [quad::worst {ff_hot -0.3 tt 0.2}]
} -result {{ff_hot -0.3} {ff_hot -0.3}}

test quad-worst-ron-order {the larger resistance wins in either order} -body {
    list [quad::worst {tt 1063.2 ss_cold 1063.5}] [quad::worst {ss_cold 1063.5 tt 1063.2}]
} -result {{ss_cold 1063.5} {ss_cold 1063.5}}

test quad-worst-empty {nothing to pick from fails} -body {
    catch {quad::worst {}}
} -result 1

test quad-mismatch-sign {A above B is positive, relative to the mean} -body {
    list [quad::mismatch 101.0 99.0] [quad::mismatch 99.0 101.0]
} -result {2.0 -2.0}

# range of one switch over the corners. In the first set B peaks at tt above
# the peak of A at fs, and the second set swaps A and B
set range_a {tt 90.0 ss_cold 110.0 ss_hot 129.9 ff_cold 60.0 ff_hot 80.0 sf 60.1 fs 130.0}
set range_b {tt 150.0 ss_cold 100.0 ss_hot 105.0 ff_cold 70.0 ff_hot 85.0 sf 55.0 fs 149.9}

# every figure of every cell, with the extracted Ron of A and B from the lists
proc range_results {ron_a ron_b} {
    set results {}
    foreach cell $::quad::cells {
        foreach {corner -} $ron_a {
            set a [dict get $ron_a $corner]
            set b [dict get $ron_b $corner]
            set schematic [dict create ron_a 50.0 ron_b 50.0 cdd_a 6e-15 cds_a 4e-21 cdd_b 6e-15 cds_b 4e-21]
            set extracted [dict create ron_a $a ron_b $b cdd_a 22e-15 cds_a 7.6e-15 cdd_b 22e-15 cds_b 7.6e-15 \
                mismatch_pct [quad::mismatch $a $b]]
            dict set results $cell $corner [dict create schematic $schematic extracted $extracted \
                ratio_a [expr {$a / 50.0}] ratio_b [expr {$b / 50.0}]]
        }
    }
    return $results
}

# the range sentence of one cell in the written doc
proc range_sentence {results cell} {
    set path [file join $::quad_scratch range.md]
    quad::write_doc $results $path 0
    set handle [open $path]
    set text [read $handle]
    close $handle
    set section [lindex [regexp -inline "## $cell\n.*?\n## " $text] 0]
    if {![regexp {on-resistance of A runs from (\S+) ohm \((\S+)\) to (\S+) ohm \((\S+)\)} $section -> low low_where high high_where]} {
        error "no range sentence for $cell"
    }
    list $low_where $low $high_where $high
}

test quad-range-b-peaks-higher {A and B each from their own corners when B peaks above A} -body {
    set results [range_results $range_a $range_b]
    list [quad::range $results switch_quad a] [quad::range $results switch_quad b]
} -result {{ff_cold 60.0 fs 130.0} {sf 55.0 tt 150.0}}

test quad-range-a-peaks-higher {A and B each from their own corners when A peaks above B} -body {
    set results [range_results $range_b $range_a]
    list [quad::range $results switch_quad a] [quad::range $results switch_quad b]
} -result {{sf 55.0 tt 150.0} {ff_cold 60.0 fs 130.0}}

test quad-range-equal {the first corner of equal values wins} -body {
    set results [range_results {tt 90.0 ss_cold 120.0 ss_hot 120.0 ff_cold 60.0 ff_hot 80.0 sf 60.0 fs 100.0} $range_b]
    quad::range $results switch_quad a
} -result {ff_cold 60.0 ss_cold 120.0}

test quad-range-missing {a corner without Ron fails} -body {
    set results [range_results $range_a $range_b]
    dict unset results switch_quad fs extracted ron_a
    list [catch {quad::range $results switch_quad a} message] $message
} -match glob -result {1 *ron_a*}

test quad-range-garbled {a Ron that is not a number fails} -body {
    set results [range_results $range_a $range_b]
    dict set results switch_quad ss_hot extracted ron_a 1O0.0
    list [catch {quad::range $results switch_quad a} message] $message
} -match glob -result {1 *ss_hot: ron_a is not a number*}

test quad-range-doc-b-peaks-higher {the doc gives the range of A alone when B peaks above A} -body {
    range_sentence [range_results $range_a $range_b] switch_quad_w20
} -result {ff_cold 60.0 fs 130.0}

test quad-range-doc-a-peaks-higher {the doc gives the range of A alone when A peaks above B} -body {
    range_sentence [range_results $range_b $range_a] switch_quad_w20
} -result {sf 55.0 tt 150.0}

# mismatch limit, through the same check as the full run
proc mismatch_case {ron_a ron_b} {
    set extracted [dict create ron_a $ron_a ron_b $ron_b]
    quad::failures [dict create switch_quad [dict create tt [dict create extracted $extracted]]]
}

foreach {name ron_a ron_b failing} {
    under_positive 1004.95 995.05 0
    over_positive  1005.05 994.95 1
    under_negative 995.05 1004.95 0
    over_negative  994.95 1005.05 1
} {
    test quad-limit-$name "mismatch of $ron_a against $ron_b" -body {
        llength [mismatch_case $ron_a $ron_b]
    } -result $failing
}

file delete -force $quad_scratch
