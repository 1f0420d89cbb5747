source [file join [file dirname [file dirname [file normalize [info script]]]] study bench.tcl]
source [file join [file dirname [file normalize [info script]]] coupling.tcl]

namespace eval passives {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generators {rppd_array resistor cmim_array capacitor}
    variable corner tt

    # deviation limits in percent, against the formula and against the sizing
    variable limit 10
    variable size_limit 1

    # kit figures: rppd sheet in ohm per square, head in ohm um, width
    # offset in um, cmim area in fF/um2 and edge in fF/um
    # the rppd subckt widens the bar by 6 nm and its model card by 6 nm more,
    # so the simulated bar is 12 nm wider than drawn
    variable sheet 260
    variable head 35
    variable width_offset 0.012
    variable area_cap 1.5
    variable edge_cap 0.04

    # drive of the decks, in V and Hz
    variable step 0.1
    variable frequency 1e6
    variable rf 2.4e9

    # sizes of mixer/sizes.tcl that each block-size cell carries
    variable sized {
        rppd_array_rb     {rb resistance}
        rppd_array_rif    {rif resistance}
        rppd_array_vb     {vb_rw width vb_rl length}
        rppd_array_vbdrop {vb_rw width vb_r2 length}
        cmim_array_cc     {cc capacitance}
        cmim_array_dc     {cdc capacitance}
    }
    variable units {resistance ohm capacitance fF width um length um}

    # coupling limit in fF for every pair of groups of a cell
    variable coupling_limits {cmim_array_cc 2}

    # a coupling is held against its limit in steps of 1e-6 fF, because a sum
    # of capacitors that is exactly at the limit as written can read a few
    # 1e-16 fF over it
    variable coupling_resolution 1e-6

    # a cell whose group holds area_capacitance fF or more from the formula may
    # take at most area_limit times its MIM area; the plate floor packs the
    # units at mim_spacing um from MIM to MIM
    variable area_limit 2
    variable area_capacitance 200
    variable mim_spacing 1.8

    # magic's lambda in the ihp-sg13g2 tech, in um
    variable lambda 0.01

    variable figure_header {Cell Figure Extracted Formula {Deviation (%)} Result}
    variable size_header {Cell Quantity Sizing Cell {Deviation (%)} Result}
    variable series_header {Cell {C1 (fF)} {Series resistance (ohm)} Q}
    variable coupling_header {Cell Groups {Coupling (fF)} {Largest net pair} {Largest pair (fF)} {Limit (fF)} Result}
    variable area_header {Cell {Cell area (um2)} {MIM area (um2)} {Cell / MIM} {Plate floor (um2)} {Cell / floor} {Group C (fF)} Result}
}

