source [file join [file dirname [file normalize [info script]]] lo.tcl]
# the study sources this file itself, and a second source would run its main
if {![llength [info procs ::sizing::derive]]} {
    source [file join [file dirname [file normalize [info script]]] size_iq_mixer.tcl]
}

namespace eval lo_charge {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ramps of the charge deck, in s
    variable hold 20e-12
    variable ramp 100e-12
    variable tstep 0.5e-12

    # the plan's cross-check of the estimate against the lo deck
    variable bound 0.25

    # charge paths: levels of gate, drain and source at the start (1 is vdd),
    # then the terminals that swing in the first and second ramp
    variable paths {
        gate_swap       {nmos {{0 1 0} {d g}} pmos {{0 1 1} {g d}}}
        gate_drain_high {nmos {{0 1 0} {s g}} pmos {{0 1 1} {g}}}
        gate_drain_low  {nmos {{0 0 0} {g}}   pmos {{0 0 0} {g s}}}
        drain_off       {nmos {{0 0 0} {d}}   pmos {{1 0 1} {d}}}
        source_off      {nmos {{0 0 0} {s}}   pmos {{1 1 0} {s}}}
    }

    # gate paths of the pulse gates: the input that starts the pulse swings
    # while the output of a nand2 stays high, or the output of a nor2 stays low
    variable pulse_paths {
        nand2_inv {
            gate_na {gate gate_drain_high drain drain_off source source_off}
            gate_nb {gate gate_swap drain drain_off}
            gate_pa {gate gate_drain_high drain drain_off}
            gate_pb {gate gate_swap drain drain_off}
        }
        nor2 {
            gate_na {gate gate_drain_low drain drain_off}
            gate_nb {gate gate_swap drain drain_off}
            gate_pa {gate gate_drain_low drain drain_off source source_off}
            gate_pb {gate gate_swap drain drain_off}
        }
    }
}

# route, frequency and vcm as the lo deck sets them
proc lo_charge::deck_parameters {} {
    variable root
    set path [file join $root $lo::template]
    if {![file isfile $path]} {error "no lo deck at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach name {route flo vcm} {
        if {![regexp "(?n)^\\.param\\M.*\\m$name=(\\S+)" $text -> value]} {error "$lo::template sets no $name"}
        dict set result $name [sizing::si $value]
    }
    return $result
}

# every device of the lo path: kind, width in um and the path of each charge
proc lo_charge::roles {candidate} {
    variable pulse_paths
    lo::check $candidate
    set logic [dict get $candidate logic]
    set ratio [dict get $candidate ratio]
    set inverter {gate gate_swap drain drain_off}
    set roles {}
    set stage 0
    foreach wn [lo::stage_widths $candidate] {
        incr stage
        dict set roles chain_n$stage [dict create kind nmos width $wn paths $inverter]
        dict set roles chain_p$stage [dict create kind pmos width [expr {$wn * $ratio}] paths $inverter]
    }
    # the start input's pull-up of a nand2, or pull-down of a nor2, is the hold device
    set holder [expr {$logic eq "nand2_inv" ? "gate_pa" : "gate_na"}]
    dict for {role paths} [dict get $pulse_paths $logic] {
        set kind [expr {[string index $role end-1] eq "n" ? "nmos" : "pmos"}]
        set width [dict get $candidate gate_[string index $role end-1]]
        if {$role eq $holder && [dict exists $candidate hold]} {set width [dict get $candidate hold]}
        dict set roles $role [dict create kind $kind width $width paths $paths]
    }
    if {$logic eq "nand2_inv"} {
        dict set roles final_n [dict create kind nmos width [dict get $candidate final_n] paths $inverter]
        dict set roles final_p [dict create kind pmos width [dict get $candidate final_p] paths $inverter]
    }
    return $roles
}

# one finger of a device as lo::device writes it, and the number of fingers
proc lo_charge::finger {name drain gate source body kind width} {
    set lines [split [lo::device $name $drain $gate $source $body $kind $width] \n]
    list [lindex $lines 0] [llength $lines]
}

