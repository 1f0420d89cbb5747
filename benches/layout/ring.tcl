source [file join [file dirname [file dirname [file normalize [info script]]]] study bench.tcl]

namespace eval ring {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cells {guard_ring guard_ring_quad guard_ring_min}
    variable limit 25

    # metal1 sheet in ohm per square, from resist (allm1)/metal1 110 (in
    # milliohm) of the kit's magic extract tech, which the itf's RPSQ=0.110
    # for Metal1 repeats; contact 17 ohm and Activ 1 ohm per square from
    # ContIntActiv RPV=17.0 and Activ RPSQ=1 of the itf
    variable metal_sheet 0.110
    variable contact 17.0
    variable activ_sheet 1.0

    # the cut copy opens the right side over this length, or over half the
    # inner height where that is less, in um
    variable gap 1.0
    variable end "ring done"
}

# inner rectangle and ring width of a library cell, in um
proc ring::geometry {cell} {
    set call [dict get $shelf::library $cell]
    set p [dict merge [dict get $shelf::defaults guard_ring] [lrange $call 1 end]]
    dict with p {}
    if {$around eq "none"} {
        set inner [list [expr {-$w / 2.0}] [expr {-$h / 2.0}] [expr {$w / 2.0}] [expr {$h / 2.0}]]
    } else {
        lassign [shelf::gds_outline ring $around] x1 y1 x2 y2
        set inner [list [expr {$x1 - $space}] [expr {$y1 - $space}] [expr {$x2 + $space}] [expr {$y2 + $space}]]
    }
    return [list $inner $ring]
}

proc ring::gap {inner} {
    variable gap
    lassign $inner x1 y1 x2 y2
    return [expr {min($gap, round(($y2 - $y1) / 2.0 / 0.01) * 0.01)}]
}

# the loop by hand: the metal1 strap along its centre line, less the gap
proc ring::hand {inner ring} {
    variable metal_sheet
    set gap [ring::gap $inner]
    lassign $inner x1 y1 x2 y2
    set loop [expr {2 * ($x2 - $x1 + $ring) + 2 * ($y2 - $y1 + $ring) - $gap}]
    return [expr {$metal_sheet * $loop / $ring}]
}

# magic draws the ring's metal1 alone, cut at the middle of its right side
# with labels A above and B below the cut, and extracts it with resistance
# only A is made a port, because magic crashed in ext2spice with two ports on
# one net; extresist still writes the network between both labels to the
# .res.ext file, which the deck reads
proc ring::magic_script {cell folder inner ring} {
    set gap [ring::gap $inner]
    lassign $inner x1 y1 x2 y2
    set outer [list [expr {$x1 - $ring}] [expr {$y1 - $ring}] [expr {$x2 + $ring}] [expr {$y2 + $ring}]]
    lassign $outer ox1 oy1 ox2 oy2
    set middle [expr {($y1 + $y2) / 2.0}]
    set low [expr {$middle - $gap / 2.0}]
    set high [expr {$middle + $gap / 2.0}]
    return [join [list \
        "source [list [file join $ring::root cells common.tcl]]" \
        "cd [list $folder]" \
        "load ${cell}_cut" \
        "shelf::rect metal1 $ox1 $oy1 $ox2 $y1" \
        "shelf::rect metal1 $ox1 $y2 $ox2 $oy2" \
        "shelf::rect metal1 $ox1 $y1 $x1 $y2" \
        "shelf::rect metal1 $x2 $y1 $ox2 $low" \
        "shelf::rect metal1 $x2 $high $ox2 $y2" \
        "shelf::pin A metal1 $x2 $high $ox2 [expr {$high + 0.1}] 1" \
        "shelf::area $x2 [expr {$low - 0.1}] $ox2 $low" \
        "label B c metal1" \
        "select top cell" \
        "extract do local" \
        "extract all" \
        "extresist threshold 0" \
        "extresist tolerance 1e-6" \
        "extresist all" \
        "quit -noprompt"] \n]
}

