package require json
source [file join [file dirname [file normalize [info script]]] lo.tcl]

namespace eval area {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # drawn cells of the block: cell, count, what it holds
    variable drawn {
        switch_quad_w20   4 "switch quad, two 20 um switches"
        inverter_chain_lo 4 "LO chain, one for each LO input"
        pulse_gate        4 "LO pulse gate, a NAND2 and an inverter for each phase"
        rppd_array_rb     1 "four gate bias resistors"
        rppd_array_rif    1 "four IF bias resistors"
        rppd_array_vb     1 "VB feed resistor"
        rppd_array_vbdrop 1 "VB drop resistor"
        cmim_array_cc     1 "four LO coupling caps"
        cmim_array_dc     1 "two RF DC-block caps"
        switch_quad_vb    1 "VB decoupling, a quad of 4 um gates on VB"
    }

    # the cell whose area per um of switch gate width prices the vb devices,
    # and its gate length in um
    variable device_cell switch_quad_w20
    variable device_length 0.13

    # drawn lo cells and their part of the sizing study's lo netlist, whose
    # gate widths check that price
    variable lo_cells {inverter_chain_lo chain pulse_gate pulse}

    # in um2
    variable target 10000
    variable limit 20000

    # guard ring round each quad, in um; the quad's row of four units is
    # about three times as long as it is tall
    variable ring_width 1.0
    variable ring_gap 1.0
    variable quad_aspect 3.0

    # lo shield beside each route, in um: a side wire and its gap on both sides
    variable shield_wire 0.5
    variable shield_gap 0.5

    # routing channels, as a share of the drawn cells and the vb devices
    variable routing_share 0.20

    variable pending_name release:miss:block_area
}

