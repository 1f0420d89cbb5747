#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] corners.tcl]

namespace eval quad {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable template [file join $root benches quad quad.sp]
    variable command "tclsh benches/quad/characterise.tcl"

    variable cells {switch_quad switch_quad_w20 switch_quad_min}
    variable views {schematic extracted}

    variable corners $::corners::table

    variable figures {ron_a ron_b cdd_a cds_a cdd_b cds_b}

    # largest A/B on-resistance mismatch of an extracted quad, in percent
    variable mismatch_limit 1.0
}

proc quad::netlist {cell view} {
    variable root
    switch -- $view {
        schematic {set path [file join $root cells $cell.spice]}
        extracted {set path [file join $root build extracted $cell.spice]}
        default {error "unknown view $view"}
    }
    if {![file isfile $path] || [file size $path] == 0} {
        error "$cell $view: netlist $path is missing"
    }
    return $path
}

# the gate voltage is separate from the supply so that a test can turn the switch off
proc quad::deck {cell corner view {gate {}}} {
    variable template
    set settings [corners::settings $corner]
    if {$gate eq ""} {set gate [expr {0.6 + [dict get $settings vdd]}]}

    set handle [open $template]
    set text [read $handle]
    close $handle

    return [string map [list \
        @CELL@ $cell @VIEW@ $view @CORNER@ $corner \
        @SECTION@ [dict get $settings section] \
        @NETLIST@ [quad::netlist $cell $view] \
        @TEMP@ [dict get $settings temp] \
        @GATE@ $gate] $text]
}

proc quad::simulate {folder deck} {
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {error "no ngspice .spiceinit in the kit at $::env(PDK_ROOT)"}

    file mkdir $folder
    set log [file join $folder quad.log]
    file delete $log
    file copy -force $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder quad.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b quad.sp >& quad.log
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
        set handle [open [file join $folder quad.log]]
        set first [lsearch -inline -regexp [split [read $handle] \n] {(?i)error}]
        close $handle
        error "ngspice exited with $status in $folder: [string trim $first]"
    } finally {
        cd $here
    }
    return $log
}

# every figure exactly once as a plain number, then the end marker, and no
# error or warning anywhere in the output
proc quad::parse {log} {
    variable figures
    if {![file isfile $log]} {error "no ngspice output $log"}
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set result {}
    set ended 0
    set count 0
    foreach line $lines {
        incr count
        if {[regexp -nocase {\m(error|warning)} $line]} {
            error "$log line $count: [string trim $line]"
        }
        if {![string match quad* $line]} continue
        if {$ended} {error "$log line $count: output after the end marker"}
        if {[string trim $line] eq "quad end"} {
            set ended 1
            continue
        }
        if {![regexp {^quad_(\w+) = (\S+)$} [string trim $line] -> name value]} {
            error "$log line $count: cannot read '[string trim $line]'"
        }
        if {$name ni $figures} {error "$log line $count: unknown figure $name"}
        if {[dict exists $result $name]} {error "$log line $count: $name given twice"}
        if {![regexp $number $value]} {error "$log line $count: $name is not a number ($value)"}
        if {$value <= 0} {error "$log line $count: $name is not positive ($value)"}
        dict set result $name [expr {double($value)}]
    }

    foreach name $figures {
        if {![dict exists $result $name]} {error "$log: no $name"}
    }
    if {!$ended} {error "$log: no end marker, ngspice stopped early"}
    return $result
}

proc quad::run {cell corner view} {
    variable root
    set folder [file join $root build quad ${cell}_${corner}_$view]
    return [quad::parse [quad::simulate $folder [quad::deck $cell $corner $view]]]
}

# signed, relative to the mean of the two
proc quad::mismatch {ron_a ron_b} {
    expr {200.0 * ($ron_a - $ron_b) / ($ron_a + $ron_b)}
}

# the entry of largest magnitude, the first of equals
proc quad::worst {entries} {
    if {![llength $entries]} {error "nothing to pick the worst from"}
    set best {}
    foreach {label value} $entries {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $label $value]
        }
    }
    return $best
}

# lowest and highest extracted on-resistance of one switch over the corners,
# as {corner value corner value}, the first of equals
proc quad::range {results cell side} {
    variable corners
    set lowest {}
    set highest {}
    foreach {corner - - -} $corners {
        set value [dict get $results $cell $corner extracted ron_$side]
        if {![string is double -strict $value]} {error "$cell $corner: ron_$side is not a number ($value)"}
        if {$lowest eq "" || $value < [lindex $lowest 1]} {set lowest [list $corner $value]}
        if {$highest eq "" || $value > [lindex $highest 1]} {set highest [list $corner $value]}
    }
    concat $lowest $highest
}

proc quad::check_mismatch {percent} {
    variable mismatch_limit
    expr {abs($percent) < $mismatch_limit ? "ok" : "over"}
}

