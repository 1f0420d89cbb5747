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