proc area::read_text {path} {
    if {![file isfile $path]} {error "no file $path"}
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# scan, because expr reads 010 as octal
proc area::decimal {text} {scan $text %f}

proc area::positive {text} {
    if {![mixer::is_number $text]} {return 0}
    set value [area::decimal $text]
    expr {$value > 0 && $value < Inf}
}

# every problem of the report at once, so that one run lists them all
proc area::read_report {path} {
    variable drawn
    variable device_cell
    variable lo_cells
    if {![file isfile $path]} {error "no signoff report $path: run `make signoff` first"}
    if {[catch {json::json2dict [area::read_text $path]} report]} {
        error "$path is not JSON: $report"
    }
    if {[catch {dict exists $report figures} found] || !$found} {
        error "$path has no figures section"
    }
    set figures [dict get $report figures]
    if {[catch {dict size $figures}]} {error "$path: figures is not a section of named figures"}
    set cells {}
    foreach {cell - -} $drawn {lappend cells $cell}
    set areas {}
    set problems {}
    foreach cell [lsort -unique [list {*}$cells $device_cell {*}[dict keys $lo_cells]]] {
        set name $cell.area_um2
        if {![dict exists $figures $name]} {
            lappend problems "$path has no figure $name"
        } elseif {![area::positive [dict get $figures $name]]} {
            lappend problems "$path: $name is '[dict get $figures $name]', not a positive number"
        } else {
            dict set areas $cell [area::decimal [dict get $figures $name]]
        }
    }
    if {[llength $problems]} {error [join $problems \n]}
    return $areas
}

# sizes are evaluated in a child interpreter, so that a second file read in the
# same process cannot inherit names from the first
proc area::read_sizes {path} {
    set child [interp create]
    try {
        if {[catch {interp eval $child [area::read_text $path]} message]} {
            error "cannot read sizes $path: $message"
        }
        set sizes {}
        foreach name [interp eval $child {info vars sizes::*}] {
            dict set sizes [namespace tail $name] [interp eval $child [list set $name]]
        }
    } finally {
        interp delete $child
    }
    if {![dict size $sizes]} {error "sizes $path sets no sizes::"}
    return $sizes
}

proc area::size {sizes path name} {
    if {![dict exists $sizes $name]} {error "sizes $path has no sizes::$name"}
    set value [dict get $sizes $name]
    if {![area::positive $value]} {error "sizes $path: sizes::$name is '$value', not a positive number"}
    area::decimal $value
}

# gate width of one chain and one pulse gate, summed over the fingers of the
# netlist that the sizing study simulates
proc area::lo_widths {sizes path} {
    if {![dict exists $sizes lo_logic]} {error "sizes $path has no sizes::lo_logic"}
    set logic [dict get $sizes lo_logic]
    if {![dict exists $lo::keys $logic]} {error "sizes $path: unknown pulse logic '$logic'"}
    set candidate [dict create logic $logic]
    foreach key [dict get $lo::keys $logic] {
        if {![dict exists $sizes lo_$key]} {error "sizes $path has no sizes::lo_$key"}
        dict set candidate $key [dict get $sizes lo_$key]
    }
    if {[dict exists $sizes lo_hold]} {dict set candidate hold [dict get $sizes lo_hold]}

    set saved $lo::finger
    set lo::finger [area::size $sizes $path lo_finger]
    try {
        set netlist [lo::netlist $candidate]
    } on error message {
        error "sizes $path: $message"
    } finally {
        set lo::finger $saved
    }

    set widths {chain 0.0 pulse 0.0}
    set counts {chain 0 pulse 0}
    set subckt ""
    foreach line [split $netlist \n] {
        if {[regexp {^\.subckt lo_(chain|pulse) } $line -> subckt]} continue
        if {[string match .ends* $line]} {
            set subckt ""
        } elseif {$subckt ne "" && [regexp {\ssg13_lv_[np]mos w=([0-9.]+)u\s} $line -> width]} {
            dict set widths $subckt [expr {[dict get $widths $subckt] + $width}]
        } elseif {[regexp {^x(chain|pulse)_\S+ } $line -> part]} {
            dict incr counts $part
        }
    }
    if {[dict get $counts chain] != 4 || [dict get $counts pulse] != 4} {
        error "the LO path netlist holds [dict get $counts chain] chains and [dict get $counts pulse] pulse gates, not four of each"
    }
    dict for {part width} $widths {
        if {$width <= 0} {error "no device width read from the LO path netlist's $part"}
    }
    return $widths
}

# switch gate width of the pricing cell, two switches of two units each
proc area::quad_gate_width {path} {
    variable device_cell
    set child [interp create]
    try {
        if {[catch {
            interp eval $child {namespace eval shelf {}}
            interp eval $child [area::read_text $path]
            interp eval $child {set shelf::library}
        } library]} {
            error "cannot read the cell library $path: $library"
        }
    } finally {
        interp delete $child
    }
    if {[catch {dict exists $library $device_cell} found] || !$found} {
        error "the cell library $path has no $device_cell"
    }
    set call [lrange [dict get $library $device_cell] 1 end]
    if {[llength $call] % 2 || ![dict exists $call w] || ![area::positive [dict get $call w]]} {
        error "the cell library $path gives $device_cell no unit width w"
    }
    expr {4 * [area::decimal [dict get $call w]]}
}

proc area::number {value} {format %.1f $value}

# the vb devices that are not drawn, with the size that holds the gate width
# of each: 1 and 2 are replicas with a diode, 3 is a divider without one and 4
# a replica whose drop is set by a mirror
proc area::vb_devices {sizes path} {
    set form [dict get [dict merge {vb_form ""} $sizes] vb_form]
    switch -- $form {
        1 - 2 {return {diode vb_wd}}
        3 {return {}}
        4 {return {diode vb_wd mirror vb_wm}}
    }
    error "sizes $path: sizes::vb_form is '$form', not 1, 2, 3 or 4"
}

proc area::vb_part {sizes path} {
    join [list VB [join [dict keys [area::vb_devices $sizes $path]] " and "]]
}

# gate width and area per um of gate width of the pricing quad and of each
# drawn lo cell
proc area::densities {areas sizes sizes_path library_path} {
    variable device_cell
    variable lo_cells
    set gate_width [area::quad_gate_width $library_path]
    set densities [dict create $device_cell \
        [list $gate_width [expr {[dict get $areas $device_cell] / $gate_width}]]]
    set widths [area::lo_widths $sizes $sizes_path]
    foreach {cell part} $lo_cells {
        set width [dict get $widths $part]
        dict set densities $cell [list $width [expr {[dict get $areas $cell] / $width}]]
    }
    return $densities
}

# rows of part, count, unit area, area and basis, drawn cells first; without
# densities the block has no vb devices
proc area::estimate {areas sizes sizes_path densities} {
    variable drawn
    variable device_cell
    variable ring_width
    variable ring_gap
    variable quad_aspect
    variable shield_wire
    variable shield_gap
    variable routing_share

    set rows {}
    set cells 0.0
    foreach {cell count what} $drawn {
        set unit [dict get $areas $cell]
        set cells [expr {$cells + $count * $unit}]
        lappend rows [list $cell $count $unit [expr {$count * $unit}] "$what, drawn ($cell.area_um2)"]
    }

    set devices 0.0
    if {[dict size $densities]} {
        lassign [dict get $densities $device_cell] gate_width per_um
        set width 0.0
        set parts {}
        foreach name [dict values [area::vb_devices $sizes $sizes_path]] {
            set size [area::size $sizes $sizes_path $name]
            set width [expr {$width + $size}]
            dict set parts $name [format %g $size]
        }
        set devices [expr {$width * $per_um}]
        set names [dict keys $parts]
        if {[dict size $parts] > 1} {
            set names [join [lmap {name size} $parts {string cat "$name $size"}] " and "]
        }
        lappend rows [list [area::vb_part $sizes $sizes_path] 1 $devices $devices \
            "[format %g $width] um of gate width ($names) at the [format %.2f $per_um] um2 per um of $device_cell ([area::number [dict get $areas $device_cell]] um2 for [format %g $gate_width] um of switch gate width)"]
    }

    # ring round each drawn switch quad, gap included
    set quad [dict get $areas $device_cell]
    set length [expr {sqrt($quad * $quad_aspect)}]
    set height [expr {sqrt($quad / $quad_aspect)}]
    set out [expr {2 * ($ring_gap + $ring_width)}]
    set unit [expr {($length + $out) * ($height + $out) - $quad}]
    lappend rows [list "p+ guard ring" 4 $unit [expr {4 * $unit}] \
        "a [format %g $ring_width] um ring at [format %g $ring_gap] um spacing round each switch quad, taken as its drawn area at a [format %g $quad_aspect] to 1 outline ([format %.1f $length] by [format %.1f $height] um)"]

    # the metal1 plane lies under the route and takes no area of its own
    set side [expr {sqrt($cells)}]
    set added [expr {2 * ($shield_wire + $shield_gap)}]
    set unit [expr {$side * $added}]
    lappend rows [list "grounded LO shield" 4 $unit [expr {4 * $unit}] \
        "a [format %g $shield_wire] um side wire at [format %g $shield_gap] um spacing on each side of a route as long as the side of a square of the drawn cells ([format %.1f $side] um)"]

    set unit [expr {$routing_share * ($cells + $devices)}]
    set covers "the [area::number $cells] um2 of drawn cells"
    if {[dict size $densities]} {
        append covers " and the [area::number $devices] um2 of the [area::vb_part $sizes $sizes_path]"
    }
    lappend rows [list "routing" 1 $unit $unit \
        "[format %g [expr {100 * $routing_share}]]% of $covers, about what a 4 um channel between neighbouring drawn cells takes at their present outlines"]
    return $rows
}

proc area::total {rows} {
    set total 0.0
    foreach row $rows {set total [expr {$total + [lindex $row 3]}]}
    return $total
}

# largest row, the first of equal ones
proc area::largest {rows} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 3] > [lindex $best 3]} {set best $row}
    }
    return $best
}