proc quad::failures {results} {
    variable mismatch_limit
    set failures {}
    dict for {cell per_corner} $results {
        dict for {corner measured} $per_corner {
            set extracted [dict get $measured extracted]
            set percent [quad::mismatch [dict get $extracted ron_a] [dict get $extracted ron_b]]
            if {[quad::check_mismatch $percent] ne "ok"} {
                lappend failures "$cell $corner: A/B mismatch [format %+.4f $percent] % reaches the $mismatch_limit % limit"
            }
        }
    }
    return $failures
}

proc quad::characterise {} {
    variable cells
    variable corners
    variable views

    set results {}
    foreach cell $cells {
        foreach {corner - - -} $corners {
            foreach view $views {
                set measured [quad::run $cell $corner $view]
                dict set measured mismatch_pct [quad::mismatch [dict get $measured ron_a] [dict get $measured ron_b]]
                dict set results $cell $corner $view $measured
                puts [format "%-16s %-8s %-10s ron_a %.2f ron_b %.2f" $cell $corner $view \
                    [dict get $measured ron_a] [dict get $measured ron_b]]
            }
            set schematic [dict get $results $cell $corner schematic]
            set extracted [dict get $results $cell $corner extracted]
            foreach side {a b} {
                dict set results $cell $corner ratio_$side [expr {[dict get $extracted ron_$side] / [dict get $schematic ron_$side]}]
            }
        }
    }
    return $results
}

proc quad::summary {results cell} {
    variable corners
    set mismatches {}
    set resistances {}
    set ratios {}
    foreach {corner - - -} $corners {
        lappend mismatches $corner [dict get $results $cell $corner extracted mismatch_pct]
        foreach side {a b} {
            lappend resistances "$corner [string toupper $side]" [dict get $results $cell $corner extracted ron_$side]
            lappend ratios "$corner [string toupper $side]" [dict get $results $cell $corner ratio_$side]
        }
    }
    dict create mismatch [quad::worst $mismatches] ron [quad::worst $resistances] ratio [quad::worst $ratios]
}

proc quad::write_csv {results path} {
    variable cells
    variable corners
    variable views
    variable figures
    variable command

    set handle [open $path w]
    puts $handle "# generated by $command"
    set columns [lmap name $figures {expr {[string match ron* $name] ? "${name}_ohm" : "${name}_farad"}}]
    puts $handle [join [list cell corner view {*}$columns mismatch_pct ron_ratio_a ron_ratio_b] ,]
    foreach cell $cells {
        foreach {corner - - -} $corners {
            foreach view $views {
                set row [list $cell $corner $view]
                set measured [dict get $results $cell $corner $view]
                foreach name $figures {
                    lappend row [format %.10g [dict get $measured $name]]
                }
                # mismatch and ratio are figures of the layout, so the schematic row has none
                if {$view eq "extracted"} {
                    lappend row [format %.6g [dict get $measured mismatch_pct]]
                    foreach side {a b} {
                        lappend row [format %.6f [dict get $results $cell $corner ratio_$side]]
                    }
                } else {
                    lappend row n/a n/a n/a
                }
                puts $handle [join $row ,]
            }
        }
    }
    close $handle
}

proc quad::femto {farad} {format %.3g [expr {$farad * 1e15}]}