proc passives::read_text {path} {
    if {![file isfile $path]} {error "no file $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# library and sizes are evaluated in a child interpreter, so a second file
# read in the same process cannot inherit names from the first
proc passives::load_library {path} {
    set child [interp create]
    try {
        interp eval $child {namespace eval shelf {}}
        interp eval $child [passives::read_text $path]
        if {![interp eval $child {info exists shelf::library}]} {error "$path sets no shelf::library"}
        set library [interp eval $child {set shelf::library}]
    } finally {
        interp delete $child
    }
    if {[catch {dict size $library}]} {error "$path: shelf::library is not a list of cells and calls"}
    return $library
}

# only the sizes of the cells checked are read, so that a run on some cells
# does not ask the sizes file for the others
proc passives::load_sizes {path cells} {
    variable sized
    set names {}
    foreach cell $cells {
        foreach {name -} [dict get $sized $cell] {
            if {$name ni $names} {lappend names $name}
        }
    }
    set child [interp create]
    try {
        interp eval $child [passives::read_text $path]
        set sizes {}
        foreach name $names {
            if {![interp eval $child [list info exists sizes::$name]]} {error "$path has no sizes::$name"}
            set value [interp eval $child [list set sizes::$name]]
            if {![mixer::is_number $value] || $value <= 0} {error "$path: sizes::$name is '$value', not a positive number"}
            dict set sizes $name [expr {double($value)}]
        }
    } finally {
        interp delete $child
    }
    return $sizes
}

# the call merged into the generator's defaults by its own parameter check
proc passives::parameters {call} {
    variable root
    variable generators
    set generator [lindex $call 0]
    if {![dict exists $generators $generator]} {error "generator $generator draws no passive array"}
    set child [interp create]
    try {
        interp eval $child [list source [file join $root cells $generator.tcl]]
        set defaults [dict get [interp eval $child {set shelf::defaults}] $generator]
        set parameters [interp eval $child [list shelf::parameters $generator $defaults [lrange $call 1 end]]]
    } finally {
        interp delete $child
    }

    if {$generator eq "rppd_array"} {
        set numbers {w l}
        set counts {count}
    } else {
        set numbers {unit}
        set counts {units groups}
    }
    foreach key $numbers {
        set value [dict get $parameters $key]
        if {![mixer::is_number $value] || $value <= 0} {error "$key '$value' is not a positive number"}
    }
    foreach key $counts {
        set value [dict get $parameters $key]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {error "$key '$value' is not a whole count"}
        dict set parameters $key [scan $value %d]
    }
    dict set parameters kind [dict get $generators $generator]
    return $parameters
}

proc passives::ports {parameters} {
    set ports {}
    if {[dict get $parameters kind] eq "resistor"} {
        for {set index 1} {$index <= [dict get $parameters count]} {incr index} {
            lappend ports R${index}A R${index}B
        }
        lappend ports VSS
    } else {
        for {set index 1} {$index <= [dict get $parameters groups]} {incr index} {
            lappend ports PLUS$index MINUS$index
        }
    }
    return $ports
}

# formula figures: the plain sheet figure in ohm and the area figure in fF
proc passives::formula {parameters} {
    variable sheet
    variable head
    variable area_cap
    dict with parameters {}
    if {$kind eq "resistor"} {
        return [expr {$sheet * double($l) / $w + 2.0 * $head / $w}]
    }
    expr {$area_cap * $units * double($unit) * $unit}
}

# figures of the kit's model formulas, as the sizing study used them
proc passives::model {parameters} {
    variable sheet
    variable head
    variable width_offset
    variable area_cap
    variable edge_cap
    dict with parameters {}
    if {$kind eq "resistor"} {
        return [expr {$sheet * double($l) / ($w + $width_offset) + 2.0 * $head / $w}]
    }
    expr {$units * ($area_cap * double($unit) * $unit + $edge_cap * 4 * $unit)}
}

# the subckt's ports, which must be exactly the ports the call gives
proc passives::netlist_ports {path cell expected} {
    set text [passives::read_text $path]
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            if {[llength $found]} {error "$path defines $cell twice"}
            set found [list [lrange $fields 2 end]]
        }
    }
    if {![llength $found]} {error "$path has no subckt $cell"}
    set ports [lindex $found 0]
    foreach port $ports {
        if {[string first = $port] >= 0} {error "$path: subckt $cell takes parameters ($port)"}
    }
    foreach port $expected {
        if {$port ni $ports} {error "$path: subckt $cell lacks port $port"}
    }
    foreach port $ports {
        if {$port ni $expected} {error "$path: subckt $cell has port $port, which the call does not give"}
    }
    if {[llength $ports] != [llength [lsort -unique $ports]]} {error "$path: subckt $cell repeats a port"}
    return $ports
}

