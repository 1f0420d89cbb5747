#!/usr/bin/env tclsh
# tclsh benches/layout/shield.tcl, after make build/extracted/lo_shield.spice

namespace eval shield {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable command "tclsh benches/layout/shield.tcl"
    variable limit 0.25
}

proc shield::read_text {path} {
    if {![file readable $path]} {error "shield: cannot read $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a SPICE value with its scale suffix, in farads or ohms
proc shield::value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $word -> number suffix]} {
        error "shield: '$word' is not a SPICE value"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# total capacitance in farads between nets first and second of a netlist
# every capacitor line must parse, and at least one must join the two nets,
# unless missing is zero, where both nets must still have a capacitor
proc shield::capacitance {path first second {missing error}} {
    set total 0.0
    set found 0
    set cards 0
    set seen {}
    foreach line [split [shield::read_text $path] \n] {
        set line [string trim $line]
        if {![regexp -nocase {^c} $line]} continue
        incr cards
        if {![string is list $line] || [llength $line] < 4} {error "shield: unparsed capacitor in $path: $line"}
        lassign $line name a b word
        set farads [shield::value $word]
        lappend seen $a $b
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $farads}]
            incr found
        }
    }
    if {!$cards} {error "shield: $path holds no capacitor"}
    if {!$found && ($missing ne "zero" || $first ni $seen || $second ni $seen)} {
        error "shield: $path holds no capacitor between $first and $second"
    }
    return $total
}

# ratio of extracted to estimate less one, and whether it is within limit
proc shield::compare {extracted estimate limit} {
    if {![string is double -strict $extracted] || ![string is double -strict $estimate] || $estimate <= 0} {
        error "shield: cannot compare '$extracted' with '$estimate'"
    }
    set error [expr {$extracted / $estimate - 1.0}]
    return [list $error [expr {abs($error) <= $limit + 1e-12}]]
}

# one value of a line of the kit's Magic extraction rules, the first style's
proc shield::kit_rule {text pattern} {
    if {![regexp -line $pattern $text -> value]} {error "shield: no line '$pattern' in the kit's extraction rules"}
    return $value
}

# capacitance per um of route to the shield, and resistance per um
# plate: the route's width over the plane
# side wires: the sidewall term to each side wire at the spacing, which the
# kit gives as cap / (spacing + offset)
# the route's own fringe down to the plane is left out, because the side
# wires at the spacing take most of it
proc shield::estimate {rules width spacing} {
    set text [shield::read_text $rules]
    set plate [shield::kit_rule $text {^\s*defaultoverlap\s+allm2\s+metal2\s+allm1\s+metal1\s+(\S+)}]
    lassign [regexp -inline -line {^\s*defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)} $text] - side offset
    if {$side eq ""} {error "shield: no metal2 sidewall line in the kit's extraction rules"}
    set sheet [shield::kit_rule $text {^\s*resist\s+\(allm2\)/metal2\s+(\S+)}]
    set farads [expr {($plate * $width + 2.0 * $side / ($spacing + $offset)) * 1e-18}]
    return [dict create plate_aF $plate side_aF $side offset_um $offset sheet_mohm $sheet \
                farads_per_um $farads ohms_per_um [expr {$sheet * 1e-3 / $width}]]
}

# extract one test layout with Magic and return the netlist's path
proc shield::extract_case {script folder} {
    variable root
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set cell [file rootname [file tail $script]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $magicrc << [join [list \
            "set root [list $root]" \
            "source [list $script]" \
            "select top cell" \
            "extract all" \
            "ext2spice cthresh 0" \
            "ext2spice -o $cell.spice" \
            "quit -noprompt"] \n] > [file join $folder $cell.log] 2>@1
    } finally {
        cd $here
    }
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {error "shield: magic wrote no netlist for $cell, see $folder/$cell.log"}
    return $netlist
}