# the ngspice deck of the extracted network, driving 1 mA into A and
# holding B at ground
proc ring::deck {cell network} {
    variable end
    if {[catch {open $network} handle]} {error "no resistance extraction $network"}
    set text [read $handle]
    close $handle
    set elements {}
    set nodes {}
    foreach line [split $text \n] {
        if {![string match resist* $line]} continue
        if {![regexp {^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)$} [string trim $line] -> first second value]
                || ![string is double -strict $value] || $value <= 0} {
            error "$network: cannot read '$line'"
        }
        set index [llength $elements]
        lappend elements "r$index [ring::node $first] [ring::node $second] $value"
        lappend nodes $first $second
    }
    foreach label {A B} {
        if {$label ni $nodes} {error "$network has no resistor at $label"}
    }
    return [join [list \
        "* loop resistance of the metal1 strap of $cell, cut copy" \
        {*}$elements \
        "vb n_B 0 0" \
        "ia 0 n_A dc 1m" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let resistance = v(n_A) / 1m" \
        "print resistance" \
        "echo $end" \
        ".endc" \
        ".end"] \n]
}

proc ring::node {name} {
    return n_[regsub -all {[^A-Za-z0-9_]} $name _]
}

# the resistance that one run printed, in ohm
proc ring::read_resistance {log} {
    variable end
    if {[catch {open $log} handle]} {error "no ngspice log $log"}
    set text [read $handle]
    close $handle
    set figures [bench::printed $text $end resistance]
    if {![dict exists $figures resistance]} {error "$log gives no resistance"}
    set value [dict get $figures resistance]
    if {$value <= 0} {error "$log gives a resistance of $value ohm"}
    return $value
}

# deviation of the extraction from the hand figure in percent, and whether
# it is within the limit
proc ring::compare {extracted hand} {
    variable limit
    foreach value [list $extracted $hand] {
        if {![string is double -strict $value] || $value <= 0} {error "resistance '$value' is not above zero"}
    }
    set deviation [expr {100.0 * ($extracted - $hand) / $hand}]
    return [list $deviation [expr {abs($deviation) <= $limit}]]
}

proc ring::run {} {
    variable root
    variable cells
    variable limit
    variable metal_sheet
    variable contact
    variable activ_sheet
    variable gap
    namespace eval ::shelf {}
    source [file join $root cells guard_ring.tcl]
    source [file join $root cells library.tcl]
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # cut copies, extracted one at a time
    set runs {}
    set rows {}
    foreach cell $cells {
        lassign [ring::geometry $cell] inner width
        set folder [file join $root build ring $cell]
        file delete -force $folder
        file mkdir $folder
        exec magic -dnull -noconsole -rcfile $magicrc << [ring::magic_script $cell $folder $inner $width] \
            > [file join $folder magic.log] 2>@1
        set deck [ring::deck $cell [file join $folder ${cell}_cut.res.ext]]
        lappend runs [file join $folder run] $deck
        dict set rows $cell [list $inner $width]
    }

    bench::simulate_all $runs 3

    # report
    set lines {}
    set failed {}
    foreach cell $cells {
        lassign [dict get $rows $cell] inner width
        lassign $inner x1 y1 x2 y2
        set hand [ring::hand $inner $width]
        set extracted [ring::read_resistance [file join $root build ring $cell run run.log]]
        lassign [ring::compare $extracted $hand] deviation within
        if {!$within} {lappend failed $cell}
        lappend lines [format "| %s | %.2f x %.2f | %.3f | %.3f | %.3f | %+.1f%% |" $cell \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] $width $hand $extracted $deviation]
    }
    ring::write [file join $root docs guard-ring.md] $lines
    if {[llength $failed]} {
        puts stderr "ring: outside ${limit}% for $failed"
        exit 1
    }
}

proc ring::write {path lines} {
    variable limit
    variable metal_sheet
    variable contact
    variable activ_sheet
    variable gap
    set handle [open $path w]
    puts $handle [string map [list @LIMIT@ $limit @SHEET@ $metal_sheet @CONTACT@ $contact \
        @ACTIV@ $activ_sheet @GAP@ $gap @ROWS@ [join $lines \n]] {# Guard ring characterisation

This report is generated by `tclsh benches/layout/ring.tcl` and is rewritten on every run.

The guard ring (cells/guard_ring.tcl) is a closed p+ substrate tap ring round an inner rectangle. Its Activ and pSD ring carries contact rows along all four sides and is strapped by Metal1 over its whole width. The only port is VSS, labelled on the Metal1 of the bottom side.

| parameter | default | limit |
|---|---|---|
| w, h (inner width and height, um) | 10, 10 | at least 0.56, on 10 nm so that the ring centred on the origin closes on the grid |
| ring (ring width, um) | 0.8 | at least 0.30, one contact with 0.07 um of Activ round it, on 5 nm |
| pitch (contact pitch, um) | 0.36 | at least 0.34, on 5 nm, while rows across the ring keep at least 0.36 (Cnt.b1) |
| around (library cell) | none | a built cell of cells/library.tcl that is not a guard ring |
| space (um) | 1 | at least 0.31 from the cell's GDS outline, on 5 nm |

With around, the inner rectangle is the bounding box of build/gds/CELL.gds, read with KLayout, grown by the space, and w and h may not be given. The ring is drawn in the cell's own coordinates, so both place at the same origin.

## Loop resistance

The extraction that signoff simulates (`make build/extracted/guard_ring.spice`) holds no element for a ring. The schematic has no device, so signoff extracts the cell without resistance and writes an empty subcircuit with the port VSS. Magic also ties every p+ tap to the substrate node, so even an extraction with resistance cannot tell one end of the ring's diffusion from the other.

The figure below is therefore a substitute: the series resistance of the Metal1 strap round its loop. Magic draws a copy of the ring's Metal1 alone, opened over @GAP@ um (half the inner height where that is less) at the middle of the right side, with the labels A above and B below the gap. It is extracted with Magic's `extresist`, which writes the resistor network between the labels, and ngspice drives 1 mA through that network from A to B. The diffusion under the strap and the contacts, which are in parallel with it, are not in this figure.

The hand figure is the Metal1 sheet of @SHEET@ ohm per square times the centre line of the loop less the gap, divided by the ring width. The sheet is `resist (allm1)/metal1 110` (in milliohm per square) in `libs.tech/magic/ihp-sg13g2-extract.tech` and `RPSQ=0.110` for Metal1 in `libs.tech/parasitics/itf/sg13g2_typ.itf`. The extraction must come within @LIMIT@% of the hand figure.

| cell | inner (um) | ring (um) | hand (ohm) | extracted (ohm) | deviation |
|---|---|---|---|---|---|
@ROWS@

The corners count a whole square each along the centre line, where current crowding makes a square corner nearer 0.56 square, so the hand figure reads slightly high.

## The diffusion in parallel

The itf gives `RPSQ=1` for Activ and `RPV=17.0` (@CONTACT@ ohm) for each contact on Activ. With a sheet about nine times that of Metal1, the diffusion path would lower the loop resistance by about a tenth if it were reached without contacts, and by less through them. Magic's tech has no resistance for p+ tap diffusion, and no extraction here gives that figure.
}]
    close $handle
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
    set ::env(PDK) ihp-sg13g2
    ring::run
}