# deck for resistor 1 or group 1: the driven port on its own node, every
# other port at ground
# a group's capacitance is read from the current into MINUS1, so that its
# plates' capacitance to other nets and to the substrate stays out of it,
# and its series resistance from the impedance at PLUS1 at 2.4 GHz
proc passives::deck {kind cell netlist ports} {
    variable corner
    variable step
    variable frequency
    variable rf
    if {$kind eq "resistor"} {
        set title "resistance of resistor 1 of $cell"
        set nodes [lmap port $ports {expr {$port eq "R1A" ? "drive" : "0"}}]
    } else {
        set title "capacitance of group 1 of $cell"
        set nodes [lmap port $ports {
            switch $port {PLUS1 {string cat drive} MINUS1 {string cat sense} default {string cat 0}}
        }]
    }

    set header [corners::header $corner]
    # corners.tcl names no capacitor section, and tt takes the typical one
    if {$kind eq "capacitor"} {set header [linsert $header end-1 ".lib cornerCAP.lib cap_typ"]}
    set lines [list $title {*}$header]
    lappend lines ".include [file normalize $netlist]" "" "xdut [join $nodes] $cell"
    if {$kind eq "resistor"} {
        lappend lines "vdrive drive 0 dc $step" "" .control "set num_threads=1" op \
            "let resistance_ohm = $step / -i(vdrive)" "print resistance_ohm"
    } else {
        lappend lines "vdrive drive 0 dc 0 ac 1" "vsense sense 0 dc 0" "" .control "set num_threads=1" \
            "ac lin 1 $frequency $frequency" \
            "let capacitance_f = real(imag(i(vsense)) / (2 * pi * $frequency))" \
            "print capacitance_f" \
            "ac lin 1 $rf $rf" \
            "let series_ohm = real(-1 / i(vdrive))" \
            "print series_ohm"
    }
    lappend lines {echo "passives end"} .endc "" .end
    return "[join $lines \n]\n"
}

# the figure of one run, strictly: once, as a number, before the end line
proc passives::parse {text kind} {
    passives::parse_figure $text [expr {$kind eq "resistor" ? "resistance_ohm" : "capacitance_f"}]
}

proc passives::parse_figure {text name} {
    set found [bench::printed $text "passives end" [list $name]]
    if {![dict exists $found $name]} {error "no $name"}
    dict get $found $name
}

# the figures of one cell, from a deck run in folder: figure in ohm or fF,
# and for a capacitor its series resistance in ohm
proc passives::run {kind cell netlist expected folder} {
    if {![file isfile $netlist]} {error "no netlist $netlist"}
    set ports [passives::netlist_ports $netlist $cell $expected]
    bench::prepare $folder [passives::deck $kind $cell $netlist $ports]
    set command {cd "$0" && exec ngspice -b bench.sp > run.log 2>&1}
    set log [file join $folder run.log]
    if {[catch {exec sh -c $command $folder}]} {
        set reason "no output"
        if {[file isfile $log]} {
            set reason [lindex [lsearch -all -inline -regexp [split [passives::read_text $log] \n] {(?i)\merror}] 0]
        }
        error "ngspice failed in $folder: $reason"
    }
    set text [passives::read_text $log]
    set value [passives::parse $text $kind]
    if {$kind eq "resistor"} {return [list figure $value]}
    list figure [expr {1e15 * $value}] series [passives::parse_figure $text series_ohm]
}

proc passives::measure {kind cell netlist expected folder} {
    dict get [passives::run $kind $cell $netlist $expected $folder] figure
}

# coupling rows of one cap array, and whether a pair is over the cell's limit
proc passives::coupling_rows {cell netlist groups} {
    variable coupling_limits
    variable coupling_resolution
    set found [coupling::read_netlist $netlist $groups]
    if {[dict get $found cell] ne $cell} {error "$netlist defines [dict get $found cell], not $cell"}
    set limit [expr {[dict exists $coupling_limits $cell] ? [dict get $coupling_limits $cell] : ""}]
    set steps [expr {round(1.0 / $coupling_resolution)}]
    set rows {}
    set failed 0
    dict for {pair figures} [dict get $found pairs] {
        set total [dict get $figures total]
        lassign [coupling::largest [dict get $figures parts]] name most
        if {$limit eq ""} {
            set verdict -
        } elseif {round($total * $steps) <= round($limit * $steps)} {
            set verdict pass
        } else {
            set verdict fail
            set failed 1
        }
        lappend rows [list $cell [join $pair " and "] [format %.3f $total] $name [format %.3f $most] \
            [expr {$limit eq "" ? "none" : $limit}] $verdict]
    }
    list $rows $failed
}