proc shield::main {} {
    variable root
    variable command
    variable limit
    namespace eval ::shelf {}
    uplevel #0 [list source [file join $root cells library.tcl]]
    uplevel #0 [list source [file join $root cells lo_shield.tcl]]
    set call [dict get $::shelf::library lo_shield]
    set p [dict merge [dict get $::shelf::defaults lo_shield] [lrange $call 1 end]]
    dict with p {}
    if {$layer ne "Metal2" || $plane ne "Metal1"} {error "shield: the estimate knows Metal2 over Metal1 only, not $layer over $plane"}
    set length 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }

    # extracted and hand figures per um
    set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    set netlist [file join $root build extracted lo_shield.spice]
    set extracted [expr {[shield::capacitance $netlist LO VSS] / $length}]
    set hand [shield::estimate $rules $width $spacing]
    lassign [shield::compare $extracted [dict get $hand farads_per_um] $limit] error within

    # victim coupling with and without the shield
    set folder [file join $root build shield_victim]
    file delete -force $folder
    set coupling {}
    foreach case {victim_bare victim_shielded} {
        set script [file join $root tests cases shield $case.tcl]
        dict set coupling $case [shield::capacitance [shield::extract_case $script $folder] LO VICTIM zero]
    }

    set fF [list apply {{farads} {format %.3f [expr {$farads * 1e15}]}}]
    set lines [list \
        "# Grounded LO shield" \
        "" \
        "This report is generated by `$command` from build/extracted/lo_shield.spice and two test layouts in tests/cases/shield/." \
        "" \
        "## Capacitance and resistance per um" \
        "" \
        "The cell lo_shield is a [format %g $length] um $layer route, [format %g $width] um wide, over a $plane plane, with [format %g $side] um side wires at [format %g $spacing] um. The route's capacitance to VSS is read from the netlist that signoff extracts. The hand estimate is the plate under the route plus the sidewall term to each side wire, taken from the kit's Magic extraction rules (\$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, first style): $layer over $plane [dict get $hand plate_aF] aF/um2, and a $layer sidewall of [dict get $hand side_aF] aF um/um divided by the spacing plus [dict get $hand offset_um] um." \
        "" \
        "| figure | value |" \
        "|---|---|" \
        "| extracted capacitance to VSS | [format %.4f [expr {$extracted * 1e15}]] fF/um |" \
        "| hand estimate | [format %.4f [expr {[dict get $hand farads_per_um] * 1e15}]] fF/um |" \
        "| extracted against estimate | [format %+.1f [expr {$error * 100}]]% (limit [format %g [expr {$limit * 100}]]%) |" \
        "| route resistance, kit sheet resistance [dict get $hand sheet_mohm] mohm/sq over the width | [format %.4f [dict get $hand ohms_per_um]] ohm/um |" \
        "" \
        "The extracted netlist holds no resistor, because signoff runs Magic's resistance extraction only for cells with a device, so the resistance is the kit's typical sheet resistance over the route's width." \
        "" \
        "## Coupling to a neighbouring wire" \
        "" \
        "A 0.5 um Metal2 victim wire runs 2 um beside the route for its whole 50 um, once beside a bare route (victim_bare.tcl) and once beside the shielded route (victim_shielded.tcl). Magic extracts both layouts with `ext2spice cthresh 0`. Magic couples a wire's side only to the nearest wire on each side, so beside the shielded route it finds the side wire and no capacitance to the victim, which is counted as zero." \
        "" \
        "| layout | LO to victim |" \
        "|---|---|" \
        "| bare route | [{*}$fF [dict get $coupling victim_bare]] fF |" \
        "| shielded route | [{*}$fF [dict get $coupling victim_shielded]] fF |" \
        ""]
    set handle [open [file join $root docs lo-shield.md] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts [format "capacitance %.4f fF/um against %.4f fF/um (%+.1f%%), resistance %.4f ohm/um, victim %s fF bare, %s fF shielded" \
        [expr {$extracted * 1e15}] [expr {[dict get $hand farads_per_um] * 1e15}] [expr {$error * 100}] \
        [dict get $hand ohms_per_um] [{*}$fF [dict get $coupling victim_bare]] [{*}$fF [dict get $coupling victim_shielded]]]
    if {!$within} {
        puts "extracted capacitance is outside the [format %g [expr {$limit * 100}]]% of the estimate"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
    set ::env(PDK) ihp-sg13g2
    shield::main
}
