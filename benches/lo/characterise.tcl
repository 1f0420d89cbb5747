#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing lo_charge.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval lo_cells {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable command "make characterise-lo"
    variable template benches/lo/chain.sp
    variable corners {tt ss_cold ff_cold}
    variable views {schematic extracted}
    variable workers 4

    # netlist of each cell in each view, and its ports in order
    variable files {
        schematic {inverter_chain_lo cells/inverter_chain_lo.spice pulse_gate mixer/pulse_gate.spice}
        extracted {inverter_chain_lo build/extracted/inverter_chain_lo.spice pulse_gate build/extracted/pulse_gate.spice}
    }
    variable ports {inverter_chain_lo {in out vdd vss} pulse_gate {start end out vdd vss}}
    variable study_names {lo_chain inverter_chain_lo lo_pulse pulse_gate}

    # chain runs at tt on the devices of lo::netlist, as they are and without
    # the pre-layout estimate
    variable references {study study_bare}

    # the pulse gate inputs that one chain feeds: the start input of one gate
    # and the end input of the next
    variable load {gate_na gate_pa gate_nb gate_pb}

    # the path runs in the window of the sizing study's lo step, so that
    # their widths compare with its record
    variable path_settle 12

    # on-resistance sweep of the drain from vdd/2 to vdd, in points, and the
    # lower gate drive of the alpha-power exponent, a share of vdd
    variable drive_points 61
    variable drive_part 0.75
}

# the lo path of the block as sized: mixer/sizes.tcl in the keys of
# lo::netlist, read in an interpreter of its own so that no earlier sizes
# stand in for a missing one
proc lo_cells::candidate {} {
    variable root
    set child [interp create]
    try {
        $child eval [list source [file join $root mixer sizes.tcl]]
        set candidate {}
        foreach key {logic stages first taper ratio gate_n gate_p hold final_n final_p finger} {
            if {![$child eval [list info exists sizes::lo_$key]]} {error "mixer/sizes.tcl sets no lo_$key"}
            dict set candidate $key [$child eval [list set sizes::lo_$key]]
        }
    } finally {
        interp delete $child
    }
    set finger [dict get $candidate finger]
    dict unset candidate finger
    if {$finger != $lo::finger} {error "mixer/sizes.tcl splits fingers at $finger um, lo::netlist at $lo::finger um"}
    lo::check $candidate
    return $candidate
}

# the sizing study's choice: its point, its lo candidate and the record of
# the candidate's lo run at each corner
proc lo_cells::study {candidate} {
    variable root
    set records [sizing::read_records [file join $root $sizing::results_file]]
    set derived [sizing::derive $records]
    set pick [sizing::chosen_lo [sizing::derive_lo $derived $records]]
    lassign [split [dict get $pick id] /] point_name name
    set chosen [dict get $sizing::lo_candidates $name]
    if {[lsort -stride 2 $chosen] ne [lsort -stride 2 $candidate]} {
        error "the study chose $name ($chosen), mixer/sizes.tcl holds $candidate"
    }
    set runs {}
    foreach record $records {
        lassign $record kind key figures
        if {$kind ne "lo" || [lrange $key 0 1] ne [list $point_name $name]} continue
        dict set runs [lindex $key 2] $figures
    }
    dict create point_name $point_name candidate_name $name point [dict get $derived points $point_name] runs $runs
}

# a cell's netlist file in a view, checked for its subcircuit and ports
proc lo_cells::cell_file {view cell} {
    variable root
    variable files
    variable ports
    if {![dict exists $files $view]} {error "unknown view $view"}
    set path [file join $root [dict get $files $view $cell]]
    set subcircuits [lo_cells::subcircuits [lo_cells::statements $path]]
    if {![dict exists $subcircuits $cell]} {error "$path defines no subcircuit $cell"}
    set found [dict get $subcircuits $cell ports]
    if {$found ne [dict get $ports $cell]} {error "$cell in $path has ports '$found', not '[dict get $ports $cell]'"}
    return $path
}

# subcircuits inverter_chain_lo and pulse_gate of a view, as deck text; the
# study view holds the devices of lo::netlist, and study_bare the same
# without the kit's pre-layout estimate of overlap and fringe capacitance,
# which extracted devices do not carry
proc lo_cells::definitions {view candidate} {
    variable study_names
    if {$view in {study study_bare}} {
        set text [lo::netlist $candidate]
        set end [string first ".subckt lo_path " $text]
        if {$end < 0} {error "lo::netlist writes no lo_path"}
        set text [string range $text 0 $end-1]
        foreach {from to} $study_names {
            if {![regsub "(?n)^\\.subckt $from " $text ".subckt $to " text]} {error "lo::netlist writes no $from"}
        }
        if {$view eq "study_bare"} {
            if {![regsub -all {(?n)^(x\S+ .* sg13_lv_[np]mos .*)$} $text {\1 pre_layout=0} text]} {error "lo::netlist writes no device"}
        }
        return $text
    }
    set lines {}
    foreach cell {inverter_chain_lo pulse_gate} {lappend lines ".include [lo_cells::cell_file $view $cell]"}
    return [join $lines \n]\n
}