proc quad::write_doc {results path seconds} {
    variable cells
    variable corners
    variable views
    variable command
    variable mismatch_limit

    set out {}
    lappend out "# Switch quad characterisation" ""
    lappend out "Generated by `$command` in the repository root, together with `build/quad/results.csv`." ""
    lappend out "Every cell is simulated from its schematic (`cells/CELL.spice`) and from its RC-extracted netlist (`build/extracted/CELL.spice`) at each corner below. The deck is `benches/quad/quad.sp`, and each run has its own folder `build/quad/CELL_CORNER_VIEW`." ""
    lappend out "| Corner | Models | VDD (V) | Temperature (C) |" "|---|---|---|---|"
    foreach {corner section vdd temp} $corners {
        lappend out "| $corner | $section | $vdd | $temp |"
    }
    lappend out ""
    lappend out "## Conditions" ""
    lappend out "The on-resistance of a switch is its drain-to-source voltage over its current from an operating point with the drain and source 1 mV apart around 0.6 V, the gate VDD above them and the body at 0 V. This is the gate drive of a coupled switch gate biased above the channel, and a gate held only at VDD would leave the switch near threshold at the ss corners. The A/B mismatch is the difference of A and B over their mean, positive when A is higher, and is taken from the extracted netlist without statistical mismatch. The ratio is the extracted on-resistance over the schematic one, which is the cost of the wiring." ""
    lappend out "The off capacitances come from an AC analysis at 2.4 GHz with the gate at 0 V and both channel ends at 0.6 V. One drain is driven at a time while every other port is held at AC ground. Cdd is the total capacitance of the driven drain and Cds the capacitance from that drain to its own source. A and B are identical in the schematic, so its capacitances are listed for A only." ""

    foreach cell $cells {
        lappend out "## $cell" ""
        lappend out "| Corner | Ron A sch (ohm) | Ron A ext (ohm) | Ron B sch (ohm) | Ron B ext (ohm) | A/B mismatch ext (%) | Ratio A | Ratio B |"
        lappend out "|---|---|---|---|---|---|---|---|"
        foreach {corner - - -} $corners {
            set schematic [dict get $results $cell $corner schematic]
            set extracted [dict get $results $cell $corner extracted]
            lappend out [format "| %s | %.1f | %.1f | %.1f | %.1f | %+.3g | %.4f | %.4f |" $corner \
                [dict get $schematic ron_a] [dict get $extracted ron_a] \
                [dict get $schematic ron_b] [dict get $extracted ron_b] \
                [dict get $extracted mismatch_pct] \
                [dict get $results $cell $corner ratio_a] [dict get $results $cell $corner ratio_b]]
        }
        lappend out ""
        lappend out "| Corner | Cdd A sch (fF) | Cdd A ext (fF) | Cdd B ext (fF) | Cds A sch (fF) | Cds A ext (fF) | Cds B ext (fF) |"
        lappend out "|---|---|---|---|---|---|---|"
        foreach {corner - - -} $corners {
            set schematic [dict get $results $cell $corner schematic]
            set extracted [dict get $results $cell $corner extracted]
            set row [list $corner]
            foreach {measured name} [list $schematic cdd_a $extracted cdd_a $extracted cdd_b $schematic cds_a $extracted cds_a $extracted cds_b] {
                lappend row [quad::femto [dict get $measured $name]]
            }
            lappend out "| [join $row { | }] |"
        }
        lappend out ""

        set summary [quad::summary $results $cell]
        lassign [quad::range $results $cell a] lowest_where lowest highest_where highest
        lassign [dict get $summary ron] ron_where ron
        lassign [dict get $summary mismatch] mismatch_where mismatch
        lassign [dict get $summary ratio] ratio_where ratio
        set typical [dict get $results $cell tt extracted]
        lappend out [format "The extracted on-resistance of A runs from %.1f ohm (%s) to %.1f ohm (%s), and the largest of A and B is %.1f ohm (%s). The worst A/B mismatch is %+.3g %% (%s), and the largest extracted-over-schematic ratio is %.4f (%s). At tt the extracted Cdd of A differs from that of B by %+.1f %% and the extracted Cds by %+.1f %%." \
            $lowest $lowest_where $highest $highest_where \
            $ron $ron_where $mismatch $mismatch_where $ratio $ratio_where \
            [quad::mismatch [dict get $typical cdd_a] [dict get $typical cdd_b]] \
            [quad::mismatch [dict get $typical cds_a] [dict get $typical cds_b]]] ""
    }

    lappend out "## Limits" ""
    lappend out "The command fails when the extracted A/B on-resistance mismatch of a cell reaches $mismatch_limit % in magnitude at any corner. It also fails when a netlist is missing, when ngspice exits with an error or prints an error or warning, and when any figure is missing, unreadable or not positive." ""
    set failures [quad::failures $results]
    if {[llength $failures]} {
        lappend out "This run failed the mismatch limit at [llength $failures] points, which stay open:" ""
        foreach failure $failures {lappend out "- $failure"}
        lappend out ""
    } else {
        lappend out "This run met the mismatch limit at every corner of every cell." ""
    }
    lappend out "## Caveats" ""
    lappend out "The extracted netlist holds one set of wiring resistances and capacitances, which is used at every corner. The schematic has no wiring, so its Cds is only the small intrinsic term of the transistor model. The schematic devices use the kit's pre-layout estimates of overlap and fringe capacitance, and the extracted devices do not." ""
    set runs [expr {[llength $cells] * [llength $corners] / 4 * [llength $views]}]
    lappend out "The $runs ngspice runs ran one after another with one thread each and took $seconds s."

    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
}

proc quad::main {} {
    variable root

    set start [clock seconds]
    set results [quad::characterise]
    set seconds [expr {[clock seconds] - $start}]

    file mkdir [file join $root build quad]
    quad::write_csv $results [file join $root build quad results.csv]
    quad::write_doc $results [file join $root docs quad-characterisation.md] $seconds

    set failures [quad::failures $results]
    foreach failure $failures {puts "FAIL $failure"}
    puts "wrote docs/quad-characterisation.md and build/quad/results.csv in $seconds s"
    return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {quad::main} failed]} {
        puts stderr "characterise: $failed"
        exit 1
    }
    exit $failed
}