proc area::table {rows} {
    set lines [list "| Part | Count | Unit area (um2) | Area (um2) | Basis |" "|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row part count unit whole basis
        lappend lines "| $part | $count | [area::number $unit] | [area::number $whole] | $basis |"
    }
    join $lines \n
}

proc area::verdict {total largest} {
    variable target
    variable limit
    set share [format %.0f [expr {100 * [lindex $largest 3] / $total}]]
    set biggest "The largest part is [lindex $largest 0] at [area::number [lindex $largest 3]] um2, $share% of the estimate."
    if {$total <= $target} {
        return "The estimate of [area::number $total] um2 holds the target of $target um2 with [area::number [expr {$target - $total}]] um2 to spare. $biggest"
    }
    set against [expr {$total > $limit ? "and also exceeds the block's $limit um2 limit" : "but stays inside the block's $limit um2 limit"}]
    return "The estimate of [area::number $total] um2 misses the target of $target um2 by [area::number [expr {$total - $target}]] um2 $against. $biggest"
}

proc area::pending_line {total largest} {
    variable pending_name
    variable target
    variable limit
    set over [expr {$total > $limit ? ", over the $limit um2 limit as well" : ""}]
    format "%-37s %s" $pending_name \
        "estimated block area at most $target um2, the project's target: [area::number $total] um2$over (docs/area.md); largest part [lindex $largest 0] at [area::number [lindex $largest 3]] um2"
}