# the chain of a view as stages from its input: widths and probe nodes
proc lo_cells::view_stages {view candidate} {
    if {$view in {study study_bare}} {
        set statements [lo_cells::text_statements [lo_cells::definitions $view $candidate] $view]
    } else {
        set statements [lo_cells::statements [lo_cells::cell_file $view inverter_chain_lo]]
    }
    set subcircuits [lo_cells::subcircuits $statements]
    lo_cells::stages [lo_cells::flatten $subcircuits inverter_chain_lo] in out vdd vss
}

# the lo path of lo::netlist with the chains and pulse gates of a view
proc lo_cells::path_netlist {view candidate} {
    variable study_names
    set text [lo::netlist $candidate]
    set start [string first ".subckt lo_path " $text]
    if {$start < 0} {error "lo::netlist writes no lo_path"}
    set path [string range $text $start end]
    set count 0
    foreach {from to} $study_names {
        incr count [regsub -all "(?n) $from\$" $path " $to" path]
    }
    if {$count != 8} {error "the lo path holds $count chains and pulse gates, not 8"}
    return "[lo_cells::definitions $view $candidate]\n$path"
}

# each pulse output's load in the block: the route and the coupling cap in
# series with its quad's gates
proc lo_cells::pulse_load {point} {
    set route [dict get [lo_charge::deck_parameters] route]
    set cc [sizing::si [dict get $point core cc]]
    set gate [dict get $point cgate_f]
    expr {$route + $cc * $gate / ($cc + $gate)}
}

proc lo_cells::header {corner} {
    set settings [corners::settings $corner]
    join [list {*}[corners::header $corner] ".param vdd=[dict get $settings vdd]"] \n
}

# the crossing measures of the chain deck: each stage of the chain on LOIP
# at its probe on both input edges, and the output's 20 and 80% levels
proc lo_cells::measures {stages} {
    variable edges
    set count [llength $stages]
    set lines {}
    foreach edge $edges at {rises_at falls_at} {
        lappend lines "meas tran in_$edge when v(loip)=\$&half $edge=1 td=\$&$at" "echo \"cross in $edge \$&in_$edge\""
        set stage 0
        foreach entry $stages {
            incr stage
            set probe xlo.chain_ip
            if {$stage < $count} {set probe xlo.xchain_ip.[lindex $entry 2]}
            set direction [lo_cells::stage_edge $stage $edge]
            lappend lines "meas tran stage${stage}_$edge when v($probe)=\$&half $direction=1 td=\$&$at" \
                "echo \"cross $stage $edge \$&stage${stage}_$edge\""
        }
        set direction [lo_cells::stage_edge $count $edge]
        lappend lines "meas tran low_$edge when v(xlo.chain_ip)=\$&low $direction=1 td=\$&$at" \
            "meas tran high_$edge when v(xlo.chain_ip)=\$&high $direction=1 td=\$&$at" \
            "echo \"slope $edge \$&low_$edge \$&high_$edge\""
    }
    join $lines \n
}

# the chain bench: the whole lo path of a view, each pulse output on its
# lumped load; it times the chain on LOIP and the gate of p0, which that
# chain starts and the chain on LOQN ends when the chains do not invert
proc lo_cells::chain_deck {view corner candidate point {parameters {}}} {
    variable root
    variable template
    set stages [lo_cells::view_stages $view $candidate]
    if {[llength $stages] % 2} {error "the chain of the $view view inverts, and the bench times the gates of chains that do not"}
    set netlist [lo_cells::path_netlist $view $candidate]
    if {![regexp -line {^xpulse_lo_p0 chain_ip chain_qn LO_P0 VDD VSS pulse_gate$} $netlist]} {
        error "the gate of p0 does not take the chains on LOIP and LOQN"
    }
    set handle [open [file join $root $template]]
    set text [read $handle]
    close $handle
    set text [bench::set_parameters $text [dict merge [list load [format %.6g [lo_cells::pulse_load $point]] \
        flo [lo_cells::lo_parameter flo] tedge [lo_cells::lo_parameter tedge]] $parameters]]
    if {[string first @MEASURES@ $text] < 0} {error "$template has no place for its measures"}
    set text [string map [list @MEASURES@ [lo_cells::measures $stages]] $text]
    set newline [string first \n $text]
    return "[string range $text 0 $newline][lo_cells::header $corner]\n$netlist\n[string range $text $newline+1 end]"
}