# level of one terminal of a charge path, held or swung in its ramp
proc lo_charge::wave {path kind terminal supply} {
    variable paths
    variable hold
    variable ramp
    lassign [dict get $paths $path $kind] start moves
    set level [format %g [expr {[lindex $start [lsearch -exact {g d s} $terminal]] * $supply}]]
    set index [lsearch -regexp $moves "\\m$terminal\\M"]
    if {$index < 0} {return $level}
    set from [format %.6g [expr {$hold + $index * $ramp}]]
    set to [format %.6g [expr {$hold + ($index + 1) * $ramp}]]
    set other [format %g [expr {$supply - $level}]]
    return "pwl(0 $level $from $level $to $other)"
}

# one finger of every device, each charge in a circuit of its own. A gate
# charge runs between the states its node has just before it rises and just
# before it falls, so an inverter's gate holds its overlap to the drain
# twice. The ramps are ordered so that the device is off whenever drain and
# source differ, which keeps channel current out of the integral. Drains and
# the stack source swing with the device held off: in the lo path the rest
# of their charge (overlap and channel share) mostly goes back to the rail
# while the output overshoots it through the pull-up that is still on. The
# vb feed is the study core's own network at the corner's resistor section.
proc lo_charge::deck {candidate corner core} {
    variable root
    variable hold
    variable ramp
    variable tstep
    set supply [dict get [corners::settings $corner] vdd]
    set vcm [dict get [lo_charge::deck_parameters] vcm]
    set stop [format %.6g [expr {2 * $hold + 2 * $ramp}]]

    set lines [list "gate and junction charge of the lo path devices, and the vb feed current, at $corner" \
        {*}[corners::header $corner] ".param vdd=$supply" \
        ".include [file join $root cells switch_quad.spice]" \
        ".include [file join $root benches study study_core.spice]" \
        "vvdd rail 0 $supply"]
    set measures {}
    dict for {role device} [lo_charge::roles $candidate] {
        dict with device {}
        set rail [expr {$kind eq "nmos" ? "0" : "rail"}]
        lappend lines "* $role"
        dict for {measure path} $paths {
            set name ${role}_$measure
            lassign [lo_charge::finger x$name ${name}_d ${name}_g ${name}_s $rail $kind $width] line
            lappend lines $line
            foreach terminal {g d s} {
                lappend lines "v${name}_$terminal ${name}_$terminal 0 [lo_charge::wave $path $kind $terminal $supply]"
            }
            lappend measures ${measure}_${role}_f v${name}_[string index $measure 0]
        }
    }

    set network [expr {[dict exists $core vbform] ? [dict get $core vbform] : 0}]
    if {$network != 0} {
        set network_parameters "form=$network"
        foreach name {rw rl wd ngd tap} {
            if {[dict exists $core $name]} {append network_parameters " $name=[dict get $core $name]"}
        }
        lappend lines "* vb feed" "xfeed feed_vb feed_vcm feed_vdd 0 vb_network $network_parameters" \
            "vfeed feed_vdd 0 $supply" "vfeedcm feed_vcm 0 $vcm"
    }

    lappend lines .control "set num_threads=1" "tran $tstep $stop 0 $tstep"
    foreach {name source} $measures {
        lappend lines "meas tran q_$name integ i($source) from=0 to=$stop" \
            "let $name = -q_$name / $supply" "echo \"$name = \$&$name\""
    }
    if {$network != 0} {
        lappend lines "meas tran feed_mean avg i(vfeed) from=0 to=$stop" \
            "let feed_a = -feed_mean" "echo \"feed_a = \$&feed_a\""
    }
    lappend lines "echo \"supply_v = $supply\"" "echo \"lo_charge end\"" .endc .end
    return [join $lines \n]\n
}

# the names that the deck prints for a candidate
proc lo_charge::names {candidate core} {
    set names {supply_v}
    dict for {role device} [lo_charge::roles $candidate] {
        foreach measure [dict keys [dict get $device paths]] {lappend names ${measure}_${role}_f}
    }
    if {[dict exists $core vbform] && [dict get $core vbform] != 0} {lappend names feed_a}
    return $names
}

# figures of one run, strictly: every name once and a number, and every
# charge and the feed current above zero
proc lo_charge::parse {text names} {
    set result [bench::printed $text "lo_charge end" $names]
    foreach name $names {
        if {![dict exists $result $name]} {error "no $name"}
        if {[dict get $result $name] <= 0} {error "$name is not positive ([dict get $result $name])"}
    }
    return $result
}