# bounding box of the paint of a flat magic layout, in um2
proc passives::cell_area {path} {
    variable lambda
    set lines [split [passives::read_text $path] \n]
    if {[lindex $lines 0] ne "magic"} {error "$path is not a magic layout"}
    set tech ""
    set scale 1.0
    set layer ""
    set box {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            "" - magic - timestamp - rlabel - flabel - port - string {}
            tech {set tech [lindex $fields 1]}
            magscale {
                lassign [lrange $fields 1 end] numerator denominator
                if {[llength $fields] != 3 || ![regexp {^[1-9][0-9]*$} $numerator] || ![regexp {^[1-9][0-9]*$} $denominator]} {
                    error "$path line $number: cannot read '$line'"
                }
                set scale [expr {double($numerator) / $denominator}]
            }
            << {
                set layer [lindex $fields 1]
                if {$layer eq "end"} {set ended 1}
            }
            rect - tri {
                # drc areas and errors are no part of the cell
                if {$layer eq "checkpaint" || [string match error_* $layer]} continue
                set corners [lrange $fields 1 4]
                if {[llength $fields] < 5 || [llength [lsearch -all -regexp -not $corners {^-?[0-9]+$}]]} {
                    error "$path line $number: cannot read '$line'"
                }
                lassign $corners x1 y1 x2 y2
                if {![llength $box]} {set box $corners}
                lassign $box left bottom right top
                set box [list [expr {min($left, $x1, $x2)}] [expr {min($bottom, $y1, $y2)}] \
                    [expr {max($right, $x1, $x2)}] [expr {max($top, $y1, $y2)}]]
            }
            use {error "$path line $number: the layout holds subcells, which are not read"}
            default {error "$path line $number: cannot read '$line'"}
        }
    }
    if {$tech ne "ihp-sg13g2"} {error "$path is drawn in tech '$tech', not ihp-sg13g2"}
    if {!$ended} {error "$path has no end line, the file is cut short"}
    if {![llength $box]} {error "$path holds no paint"}
    lassign $box left bottom right top
    set step [expr {$lambda * $scale}]
    expr {($right - $left) * $step * ($top - $bottom) * $step}
}

# area row of one cap array, and whether it is over the area limit
proc passives::area_row {cell parameters layout} {
    variable area_limit
    variable area_capacitance
    variable mim_spacing
    dict with parameters {}
    set area [passives::cell_area $layout]
    set plates [expr {$units * $groups}]
    set mim [expr {$plates * double($unit) * $unit}]
    set floor [expr {$plates * ($unit + $mim_spacing) ** 2}]
    set capacitance [passives::formula $parameters]
    set failed 0
    # the margin of 1e-9 keeps an area exactly at the limit from failing on
    # rounding of the products in um2
    if {$capacitance < $area_capacitance} {
        set verdict -
    } elseif {$area <= $area_limit * $mim * (1 + 1e-9)} {
        set verdict pass
    } else {
        set verdict fail
        set failed 1
    }
    set row [list $cell [format %.2f $area] [format %.2f $mim] [format %.3f [expr {$area / $mim}]] \
        [format %.2f $floor] [format %.3f [expr {$area / $floor}]] [format %.2f $capacitance] $verdict]
    list $row $failed
}

proc passives::deviation {value reference} {
    expr {100.0 * ($value - $reference) / $reference}
}

# a deviation that rounds to zero is printed without a sign
proc passives::percent {deviation} {
    set text [format %+.2f $deviation]
    if {$text in {+0.00 -0.00}} {return 0.00}
    return $text
}

proc passives::markdown {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {lappend lines "| [join $row { | }] |"}
    join $lines \n
}