# the whole lo path of a view on the study core, as the sizing study ran its own
proc lo_cells::path_deck {view corner candidate point {parameters {}}} {
    variable path_settle
    set start [dict merge [sizing::lo_start $point $corner] [list settle $path_settle \
        inverting [expr {[dict get $candidate stages] % 2}]] $parameters]
    lo::deck $candidate study_core $corner [dict get $point core] $start [list netlist [lo_cells::path_netlist $view $candidate]]
}

# the chain devices, one finger each as lo::device writes it
proc lo_cells::chain_roles {candidate} {
    dict filter [lo_charge::roles $candidate] key chain_*
}

# each chain device's finger with its gate fully on: the on-resistance, the
# mean of vds / id while vds runs from vdd to vdd/2, then the threshold at
# vds = vdd and the saturation current at a gate drive of vdd and 3/4 vdd,
# from which the alpha-power exponent follows. The pmos gate and drain follow
# vdd minus the nmos ones, so that every device sees the same drive.
proc lo_cells::drive_deck {candidate corner} {
    variable drive_points
    variable drive_part
    set supply [dict get [corners::settings $corner] vdd]
    set lines [list "on-resistance, threshold and alpha-power exponent of one finger of each chain device at $corner" \
        [lo_cells::header $corner] \
        "vvdd vdd 0 {vdd}" "vsweep sweep 0 {vdd}" "vgate gate 0 {vdd}" \
        "edrain mirror 0 vdd sweep 1" "egate gate_p 0 vdd gate 1"]
    set roles [lo_cells::chain_roles $candidate]
    dict for {role device} $roles {
        set kind [dict get $device kind]
        if {$kind eq "nmos"} {
            lassign [lo_charge::finger x$role d_$role gate 0 0 nmos [dict get $device width]] line
            lappend lines $line "v$role sweep d_$role 0"
        } else {
            lassign [lo_charge::finger x$role d_$role gate_p vdd vdd pmos [dict get $device width]] line
            lappend lines $line "v$role d_$role mirror 0"
        }
    }
    set step [expr {$supply / 2 / ($drive_points - 1)}]
    lappend lines .control "set num_threads=1" "op"
    dict for {role device} $roles {
        set kind [dict get $device kind]
        lappend lines "let vth_$role = abs(@n.x${role}_1.nsg13_lv_$kind\[vth\])" "let full_$role = i(v$role)"
    }
    set part [format %.6g [expr {$drive_part * $supply}]]
    lappend lines "alter vgate dc = $part" "op"
    dict for {role device} $roles {
        lappend lines "let alpha_$role = ln(op1.full_$role / i(v$role)) / ln(($supply - op1.vth_$role) / ($part - op1.vth_$role))"
    }
    lappend lines "alter vgate dc = $supply" [format "dc vsweep %.6g %.6g %.6g" [expr {$supply / 2}] $supply $step]
    dict for {role device} $roles {
        lappend lines "let ratio_$role = v(sweep) / i(v$role)" \
            "let vth_$role = op1.vth_$role" "let alpha_$role = op2.alpha_$role" \
            "let ohm_$role = (mean(ratio_$role) * length(ratio_$role) - (ratio_$role\[0\] + ratio_$role\[length(ratio_$role) - 1\]) / 2) / (length(ratio_$role) - 1)" \
            "echo \"finger $role \$&ohm_$role \$&vth_$role \$&alpha_$role\""
    }
    lappend lines "echo \"supply $supply\"" "echo \"drive end\"" .endc .end
    join $lines \n
}

# folders and decks of every run: chain and path in each view at each
# corner, the chain of the reference views, and the drive and charge runs of
# the estimate, at tt
proc lo_cells::runs {folder candidate point corners views} {
    variable references
    set runs {}
    foreach corner $corners {
        foreach view $views {
            lappend runs [file join $folder path_${view}_$corner] [lo_cells::path_deck $view $corner $candidate $point]
        }
    }
    foreach corner $corners {
        foreach view $views {
            lappend runs [file join $folder chain_${view}_$corner] [lo_cells::chain_deck $view $corner $candidate $point]
        }
    }
    foreach view $references {
        lappend runs [file join $folder chain_${view}_tt] [lo_cells::chain_deck $view tt $candidate $point]
    }
    lappend runs [file join $folder drive_tt] [lo_cells::drive_deck $candidate tt] \
        [file join $folder charge_tt] [lo_charge::deck $candidate tt {}]
    return $runs
}