proc lo_charge::read_run {folder names} {
    lo_charge::parse [mixer::read_log [file join $folder run.log]] $names
}

# the figures the estimate takes: every device as fingers and the charge per
# volt of one finger, and the load, supply and feed
proc lo_charge::figures {candidate measured core cgate corner} {
    set supply [dict get [corners::settings $corner] vdd]
    if {abs([dict get $measured supply_v] - $supply) > 1e-9} {
        error "the charge run is at [dict get $measured supply_v] V, not the $supply V of $corner"
    }
    set deck [lo_charge::deck_parameters]
    set devices {}
    dict for {role device} [lo_charge::roles $candidate] {
        lassign [lo_charge::finger x d g s b [dict get $device kind] [dict get $device width]] line fingers
        dict set devices $role fingers $fingers
        foreach measure [dict keys [dict get $device paths]] {
            dict set devices $role ${measure}_f [dict get $measured ${measure}_${role}_f]
        }
    }
    set feed [expr {[dict exists $measured feed_a] ? [dict get $measured feed_a] : 0.0}]
    dict create logic [dict get $candidate logic] stages [dict get $candidate stages] \
        supply_v $supply flo_hz [dict get $deck flo] route_f [dict get $deck route] \
        cc_f [sizing::si [dict get $core cc]] cgate_f $cgate rb_ohm [sizing::si [dict get $core rb]] \
        feed_a $feed devices $devices
}

# sum of the {role figure ...} charges
proc lo_charge::sum {charge terms} {
    set total 0.0
    foreach {role name} $terms {
        if {![dict exists $charge $role $name]} {error "no $name of $role"}
        set total [expr {$total + [dict get $charge $role $name]}]
    }
    return $total
}

# supply current of the lo path from its switched charge, the bias current
# of the coupled gates and the vb feed. Every node swings once a period and
# takes its charge from vdd through a pull-up. The stack node of the pulse
# gate swings a threshold short of the rails, but is counted at the full
# swing. The first stage inputs are charged by the lo sources, not by vdd,
# so they are given apart as inputs_f and kept out of the total.
proc lo_charge::estimate {figures} {
    foreach name {logic stages supply_v flo_hz route_f cc_f cgate_f rb_ohm feed_a devices} {
        if {![dict exists $figures $name]} {error "the figures have no $name"}
    }
    dict with figures {}
    foreach name {supply_v flo_hz route_f cc_f cgate_f rb_ohm} {
        set value [set $name]
        if {![mixer::is_number $value] || $value <= 0} {error "$name is '$value', not a positive number"}
    }
    if {![mixer::is_number $feed_a] || $feed_a < 0} {error "feed_a is '$feed_a', not a current"}
    if {$logic ni {nand2_inv nor2}} {error "unknown pulse logic '$logic'"}
    if {![string is integer -strict $stages] || $stages < 1} {error "stages is '$stages', not a positive whole number"}

    # charge per volt of each whole device
    set charge [dict create]
    dict for {role device} $devices {
        if {![dict exists $device fingers] || ![string is integer -strict [dict get $device fingers]]
                || [dict get $device fingers] < 1} {
            error "$role has no whole number of fingers"
        }
        foreach name {gate_f drain_f source_f} {
            if {![dict exists $device $name]} continue
            set value [dict get $device $name]
            if {![mixer::is_number $value] || $value <= 0} {error "$role $name is '$value', not a positive capacitance"}
            dict set charge $role $name [expr {[dict get $device fingers] * $value}]
        }
    }

    # one chain
    set terms {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend terms chain_n$stage drain_f chain_p$stage drain_f
        if {$stage > 1} {lappend terms chain_n$stage gate_f chain_p$stage gate_f}
    }
    set chains [lo_charge::sum $charge $terms]
    set inputs [lo_charge::sum $charge {chain_n1 gate_f chain_p1 gate_f}]

    # one pulse gate: its inputs, the drains on its output (nor2) or on its
    # inner node (nand2_inv), and the stack node, which holds one drain
    set stack [expr {$logic eq "nand2_inv" ? "gate_na" : "gate_pa"}]
    set pulse [lo_charge::sum $charge [list gate_na gate_f gate_nb gate_f gate_pa gate_f gate_pb gate_f \
        gate_na drain_f gate_nb drain_f gate_pa drain_f gate_pb drain_f $stack source_f]]
    set final 0.0
    if {$logic eq "nand2_inv"} {
        set final [lo_charge::sum $charge {final_n gate_f final_p gate_f final_n drain_f final_p drain_f}]
    }

    set k [expr {$cc_f / ($cc_f + $cgate_f)}]
    set load [expr {$route_f + $cc_f * $cgate_f / ($cc_f + $cgate_f)}]
    set scale [expr {1e3 * $flo_hz * $supply_v * 4}]
    set parts [dict create \
        chains [expr {$scale * $chains}] pulse [expr {$scale * $pulse}] \
        final [expr {$scale * $final}] load [expr {$scale * $load}] \
        bias [expr {1e3 * 0.75 * $k * $k * $supply_v / $rb_ohm}] feed [expr {1e3 * $feed_a}]]
    set total 0.0
    foreach value [dict values $parts] {set total [expr {$total + $value}]}
    dict create total_ma $total parts_ma $parts k $k \
        switched_f [dict create chains [expr {4 * $chains}] pulse [expr {4 * $pulse}] \
            final [expr {4 * $final}] load [expr {4 * $load}]] \
        inputs_f [expr {4 * $inputs}]
}