proc passives::report {path command figures sizes series couplings areas} {
    variable step
    variable frequency
    variable rf
    variable limit
    variable size_limit
    variable sheet
    variable head
    variable area_cap
    variable edge_cap
    variable width_offset
    variable coupling_limits
    variable area_limit
    variable area_capacitance
    variable mim_spacing
    set limited [join [lmap {cell most} $coupling_limits {string cat "`$cell` ($most fF)"}] ", "]
    set text "Generated by `$command` in the repository root, do not edit.

# Passive arrays against the formulas

The rppd and cmim arrays of `cells/library.tcl` are simulated at tt, each from its RC-extracted netlist in `build/extracted`, one ngspice deck a cell in `build/passives`. Resistor 1 is measured with a DC source of $step V from R1A to R1B. Group 1 is measured with an AC source of 1 V at [format %g [expr {$frequency / 1e6}]] MHz on PLUS1, and C is the imaginary part of the current into MINUS1 over 2 pi f. Every other port is held at 0 V. The resistance therefore contains the wiring resistance of the two ports, and the capacitance contains the wiring capacitance between PLUS1 and MINUS1 but not that of either plate to other nets or to the substrate.

A bar of length l and width w (in um) is expected at $sheet l / w + 2 x $head / w ohm, from the sheet resistance of $sheet ohm per square and a head of $head ohm um at each end. A group of units of side s is expected at $area_cap fF/um2 times its area. A cell fails when its figure lies more than $limit % from the formula.

[passives::markdown $passives::figure_header $figures]

## Block sizes

The block-size cells must hold the sizes of `mixer/sizes.tcl` within $size_limit %. Resistances and capacitances are taken from the kit's model formulas, $sheet l / (w + $width_offset) + 2 x $head / w ohm for a bar and $area_cap s^2 + $edge_cap x 4 s fF for a unit. The vb feed and drop bars are compared by their width and length.

[passives::markdown $passives::size_header $sizes]

## Series resistance

The series resistance of group 1 is the real part of the impedance at PLUS1 at [format %g [expr {$rf / 1e9}]] GHz, with every other port at 0 V, and Q is 1 / (2 pi f C R). It is the wiring and via resistance of both plates, which the track width of the generator sets. No limit applies to it.

[passives::markdown $passives::series_header $series]

## Coupling between groups

Group i of a cmim array holds the nets PLUSi and MINUSi. Every node of the extracted netlist belongs to the port named before its first double underscore, or to the substrate, and the coupling of two groups is the sum of every capacitor between a net of one and a net of the other. The largest net pair is the one of the four (PLUS or MINUS of one group to PLUS or MINUS of the other) that carries most of it. A node on neither, a line that cannot be read or a netlist without capacitors stops the check. Every pair of groups must stay at or below the limit of its cell, $limited, and a pair over it fails the check. The other cells have no limit.

[passives::markdown $passives::coupling_header $couplings]

## Cell area

The cell area is the bounding box of the paint in `build/mag`, which is the figure that signoff reports as CELL.area_um2 for these cells. The MIM area of n units of side s in g groups is n g s^2, and the plate floor n g (s + $mim_spacing)^2 is the area that the units alone take at the minimum spacing of $mim_spacing um from MIM to MIM. A cell whose group capacitance from the formula above is $area_capacitance fF or more must take at most $area_limit times its MIM area, and a larger cell fails the check. Smaller cells are listed without a limit.

[passives::markdown $passives::area_header $areas]
"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}


# exit status: 0 every figure within its limit, 1 a figure outside, 2 a check
# that could not run
proc passives::main {arguments} {
    variable root
    variable sized
    variable units
    variable limit
    variable size_limit

    set options [dict create -library [file join $root cells library.tcl] \
        -sizes [file join $root mixer sizes.tcl] \
        -netlists [file join $root build extracted] \
        -layouts [file join $root build mag] \
        -build [file join $root build passives] \
        -report ""]
    set command [list tclsh benches/passives/check.tcl]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || ![llength $arguments]} {
                puts "usage: check.tcl ?-library file? ?-sizes file? ?-netlists folder? ?-layouts folder? ?-build folder? ?-report file? ?cell ...?"
                return 2
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
            lappend command $word $value
        } else {
            lappend cells $word
            lappend command $word
        }
    }
    set report [dict get $options -report]
    if {$report eq "" && ![llength $cells]} {set report [file join $root docs passives.md]}

    set problems {}
    set failed 0
    set figures {}
    set size_rows {}
    set series_rows {}
    set coupling_rows {}
    set area_rows {}

    # cells and their calls
    if {[catch {passives::load_library [dict get $options -library]} library]} {
        puts "cannot run: $library"
        return 2
    }
    set whole [expr {![llength $cells]}]
    if {$whole} {
        dict for {cell call} $library {
            if {[lindex $call 0] in {rppd_array cmim_array}} {lappend cells $cell}
        }
        if {![llength $cells]} {lappend problems "the library has no passive array"}
    }
    set calls {}
    foreach cell $cells {
        if {![dict exists $library $cell]} {
            lappend problems "$cell: not in [dict get $options -library]"
        } elseif {[catch {passives::parameters [dict get $library $cell]} parameters]} {
            lappend problems "$cell: $parameters"
        } else {
            dict set calls $cell $parameters
        }
    }

    # extracted figures against the formulas
    dict for {cell parameters} $calls {
        set kind [dict get $parameters kind]
        set netlist [file join [dict get $options -netlists] $cell.spice]
        set folder [file join [dict get $options -build] $cell]
        set label [expr {$kind eq "resistor" ? "R1 (ohm)" : "C1 (fF)"}]
        set formula [passives::formula $parameters]
        if {[catch {passives::run $kind $cell $netlist [passives::ports $parameters] $folder} run]} {
            lappend problems "$cell: $run"
            continue
        }
        set value [dict get $run figure]
        if {$kind eq "capacitor"} {
            set series [dict get $run series]
            set quality [expr {1.0 / (2 * acos(-1) * $passives::rf * $value * 1e-15 * $series)}]
            lappend series_rows [list $cell [format %.2f $value] [format %.2f $series] [format %.1f $quality]]
        }
        set deviation [passives::deviation $value $formula]
        set pass [expr {abs($deviation) <= $limit}]
        if {!$pass} {set failed 1}
        lappend figures [list $cell $label [format %.2f $value] [format %.2f $formula] \
            [passives::percent $deviation] [expr {$pass ? "pass" : "fail"}]]
    }

    # coupling and area of the cap arrays
    # a missing netlist is already listed by the simulation above
    dict for {cell parameters} $calls {
        if {[dict get $parameters kind] ne "capacitor"} continue
        set netlist [file join [dict get $options -netlists] $cell.spice]
        if {[file isfile $netlist]} {
            if {[catch {passives::coupling_rows $cell $netlist [dict get $parameters groups]} found]} {
                lappend problems "$cell: $found"
            } else {
                lappend coupling_rows {*}[lindex $found 0]
                if {[lindex $found 1]} {set failed 1}
            }
        }
        set layout [file join [dict get $options -layouts] $cell.mag]
        if {![file isfile $layout]} {
            lappend problems "$cell: no layout $layout"
        } elseif {[catch {passives::area_row $cell $parameters $layout} found]} {
            lappend problems "$cell: $found"
        } else {
            lappend area_rows [lindex $found 0]
            if {[lindex $found 1]} {set failed 1}
        }
    }

    # block sizes against the sizing study
    set sized_cells {}
    foreach cell [dict keys $sized] {
        if {[dict exists $calls $cell]} {
            lappend sized_cells $cell
        } elseif {$whole && ![dict exists $library $cell]} {
            lappend problems "$cell: not in [dict get $options -library], so its sizes are not checked"
        }
    }
    if {[llength $sized_cells] && [catch {passives::load_sizes [dict get $options -sizes] $sized_cells} sizes]} {
        lappend problems "sizes: $sizes"
        set sized_cells {}
    }
    foreach cell $sized_cells {
        set parameters [dict get $calls $cell]
        foreach {name quantity} [dict get $sized $cell] {
            switch $quantity {
                width {set value [dict get $parameters w]}
                length {set value [dict get $parameters l]}
                default {set value [passives::model $parameters]}
            }
            set target [dict get $sizes $name]
            set deviation [passives::deviation $value $target]
            set pass [expr {abs($deviation) <= $size_limit}]
            if {!$pass} {set failed 1}
            lappend size_rows [list $cell "$name ([dict get $units $quantity])" [format %.6g $target] \
                [format %.2f $value] [passives::percent $deviation] [expr {$pass ? "pass" : "fail"}]]
        }
    }

    # tables, then whatever could not run
    puts [passives::markdown $passives::figure_header $figures]
    puts ""
    puts [passives::markdown $passives::size_header $size_rows]
    puts ""
    puts [passives::markdown $passives::series_header $series_rows]
    puts ""
    puts [passives::markdown $passives::coupling_header $coupling_rows]
    puts ""
    puts [passives::markdown $passives::area_header $area_rows]
    foreach problem $problems {puts "cannot run: $problem"}
    if {[llength $problems]} {return 2}
    if {$report ne ""} {
        passives::report $report [join $command] $figures $size_rows $series_rows $coupling_rows $area_rows
    }
    return $failed
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {passives::main $argv} status]} {
        puts "cannot run: $status"
        exit 2
    }
    exit $status
}