# the estimate at tt from the drive and charge runs
proc lo_cells::estimate {folder candidate} {
    variable load
    set roles [lo_charge::roles $candidate]
    set drive [lo_cells::parse_drive [mixer::read_log [file join $folder drive_tt run.log]] [dict keys [lo_cells::chain_roles $candidate]]]
    set charge [lo_charge::read_run [file join $folder charge_tt] [lo_charge::names $candidate {}]]
    if {abs([dict get $drive supply] - [dict get $charge supply_v]) > 1e-9} {
        error "the drive run is at [dict get $drive supply] V and the charge run at [dict get $charge supply_v] V"
    }
    set devices {}
    dict for {role device} $roles {
        lassign [lo_charge::finger x d g s b [dict get $device kind] [dict get $device width]] line fingers
        dict set devices $role fingers $fingers
        foreach name {gate drain} {
            if {[dict exists $charge ${name}_${role}_f]} {dict set devices $role ${name}_f [dict get $charge ${name}_${role}_f]}
        }
        if {[dict exists $drive finger $role]} {
            dict set devices $role [dict merge [dict get $devices $role] [dict get $drive finger $role]]
        }
    }
    dict create devices $devices \
        hand [lo_cells::hand $devices [dict get $candidate stages] $load [dict get $drive supply] [lo_cells::edge_time]]
}

# a parameter of the lo deck as written
proc lo_cells::lo_parameter {name} {
    variable root
    set handle [open [file join $root $lo::template]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param\\M.*\\m$name=(\\S+)" $text -> value]} {error "$lo::template sets no $name"}
    return $value
}

# the edge of the lo deck's inputs, 0 to 100%, in s
proc lo_cells::edge_time {} {
    lo_cells::si [lo_cells::lo_parameter tedge]
}

# every figure of the runs in folder
proc lo_cells::collect {folder candidate study corners views} {
    variable references
    set stages [dict get $candidate stages]
    set result [dict create chain {} path {} stages {}]
    foreach view $views {
        dict set result stages $view [lo_cells::view_stages $view $candidate]
    }
    foreach corner $corners {
        foreach view $views {
            set run [file join $folder chain_${view}_$corner]
            if {[catch {lo_cells::chain_figures [lo_cells::read_chain $run $stages] $stages} figures]} {error "$run: $figures"}
            dict set result chain $corner $view $figures
            set run [file join $folder path_${view}_$corner]
            if {[catch {lo::figures [lo::parse [lo_cells::read_log $run]]} figures]} {error "$run: $figures"}
            dict set figures width_s [lo_cells::widths $figures [lo_cells::period]]
            dict set result path $corner $view $figures
        }
    }
    foreach view $references {
        set run [file join $folder chain_${view}_tt]
        if {[catch {lo_cells::chain_figures [lo_cells::read_chain $run $stages] $stages} figures]} {error "$run: $figures"}
        dict set result reference $view $figures
    }
    dict set result stepped {}
    foreach run [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[file exists [file join $run run.log]] && [lo_cells::stepped $run]} {dict lappend result stepped [file tail $run]}
    }
    dict set result estimate [lo_cells::estimate $folder $candidate]
    return $result
}

# the lo period of the lo deck, in s
proc lo_cells::period {} {
    expr {1.0 / [lo_cells::si [lo_cells::lo_parameter flo]]}
}

# the two cross-checks: the schematic chain at tt against the estimate, and
# the extracted pulse widths at tt against the study's record
proc lo_cells::checks {results study} {
    set checks {}
    set simulated [dict get $results chain tt schematic delay]
    dict set checks delay [lo_cells::compare_delays $simulated [dict get $results estimate hand]]
    if {![dict exists $study runs tt duty_edge_pct]} {error "the study's record has no tt duty by crossings"}
    set reference [lo_cells::widths [dict get $study runs tt] [lo_cells::period]]
    dict set checks width [lo_cells::compare_widths [dict get $results path tt extracted width_s] $reference]
    dict set checks reference $reference
    return $checks
}

proc lo_cells::failures {checks} {
    variable width_bound
    set failures [dict get $checks delay outside]
    if {[dict get $checks width verdict] ne "agree"} {
        lappend failures [format "extracted pulse width of %s lies %+.2f%% from the study's, beyond %.0f%%" \
            [dict get $checks width phase] [expr {100 * [dict get $checks width difference]}] [expr {100 * $width_bound}]]
    }
    return $failures
}

proc lo_cells::ps {seconds} {format %.1f [expr {$seconds * 1e12}]}
proc lo_cells::ff {farad} {format %.2f [expr {$farad * 1e15}]}