# verdict of the estimate against the simulated current: agree when they
# differ by at most bound times the simulated figure
proc lo_charge::compare {simulated estimated bound} {
    foreach name {simulated estimated bound} {
        if {![mixer::is_number [set $name]]} {error "$name '[set $name]' is not a number"}
    }
    if {$simulated <= 0} {error "simulated current $simulated mA is not positive"}
    if {$bound < 0} {error "bound $bound is negative"}
    set difference [expr {$estimated - $simulated}]
    dict create verdict [expr {abs($difference) <= $bound * $simulated ? "agree" : "apart"}] \
        difference_pct [expr {100.0 * $difference / $simulated}]
}

# core parameters, switch gate charge and vb at a corner of one point of the
# committed sizing record
proc lo_charge::point {name corner} {
    variable root
    set derived [sizing::derive [sizing::read_records [file join $root $sizing::results_file]]]
    if {![dict exists $derived points $name]} {error "the sizing record has no point $name"}
    set point [dict get $derived points $name]
    dict create core [dict get $point core] cgate_f [dict get $point cgate_f] \
        vb [dict get $point vb $corner] ratio [dict get $point ratio]
}

# folders and decks of the comparison: the lo deck and the charge deck
proc lo_charge::runs {folder candidate point corner {settle 8}} {
    set core [dict get $point core]
    list [file join $folder lo] \
        [lo::deck $candidate study_core $corner $core \
            [list vb_ic [dict get $point vb] k_ic [dict get $point ratio] settle $settle]] \
        [file join $folder charge] [lo_charge::deck $candidate $corner $core]
}

# the comparison from the runs in folder; the lo run is read as lo::run
# reads it
proc lo_charge::evaluate {folder candidate point corner} {
    variable bound
    set core [dict get $point core]
    set lo_folder [file join $folder lo]
    set charge_folder [file join $folder charge]
    if {[catch {lo::figures [lo::read_run $lo_folder]} simulated]} {error "$lo_folder: $simulated"}
    if {[catch {lo_charge::read_run $charge_folder [lo_charge::names $candidate $core]} measured]} {
        error "$charge_folder: $measured"
    }
    set estimate [lo_charge::estimate [lo_charge::figures $candidate $measured $core [dict get $point cgate_f] $corner]]
    set verdict [lo_charge::compare [dict get $simulated idd_ma] [dict get $estimate total_ma] $bound]
    dict create simulated $simulated measured $measured estimate $estimate \
        verdict [dict get $verdict verdict] difference_pct [dict get $verdict difference_pct]
}

# both runs side by side, then the comparison
proc lo_charge::check {folder candidate point_name corner {settle 8} {workers {}}} {
    set point [lo_charge::point $point_name $corner]
    bench::simulate_all [lo_charge::runs $folder $candidate $point $corner $settle] $workers
    lo_charge::evaluate $folder $candidate $point $corner
}