# how the vb devices are priced, and what the drawn lo cells say of that price
proc area::diode_text {sizes sizes_path sizes_name densities} {
    variable device_cell
    variable device_length
    variable lo_cells
    if {![dict size $densities]} {
        return "Every device of the block is drawn, because the VB network is a divider (vb_form 3 in $sizes_name) and has no diode."
    }
    set quad [lindex [dict get $densities $device_cell] 1]
    set rates {}
    set widths {}
    set denser 1
    foreach {cell -} $lo_cells {
        lassign [dict get $densities $cell] width per_um
        lappend rates "[format %.2f $per_um] um2 per um for $cell"
        lappend widths [format %.2f $width]
        if {$per_um >= $quad} {set denser 0}
    }
    set lo "The drawn LO cells take [join $rates { and }] ([join $widths { and }] um of gate width in the sizing study's LO netlist, sizing/lo.tcl)"

    # form 4 must give the gate length, a replica diode may
    set devices [area::vb_devices $sizes $sizes_path]
    set length ""
    if {[dict size $devices] > 1 || [dict exists $sizes vb_ld]} {
        set length [area::size $sizes $sizes_path vb_ld]
    }
    set price "at the area per um of gate width of the drawn $device_cell, [format %.2f $quad] um2 per um"
    if {[dict size $devices] > 1} {
        set text "The [area::vb_part $sizes $sizes_path] are the two devices that are not drawn yet. Both are estimated from their gate widths in $sizes_name $price."
        set long "Both are long-gate devices"
        set figure "their figure"
    } else {
        set text "The VB diode is the one device that is not drawn yet. It is estimated from its gate width in $sizes_name $price."
        set long "It is a long-gate device"
        set figure "its figure"
    }
    if {$length ne "" && $length > $device_length} {
        return "$text $lo. $long at vb_ld of [format %g $length] um, however, and that price is taken at the [format %g $device_length] um gate length of the switch, so $figure errs on the small side."
    }
    set verdict [expr {$denser ? "so the diode's figure errs on the large side" : "so the diode's figure may be low"}]
    return "$text $lo, $verdict."
}

proc area::document {command report_name sizes_path sizes_name sizes rows densities} {
    variable target
    variable limit
    set total [area::total $rows]
    return "Generated by `$command` in the repository root from $report_name and $sizes_name, do not edit.

# Block area

The block iq_mixer must fit in $limit um2. The project's own target is $target um2, half of that, so that the LO divider of the next release fits in the same block. Each drawn cell is counted at the area that signoff reports for its layout (the figure CELL.area_um2 of $report_name). The LO path is drawn as four inverter_chain_lo and four pulse_gate cells. The layout is not placed yet, so the guard rings, shields and routing are estimated from the drawn cells as their rows state.

[area::diode_text $sizes $sizes_path $sizes_name $densities]

[area::table $rows]

| Total (um2) | Target (um2) | Limit (um2) |
|---|---|---|
| [area::number $total] | $target | $limit |

[area::verdict $total [area::largest $rows]]
"
}

proc area::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix $root/
    if {[string first $prefix $path] == 0} {return [string range $path [string length $prefix] end]}
    return $path
}

# exit status: 0 within the target, 1 over it, 2 an estimate that could not be made
proc area::main {arguments} {
    variable root
    variable target
    set options [dict create \
        -report [file join $root build signoff shelf report.json] \
        -sizes [file join $root mixer sizes.tcl] \
        -library [file join $root cells library.tcl] \
        -output [file join $root docs area.md]]
    set command [list tclsh sizing/area.tcl]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![dict exists $options $word] || ![llength $arguments]} {
            puts "usage: area.tcl ?-report file? ?-sizes file? ?-library file? ?-output file?"
            return 2
        }
        set arguments [lassign $arguments value]
        dict set options $word $value
        if {$word ne "-output"} {lappend command $word $value}
    }
    set report_name [area::relative [dict get $options -report]]
    set sizes_name [area::relative [dict get $options -sizes]]

    if {[catch {
        set areas [area::read_report [dict get $options -report]]
        set sizes [area::read_sizes [dict get $options -sizes]]
        set densities {}
        if {[llength [area::vb_devices $sizes [dict get $options -sizes]]]} {
            set densities [area::densities $areas $sizes [dict get $options -sizes] [dict get $options -library]]
        }
        set rows [area::estimate $areas $sizes [dict get $options -sizes] $densities]
        set document [area::document [join $command] $report_name [dict get $options -sizes] $sizes_name \
            $sizes $rows $densities]
    } message]} {
        foreach line [split $message \n] {puts "cannot estimate: $line"}
        return 2
    }

    set total [area::total $rows]
    set largest [area::largest $rows]
    puts [area::table $rows]
    puts ""
    puts "total [area::number $total] um2, target $target um2"
    puts [area::verdict $total $largest]

    set output [dict get $options -output]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $document
    close $handle
    puts "wrote [area::relative $output]"

    if {$total > $target} {
        puts "for signoff/pending:"
        puts [area::pending_line $total $largest]
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {area::main $argv} status]} {
        puts "cannot estimate: $status"
        exit 2
    }
    exit $status
}
