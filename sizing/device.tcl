source [file join [file dirname [file dirname [file normalize [info script]]]] benches study bench.tcl]

namespace eval device {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable template sizing/device.sp
    variable vcm 0.6

    # cross-check limit of ron against 1/gds and of the gate charge against the ac average
    variable tolerance 0.02

    # printed by the deck, in V, ohm, F and C
    variable figures {gate_v low_v high_v ron_ohm gds_ron_ohm cgg_avg_f charge_c cgate_f}
    variable positive {ron_ohm gds_ron_ohm cgg_avg_f charge_c cgate_f}
    variable width {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(u|n)?$}
}

# deck for one switch (two units of w, nf fingers each) at a corner, with the
# gate at gate for ron and swept from low to high for the gate charge
proc device::deck {corner w nf gate low high} {
    variable root
    variable template
    variable width
    variable vcm
    set settings [corners::settings $corner]

    if {![regexp $width $w -> size] || $size <= 0} {error "unit width '$w' is not a width"}
    if {![string is integer -strict $nf] || $nf < 1} {error "fingers '$nf' is not a positive whole number"}
    foreach name {gate low high} {
        if {![mixer::is_number [set $name]]} {error "$name level '[set $name]' is not a number"}
    }
    if {$low >= $high} {error "the gate swing from $low V to $high V does not rise"}

    set handle [open [file join $root $template]]
    set text [read $handle]
    close $handle
    set text [bench::set_parameters $text [dict create w $w nf $nf vcm $vcm gate $gate low $low high $high]]

    set newline [string first \n $text]
    return "[string range $text 0 $newline][join [corners::header $corner] \n]\n[string range $text $newline+1 end]"
}

# figures of one run, strictly: every figure once, as a number, and the end line
proc device::parse {text} {
    variable figures
    variable positive
    set result [bench::printed $text "device end" $figures]
    foreach name $figures {
        if {![dict exists $result $name]} {error "no $name"}
    }
    foreach name $positive {
        if {[dict get $result $name] <= 0} {error "$name is not positive ([dict get $result $name])"}
    }
    return $result
}

# 1 when a and b differ by at most tolerance times the smaller magnitude, else 0
proc device::agree {a b tolerance} {
    foreach name {a b tolerance} {
        if {![mixer::is_number [set $name]]} {error "$name '[set $name]' is not a number"}
    }
    if {$tolerance < 0} {error "tolerance $tolerance is negative"}
    expr {abs($a - $b) <= $tolerance * min(abs($a), abs($b))}
}

# the cross-checks that one run misses, none when both hold
proc device::disagreements {figures} {
    variable tolerance
    set reasons {}
    dict with figures {
        if {![device::agree $ron_ohm $gds_ron_ohm $tolerance]} {
            lappend reasons [format "ron %.5g ohm against 1/gds %.5g ohm" $ron_ohm $gds_ron_ohm]
        }
        if {![device::agree $cgate_f $cgg_avg_f $tolerance]} {
            lappend reasons [format "gate charge %.5g F against ac average %.5g F" $cgate_f $cgg_avg_f]
        }
    }
    return $reasons
}

# gate, low and high levels of a corner: gate at vcm + vdd unless given, low
# at vcm (vgs = 0) and high at the gate level unless given
proc device::levels {corner given} {
    variable vcm
    dict for {name value} $given {
        if {$name ni {gate low high}} {error "$corner: unknown level $name"}
    }
    set gate [expr {$vcm + [dict get [corners::settings $corner] vdd]}]
    if {[dict exists $given gate]} {set gate [dict get $given gate]}
    set result [dict create gate $gate low $vcm high $gate]
    dict merge $result $given
}

# runs every corner and width in its own folder under folder and returns
# corner -> width -> figures; levels may hold corner -> {gate .. low .. high ..}
proc device::characterise {folder corners widths nf {levels {}} {workers {}}} {
    dict for {corner -} $levels {
        if {$corner ni $corners} {error "levels given for $corner, which is not run"}
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {error "a corner is given twice in '$corners'"}
    if {[llength [lsort -unique $widths]] != [llength $widths]} {error "a width is given twice in '$widths'"}

    set runs {}
    set asked {}
    foreach corner $corners {
        set given {}
        if {[dict exists $levels $corner]} {set given [dict get $levels $corner]}
        set chosen [device::levels $corner $given]
        foreach w $widths {
            set run [file join $folder ${corner}_w$w]
            dict with chosen {lappend runs $run [device::deck $corner $w $nf $gate $low $high]}
            dict set asked $corner $w [list $run $chosen]
        }
    }

    bench::simulate_all $runs $workers

    set result {}
    dict for {corner by_width} $asked {
        dict for {w run} $by_width {
            lassign $run run chosen
            if {[catch {device::parse [mixer::read_log [file join $run run.log]]} figures]} {
                error "$run: $figures"
            }
            foreach name {gate low high} {
                set level [dict get $figures ${name}_v]
                if {abs($level - [dict get $chosen $name]) > 1e-6} {
                    error "$run: $name level is $level V, not [dict get $chosen $name] V"
                }
            }
            set reasons [device::disagreements $figures]
            if {[llength $reasons]} {error "$run: [join $reasons {; }]"}
            dict set result $corner $w $figures
        }
    }
    return $result
}