proc lo_cells::write_doc {path results checks study candidate folder seconds runs} {
    variable command
    variable corners
    variable views
    variable files
    variable delay_low
    variable delay_high
    variable width_bound
    variable edges
    variable root
    set stages [dict get $candidate stages]
    set relative [string range $folder [string length $root]+1 end]
    set point [dict get $study point]
    set period [lo_cells::period]

    set out {}
    lappend out "# LO chain and pulse gate characterisation" ""
    lappend out "Generated by `$command` (`tclsh benches/lo/characterise.tcl`) from the run folders under `$relative`, one folder a run." ""
    lappend out "The LO path of the block is four inverter chains (inverter_chain_lo) that buffer the four 50% inputs and four pulse gates (pulse_gate, a NAND2 and an inverter) that form the 25% phases, joined as lo::netlist joins them for the sizing study (sizing/lo.tcl). Each cell is simulated from its schematic and from its RC-extracted netlist at the corners below." ""
    lappend out "| View | inverter_chain_lo | pulse_gate |" "|---|---|---|"
    foreach view $views {
        lappend out "| $view | [dict get $files $view inverter_chain_lo] | [dict get $files $view pulse_gate] |"
    }
    lappend out "" "| Corner | Models | VDD (V) | Temperature (C) |" "|---|---|---|---|"
    foreach corner $corners {
        set settings [corners::settings $corner]
        lappend out "| $corner | [dict get $settings section], [dict get $settings res] | [dict get $settings vdd] | [dict get $settings temp] |"
    }
    lappend out ""

    # chain
    set load [lo_cells::pulse_load $point]
    lappend out "## Inverter chain" ""
    lappend out [format "The chain under test is the one on LOIP, run in the whole LO path of its view, so that it drives what it drives in lo_path: both pulse gate inputs that one chain feeds, the start input of the gate of p0 and the end input of the gate of p1. Each pulse output carries %s fF in place of the study core, the 15 fF route and the %.1f fF coupling cap in series with its quad's gates (%s fF at point %s). The inputs are ideal 50%% pulses at 2.4 GHz from 0 to VDD with the 25 ps edges of the lo deck. The deck is benches/lo/chain.sp, and it reads one period after one period of settling at a fixed step of 1/400 of the period." \
        [lo_cells::ff $load] [expr {[sizing::si [dict get $point core cc]] * 1e15}] [lo_cells::ff [dict get $point cgate_f]] [dict get $study point_name]] ""
    lappend out "Every delay runs from the 50% crossing of one node to that of the next. The stage outputs are probed where the next stage takes them, at the gate of one of its devices, which the bench finds by tracing the netlist from IN (benches/lo/netlist.tcl). The output's rise and fall times run from 20 to 80% of VDD." ""
    lappend out "| View | Stage | nmos (um) | pmos (um) | Probe |" "|---|---|---|---|---|"
    foreach view $views {
        set stage 0
        foreach entry [dict get $results stages $view] {
            incr stage
            lassign $entry nmos pmos probe
            lappend out [format "| %s | %d | %.2f | %.2f | %s |" $view $stage $nmos $pmos $probe]
        }
    }
    lappend out ""
    set header "| Corner | View |"
    set rule "|---|---|"
    foreach edge $edges {
        foreach stage [lo_cells::range 1 $stages] {append header " Input $edge, stage $stage (ps) |"; append rule "---|"}
        append header " Input $edge, chain (ps) |"
        append rule "---|"
    }
    append header " Output rise 20-80% (ps) | Output fall 80-20% (ps) |"
    append rule "---|---|"
    lappend out $header $rule
    foreach corner $corners {
        foreach view $views {
            set figures [dict get $results chain $corner $view]
            set row "| $corner | $view |"
            foreach edge $edges {
                foreach stage [list {*}[lo_cells::range 1 $stages] chain] {append row " [lo_cells::ps [dict get $figures delay $edge $stage]] |"}
            }
            append row " [lo_cells::ps [dict get $figures transition rise]] | [lo_cells::ps [dict get $figures transition fall]] |"
            lappend out $row
        }
    }
    lappend out ""
    set record [dict get $study runs tt]
    set tt_chain [dict get $results chain tt schematic delay]
    set study_chain [dict get $results reference study delay]
    set bare_chain [dict get $results reference study_bare delay]
    lappend out [format "At tt the chain of lo::netlist, whose fingers carry their share of the diffusion areas and perimeters, reads %s ps on a rising input and %s ps on a falling one on this bench, against %s and %s ps in the sizing study's path (sizing/results.txt). The same devices with the kit's pre-layout estimate of overlap and fringe capacitance turned off (pre_layout=0, as every extracted device has it) read %s and %s ps." \
        [lo_cells::ps [dict get $study_chain rise chain]] [lo_cells::ps [dict get $study_chain fall chain]] \
        [lo_cells::ps [dict get $record chain_rise_s]] [lo_cells::ps [dict get $record chain_fall_s]] \
        [lo_cells::ps [dict get $bare_chain rise chain]] [lo_cells::ps [dict get $bare_chain fall chain]]] ""

    # pulse gate
    lappend out "## Pulse gate on its load" ""
    lappend out "The whole LO path, four chains and four pulse gates of one view, drives the schematic study core of the sizing study (benches/study/study_core.spice at point [dict get $study point_name]) through sizing/lo.sp, as the sizing study ran its own path. The runs settle for [lo_cells::path_settle] LO periods from the settled gate and VB levels and read the next 10 at a fixed step of 1/200 of the period, the window of the study's record. The pulse width is the time that a phase spends above mid-supply in a period (its duty by crossings times the period), and the peak is its highest level in the window." ""
    lappend out "| Corner | View | Width p0/p1/p2/p3 (ps) | Duty by crossings, p0 to p3 (%) | Peak p0/p1/p2/p3 (V) | Supply current (mA) | Chain on LOIN in the path, rise/fall (ps) |"
    lappend out "|---|---|---|---|---|---|---|"
    set phases $lo::phases
    foreach corner $corners {
        set rows [lmap view $views {list $view [dict get $results path $corner $view]}]
        if {$corner eq "tt"} {
            set record [dict get $study runs tt]
            dict set record width_s [lo_cells::widths $record $period]
            lappend rows [list "study record" $record]
        }
        foreach row $rows {
            lassign $row view figures
            lappend out [format "| %s | %s | %s | %s | %s | %.3f | %s/%s |" $corner $view \
                [join [lmap phase $phases {lo_cells::ps [dict get $figures width_s $phase]}] /] \
                [join [lmap phase $phases {format %.2f [dict get $figures duty_edge_pct $phase]}] /] \
                [join [lmap phase $phases {format %.3f [dict get $figures peak_v $phase]}] /] \
                [dict get $figures idd_ma] \
                [lo_cells::ps [dict get $figures chain_rise_s]] [lo_cells::ps [dict get $figures chain_fall_s]]]
        }
    }
    lappend out ""
    lappend out "The study record is the sizing study's own run of the same path and core at tt (sizing/results.txt, candidate [dict get $study candidate_name])." ""
    set spreads {}
    foreach corner $corners {
        foreach view $views {
            set least [lo_cells::least [dict get $results path $corner $view width_s]]
            set most [lrange [lsort -real -stride 2 -index 1 [dict get $results path $corner $view width_s]] end-1 end]
            set spread [expr {[lindex $most 1] - [lindex $least 1]}]
            if {$spread > 1e-12} {
                lappend spreads [format "%s at %s in the %s view is %.1f ps wider than %s" \
                    [lindex $most 0] $corner $view [expr {$spread * 1e12}] [lindex $least 0]]
            }
        }
    }
    if {[llength $spreads]} {
        lappend out "The four phases of a run lie within 1 ps of each other, except that [join $spreads {, and that }]." ""
    }
    if {[llength [dict get $results stepped]]} {
        lappend out "ngspice found the operating point of [join [dict get $results stepped] {, }] only by its transient op, after its gmin and source stepping had failed, and the warnings of those steps are not counted against the run (benches/lo/post.tcl). Every other run found it without the transient op." ""
    }
    lappend out "The chain bench also times the gate of p0 on its lumped load: its leading edge from the rising output of the chain on LOIP to its own rise, its trailing edge from the falling output of the chain on LOQN to its fall, and the pulse between its crossings." ""
    lappend out "| Corner | View | Leading edge (ps) | Trailing edge (ps) | Pulse width on the chain bench (ps) |" "|---|---|---|---|---|"
    set overlaps {}
    foreach corner $corners {
        foreach view $views {
            set gate [dict get $results chain $corner $view gate]
            lappend out "| $corner | $view | [lo_cells::ps [dict get $gate lead]] | [lo_cells::ps [dict get $gate trail]] | [lo_cells::ps [dict get $gate width]] |"
            if {[dict get $gate overlap]} {lappend overlaps "$corner in the $view view"}
        }
    }
    lappend out ""
    if {[llength $overlaps]} {
        lappend out "At [join $overlaps {, and at }], the end input falls before the output has risen to mid-supply, so that the two edges overlap and cannot be timed apart, and the pulse peaks below VDD (the path table above)." ""
    }

    # delay check
    set hand [dict get $results estimate hand]
    set devices [dict get $results estimate devices]
    lappend out "## Cross-checks" ""
    lappend out "### Chain delay against a first-order estimate" ""
    lappend out "Each stage's delay is estimated as ln 2 R C for a step input plus a share of its input's ramp. R is the on-resistance of the device that drives the stage's output edge, the mean of VDS over ID of its fingers in the kit's model at tt with the gate at VDD while VDS runs from VDD to VDD/2. C is the stage's own drain charge and the gate charge of what it drives, per volt, from the charge deck of the sizing study's current estimate (sizing/lo_charge.tcl) at tt. An inverter's gate charge there holds the overlap to its drain twice, because the drain swings the other way. The input ramp adds (1/2 - (1 - VT/VDD) / (1 + alpha)) of its 0-100% time, the alpha-power law of Sakurai and Newton (IEEE JSSC 25(2), 1990), with VT and alpha of the driving device from the kit at tt (VT at VDS = VDD, alpha from the saturation currents at a gate drive of 3/4 VDD and VDD). The first stage sees the 25 ps edge of the source, and each later stage a ramp with the 10-90% time of the step response before it, ln 9 R C / 0.8." ""
    lappend out "| Input edge | Stage | Driving device | R (ohm) | VT (V) | alpha | C (fF) | ln 2 R C (ps) | Input ramp (ps) | Share | Estimate (ps) | Schematic tt (ps) | Ratio |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach edge $edges {
        foreach stage [lo_cells::range 1 $stages] {
            set entry [dict get $hand $edge $stage]
            set driver [dict get $entry driver]
            lappend out [format "| %s | %d | %s (%s) | %.0f | %.3f | %.2f | %s | %s | %s | %.3f | %s | %s | %.3f |" \
                $edge $stage $driver [dict get $entry output] [dict get $entry ohm] \
                [dict get $devices $driver threshold] [dict get $devices $driver alpha] \
                [lo_cells::ff [dict get $entry farad]] [lo_cells::ps [dict get $entry step]] \
                [lo_cells::ps [dict get $entry ramp]] [dict get $entry share] [lo_cells::ps [dict get $entry delay]] \
                [lo_cells::ps [dict get $tt_chain $edge $stage]] [dict get $checks delay ratios "$edge $stage"]]
        }
        lappend out [format "| %s | chain | | | | | | | | | %s | %s | %.3f |" $edge \
            [lo_cells::ps [dict get $hand $edge chain delay]] [lo_cells::ps [dict get $tt_chain $edge chain]] \
            [dict get $checks delay ratios "$edge chain"]]
    }
    lappend out ""
    set step_ratios {}
    set balance 0.0
    foreach stage [lo_cells::range 1 $stages] {
        foreach edge $edges {
            lappend step_ratios [expr {[dict get $tt_chain $edge $stage] / [dict get $hand $edge $stage step]}]
        }
        set rise [dict get $hand rise $stage delay]
        set fall [dict get $hand fall $stage delay]
        set balance [expr {max($balance, abs($rise - $fall) / min($rise, $fall))}]
    }
    set ratios [dict values [dict get $checks delay ratios]]
    lassign [lo_cells::worst_ratio [dict get $checks delay ratios]] worst_name worst
    lassign $worst_name worst_edge worst_stage
    set worst_where "stage $worst_stage"
    if {$worst_stage eq "chain"} {set worst_where "the whole chain"}
    lappend out [format "The simulation reads %.2f to %.2f times the step term alone, the most on the stages that are faster than the edge they receive." \
        [tcl::mathfunc::min {*}$step_ratios] [tcl::mathfunc::max {*}$step_ratios]] ""
    lappend out [format "Every stage and the whole chain must read between %s and %s times the estimate on both input edges. From the ratios of this run a delay twice the true one would read at least %.2f and half of it at most %.2f, and an output edge paired with the wrong input edge would read half a period off. The chain is balanced, so that the estimates of a stage's rising and falling outputs differ by at most %.0f%%, and a rising delay exchanged with a falling one is caught by the bench instead, which requires each output to move in the direction that its stage count gives (benches/lo/post.tcl). The ratio furthest from 1 is %.3f, on %s after the input's %s." \
        $delay_low $delay_high [expr {2 * [tcl::mathfunc::min {*}$ratios]}] [expr {[tcl::mathfunc::max {*}$ratios] / 2}] \
        [expr {100 * $balance}] $worst $worst_where $worst_edge] ""
    if {[llength [dict get $checks delay outside]]} {
        lappend out "This run is outside the window at:" ""
        foreach line [dict get $checks delay outside] {lappend out "- $line"}
        lappend out ""
    } else {
        lappend out "This run holds the window on every stage." ""
    }
    lappend out "The test lo_cells (tests/lo_cells.test) holds this check and the next in CI, on the chain bench and on an extracted path settled for 2 periods at tt, with planted figures just past each limit." ""

    # width check
    set reference [dict get $checks reference]
    set extracted [dict get $results path tt extracted]
    set schematic [dict get $results path tt schematic]
    lappend out "### Extracted pulse width against the sizing study" ""
    lappend out [format "The extracted path at tt must give every phase a pulse width within %.0f%% of the width in the sizing study's record, which used the same devices at schematic level." [expr {100 * $width_bound}]] ""
    lappend out "| Phase | Study record (ps) | Schematic cells (ps) | Extracted cells (ps) | Extracted against the record (%) |" "|---|---|---|---|---|"
    foreach phase $phases {
        set base [dict get $reference $phase]
        set value [dict get $extracted width_s $phase]
        lappend out [format "| %s | %s | %s | %s | %+.2f |" $phase [lo_cells::ps $base] \
            [lo_cells::ps [dict get $schematic width_s $phase]] [lo_cells::ps $value] [expr {100 * ($value - $base) / $base}]]
    }
    lappend out ""
    lappend out "The extracted netlists hold the wiring capacitance below, each capacitor counted on both nets it joins." ""
    lappend out "| Cell | Net | Extracted wiring capacitance (fF) |" "|---|---|---|"
    foreach cell {inverter_chain_lo pulse_gate} {
        set wiring [lo_cells::net_capacitance [lo_cells::cell_file extracted $cell] $cell]
        foreach net [lsort [dict keys $wiring]] {
            lappend out "| $cell | $net | [lo_cells::ff [dict get $wiring $net]] |"
        }
    }
    lappend out ""
    lappend out [lo_cells::width_note $results $checks $study] ""

    lappend out "## Runs" ""
    lappend out [format "The %d ngspice runs ran at most four at a time, one thread each, and took %d s in all. The path runs are the largest: a path of extracted cells on the study core simulates %d LO periods at 200 steps each." \
        $runs $seconds [expr {[lo_cells::path_settle] + 10}]]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
}

proc lo_cells::path_settle {} {
    variable path_settle
    return $path_settle
}

# what moves the extracted pulse from the study's, from the runs' own figures
proc lo_cells::width_note {results checks study} {
    set reference [dict get $checks reference]
    set phase [dict get $checks width phase]
    set widths {}
    foreach view {schematic extracted} {
        dict set widths $view [dict get $results path tt $view width_s $phase]
        set chain [dict get $results chain tt $view]
        dict set skew $view [expr {[dict get $chain delay fall chain] - [dict get $chain delay rise chain]}]
        dict set edges $view [expr {[dict get $chain gate trail] - [dict get $chain gate lead]}]
    }
    set text [format "On %s, the phase furthest from the record, the schematic cells move the width by %+.2f ps from the record and the extraction by %+.2f ps more, %+.2f%% in all." \
        $phase [expr {([dict get $widths schematic] - [dict get $reference $phase]) * 1e12}] \
        [expr {([dict get $widths extracted] - [dict get $widths schematic]) * 1e12}] [expr {100 * [dict get $checks width difference]}]]
    append text " A pulse of p0 starts when LOIP rises, the chain's output turns on the upper nmos of the NAND2, bar falls through both series nmos and the inverter's pmos pulls the output up. It ends when LOQN falls, the output of its chain turns on a pmos of the NAND2, bar rises and the inverter's nmos pulls the output down. The width is therefore a quarter period plus the chain's delay on a falling input and the gate's trailing edge, less the chain's delay on a rising input and the gate's leading edge."
    set through_chain [expr {[dict get $skew extracted] - [dict get $skew schematic]}]
    set through_gate [expr {[dict get $edges extracted] - [dict get $edges schematic]}]
    append text [format " On the chain bench at tt the chain's falling-input delay exceeds its rising-input delay by %s ps in the schematic and %s ps in the extraction, and the gate's trailing edge exceeds its leading edge by %s and %s ps, so the extraction moves the width by %+.2f ps through the chain and %+.2f ps through the gate, %+.2f ps in all against %+.2f ps in the path on the study core." \
        [lo_cells::ps [dict get $skew schematic]] [lo_cells::ps [dict get $skew extracted]] \
        [lo_cells::ps [dict get $edges schematic]] [lo_cells::ps [dict get $edges extracted]] \
        [expr {$through_chain * 1e12}] [expr {$through_gate * 1e12}] [expr {($through_chain + $through_gate) * 1e12}] \
        [expr {([dict get $widths extracted] - [dict get $widths schematic]) * 1e12}]]
    append text " Two effects of the layout act on these edges. The extracted devices carry no pre-layout estimate of overlap and fringe capacitance, which makes every edge faster (the reference runs of the chain section), and the wiring capacitance above on bar, the stack node, the outputs and the stage nodes, with the resistance of the gate fingers and the wires between them, slows every edge again. The width follows only the part of these that differs between the rising and the falling path."
    return $text
}

proc lo_cells::main {} {
    variable root
    variable corners
    variable views
    variable workers
    set folder [file join $root build lo]
    set candidate [lo_cells::candidate]
    set study [lo_cells::study $candidate]
    set point [dict get $study point]

    set start [clock seconds]
    set runs [lo_cells::runs $folder $candidate $point $corners $views]
    bench::simulate_all $runs $workers
    set seconds [expr {[clock seconds] - $start}]

    set results [lo_cells::collect $folder $candidate $study $corners $views]
    set checks [lo_cells::checks $results $study]
    lo_cells::write_doc [file join $root docs lo-characterisation.md] $results $checks $study $candidate $folder $seconds [expr {[llength $runs] / 2}]
    set failures [lo_cells::failures $checks]
    foreach failure $failures {puts "FAIL $failure"}
    puts "wrote docs/lo-characterisation.md from [expr {[llength $runs] / 2}] runs in $seconds s"
    return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lo_cells::main} failed]} {
        puts stderr "characterise-lo: $failed"
        exit 1
    }
    exit $failed
}
