source [file join [file dirname [file dirname [file normalize [info script]]]] post mixer.tcl]

namespace eval lo_cells {
    variable edges {rise fall}

    # simulated stage delay over the first-order estimate
    variable delay_low 0.6
    variable delay_high 1.2

    # extracted pulse width against the sizing study's schematic figure
    variable width_bound 0.1

    # ngspice's warnings when an operating point step fails
    variable stepping {
        {Warning: Dynamic gmin stepping failed}
        {Warning: True gmin stepping failed}
        {Warning: source stepping failed}
    }
}

proc lo_cells::opposite {edge} {
    switch -- $edge {
        rise {return fall}
        fall {return rise}
    }
    error "unknown edge '$edge'"
}

# the edge of a stage's output that follows an input edge
proc lo_cells::stage_edge {stage edge} {
    expr {$stage % 2 ? [lo_cells::opposite $edge] : $edge}
}

# one chain run read strictly: the input and every stage crossed once on each
# input edge, the output slope on each, both edges of the pulse gate, and
# nothing after the end
proc lo_cells::parse_chain {text stages} {
    variable edges
    if {![string is integer -strict $stages] || $stages < 1} {error "stages '$stages' is not a positive whole number"}
    set result [dict create cross {} slope {}]
    lassign [mixer::log_lines $text "chain end"] lines ended
    foreach {index line} $lines {
        set where "line $index"
        if {[string match "window *" $line]} {
            if {![regexp {^window (\S*) (\S*) (\S*)$} $line -> from to periods]} {error "$where: cannot read '$line'"}
            if {[dict exists $result window]} {error "$where: window given twice"}
            set from [mixer::value $from "$where: window"]
            set to [mixer::value $to "$where: window"]
            if {$to <= $from} {error "$where: empty window from $from to $to"}
            dict set result window [list $from $to [mixer::value $periods "$where: periods"]]
        } elseif {[string match "cross *" $line]} {
            if {![regexp {^cross (\S+) (\S+) (\S*)$} $line -> node edge value]} {error "$where: cannot read '$line'"}
            if {$edge ni $edges} {error "$where: unknown edge $edge"}
            if {$node ne "in" && !([string is integer -strict $node] && $node >= 1 && $node <= $stages)} {
                error "$where: unknown node $node"
            }
            if {[dict exists $result cross $node $edge]} {error "$where: $node $edge given twice"}
            dict set result cross $node $edge [mixer::value $value "$where: $node $edge"]
        } elseif {[string match "slope *" $line]} {
            if {![regexp {^slope (\S+) (\S*) (\S*)$} $line -> edge low high]} {error "$where: cannot read '$line'"}
            if {$edge ni $edges} {error "$where: unknown edge $edge"}
            if {[dict exists $result slope $edge]} {error "$where: slope $edge given twice"}
            dict set result slope $edge [list [mixer::value $low "$where: slope $edge"] [mixer::value $high "$where: slope $edge"]]
        } elseif {[string match "gate *" $line]} {
            if {![regexp {^gate (\S+) (\S*) (\S*)$} $line -> edge from to]} {error "$where: cannot read '$line'"}
            if {$edge ni {lead trail}} {error "$where: unknown gate edge $edge"}
            if {[dict exists $result gate $edge]} {error "$where: gate $edge given twice"}
            dict set result gate $edge [list [mixer::value $from "$where: gate $edge"] [mixer::value $to "$where: gate $edge"]]
        } elseif {[string match "supply *" $line]} {
            if {![regexp {^supply (\S*)$} $line -> value]} {error "$where: cannot read '$line'"}
            if {[dict exists $result supply]} {error "$where: supply given twice"}
            dict set result supply [mixer::value $value "$where: supply"]
        } elseif {[string match "run stopped *" $line]} {
            error "$where: $line"
        }
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    foreach edge {lead trail} {
        if {![dict exists $result gate $edge]} {error "no $edge edge of the pulse gate"}
    }
    foreach name {window supply} {
        if {![dict exists $result $name]} {error "no $name"}
    }
    foreach node [list in {*}[lo_cells::range 1 $stages]] {
        foreach edge $edges {
            if {![dict exists $result cross $node $edge]} {error "no crossing of $node after the input's $edge"}
        }
    }
    foreach edge $edges {
        if {![dict exists $result slope $edge]} {error "no output slope after the input's $edge"}
    }
    return $result
}

proc lo_cells::range {first last} {
    set result {}
    for {set index $first} {$index <= $last} {incr index} {lappend result $index}
    return $result
}

# delays of each stage and of the chain on each input edge, in s, the
# output's 20-80% rise and fall times, and the delays of the pulse gate's
# leading and trailing edges and its pulse width; a delay that is not
# positive, or an output slope that runs the wrong way, fails
proc lo_cells::chain_figures {parsed stages} {
    variable edges
    set result [dict create delay {} transition {}]
    foreach edge $edges {
        set before [dict get $parsed cross in $edge]
        foreach stage [lo_cells::range 1 $stages] {
            set at [dict get $parsed cross $stage $edge]
            set delay [expr {$at - $before}]
            if {$delay <= 0} {error "stage $stage after the input's $edge: delay [format %.4g $delay] s is not positive"}
            dict set result delay $edge $stage $delay
            set before $at
        }
        dict set result delay $edge chain [expr {$before - [dict get $parsed cross in $edge]}]

        lassign [dict get $parsed slope $edge] low high
        set output [lo_cells::stage_edge $stages $edge]
        set time [expr {$output eq "rise" ? $high - $low : $low - $high}]
        if {$time <= 0} {error "the output after the input's $edge does not $output from 20 to 80%"}
        dict set result transition $output $time
    }

    # the pulse gate that the chain starts
    foreach edge {lead trail} {
        lassign [dict get $parsed gate $edge] from to
        if {$to <= $from} {error "the pulse gate's $edge edge comes [format %.4g [expr {$from - $to}]] s before its input"}
        dict set result gate $edge [expr {$to - $from}]
    }
    set width [expr {[lindex [dict get $parsed gate trail] 1] - [lindex [dict get $parsed gate lead] 1]}]
    if {$width <= 0} {error "the pulse ends before it starts"}
    dict set result gate width $width
    dict set result gate overlap [expr {[lindex [dict get $parsed gate trail] 0] < [lindex [dict get $parsed gate lead] 1]}]
    return $result
}

# the log of a run; the extracted pulse gates at ss_cold defeat gmin and
# source stepping, and ngspice then finds the operating point by its
# transient op, so the warnings of those steps are dropped when the log says
# that the transient op finished, and every other warning stays
proc lo_cells::read_log {folder} {
    variable stepping
    set text [mixer::read_log [file join $folder run.log]]
    set lines [split $text \n]
    set finished [lsearch -exact $lines "Note: Transient op finished successfully"]
    if {$finished < 0} {return $text}
    set kept {}
    foreach line [lrange $lines 0 $finished] {
        if {[string trim $line] in $stepping} {set line ""}
        lappend kept $line
    }
    join [concat $kept [lrange $lines $finished+1 end]] \n
}

# whether ngspice found a run's operating point only by its transient op
proc lo_cells::stepped {folder} {
    variable stepping
    set lines [lmap line [split [mixer::read_log [file join $folder run.log]] \n] {string trim $line}]
    set finished [lsearch -exact $lines "Note: Transient op finished successfully"]
    if {$finished < 0} {return 0}
    foreach line [lrange $lines 0 $finished] {
        if {$line in $stepping} {return 1}
    }
    return 0
}

proc lo_cells::read_chain {folder stages} {
    lo_cells::parse_chain [lo_cells::read_log $folder] $stages
}

# on-resistance in ohm, threshold in V and alpha-power exponent of one
# finger of each role, and the supply
proc lo_cells::parse_drive {text roles} {
    set result [dict create finger {}]
    lassign [mixer::log_lines $text "drive end"] lines ended
    foreach {index line} $lines {
        set where "line $index"
        if {[string match "finger *" $line]} {
            if {![regexp {^finger (\S+) (\S*) (\S*) (\S*)$} $line -> role ohm threshold alpha]} {error "$where: cannot read '$line'"}
            if {$role ni $roles} {error "$where: unknown role $role"}
            if {[dict exists $result finger $role]} {error "$where: $role given twice"}
            set entry {}
            foreach name {ohm threshold alpha} {
                set value [mixer::value [set $name] "$where: $role $name"]
                if {$value <= 0} {error "$where: $role $name reads $value"}
                dict set entry $name $value
            }
            dict set result finger $role $entry
        } elseif {[string match "supply *" $line]} {
            if {![regexp {^supply (\S*)$} $line -> value]} {error "$where: cannot read '$line'"}
            if {[dict exists $result supply]} {error "$where: supply given twice"}
            dict set result supply [mixer::value $value "$where: supply"]
        } elseif {[string match "run stopped *" $line]} {
            error "$where: $line"
        }
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    if {![dict exists $result supply]} {error "no supply"}
    foreach role $roles {
        if {![dict exists $result finger $role]} {error "no figures of $role"}
        if {[dict get $result finger $role threshold] >= [dict get $result supply]} {error "$role has its threshold at the supply"}
    }
    return $result
}

# first-order delay of each stage on each input edge: ln 2 R C for a step,
# R of the device that drives the stage's output edge and C the stage's own
# drains and the gates it drives, plus the share of the input's 0-100% ramp
# that the alpha-power model gives, 1/2 - (1 - VT/VDD) / (1 + alpha) of the
# driving device. The first stage takes the source's edge, and each later
# stage the ramp of the same 10-90% time as the step response before it,
# ln 9 R C / 0.8. Each entry of devices gives a role's fingers and each
# finger's gate and drain charge per volt, and on the chain devices its
# on-resistance, threshold and exponent; load names the roles of the gates
# after the last stage.
proc lo_cells::hand {devices stages load supply edge_time} {
    variable edges
    foreach name {supply edge_time} {
        if {![mixer::is_number [set $name]] || [set $name] <= 0} {error "$name '[set $name]' is not positive"}
    }
    set whole [list apply {{devices role name} {
        if {![dict exists $devices $role $name]} {error "$role has no $name"}
        if {![dict exists $devices $role fingers]} {error "$role has no fingers"}
        set fingers [dict get $devices $role fingers]
        set value [dict get $devices $role $name]
        if {![string is integer -strict $fingers] || $fingers < 1} {error "$role has '$fingers' fingers"}
        if {![mixer::is_number $value] || $value <= 0} {error "$role $name is '$value', not a positive number"}
        switch -- $name {
            ohm {expr {$value / $fingers}}
            threshold - alpha {set value}
            default {expr {$fingers * $value}}
        }
    }} $devices]

    set result {}
    foreach edge $edges {
        set ramp $edge_time
        set sum 0.0
        foreach stage [lo_cells::range 1 $stages] {
            set load_f [expr {[{*}$whole chain_n$stage drain_f] + [{*}$whole chain_p$stage drain_f]}]
            set gates $load
            if {$stage < $stages} {set gates [list chain_n[expr {$stage + 1}] chain_p[expr {$stage + 1}]]}
            if {![llength $gates]} {error "stage $stage drives no gate"}
            foreach role $gates {set load_f [expr {$load_f + [{*}$whole $role gate_f]}]}

            set output [lo_cells::stage_edge $stage $edge]
            set driver [expr {$output eq "rise" ? "chain_p$stage" : "chain_n$stage"}]
            set ohm [{*}$whole $driver ohm]
            set share [expr {0.5 - (1 - [{*}$whole $driver threshold] / $supply) / (1 + [{*}$whole $driver alpha])}]
            set step [expr {log(2) * $ohm * $load_f}]
            set delay [expr {$step + $share * $ramp}]
            dict set result $edge $stage [dict create driver $driver output $output ohm $ohm farad $load_f \
                step $step share $share ramp $ramp delay $delay]
            set sum [expr {$sum + $delay}]
            set ramp [expr {log(9) * $ohm * $load_f / 0.8}]
        }
        dict set result $edge chain [dict create delay $sum]
    }
    return $result
}

# simulated over estimated delay of every stage and of the chain on both
# edges, and the entries outside the window
proc lo_cells::compare_delays {simulated hand {low {}} {high {}}} {
    variable edges
    variable delay_low
    variable delay_high
    if {$low eq ""} {set low $delay_low}
    if {$high eq ""} {set high $delay_high}
    if {![mixer::is_number $low] || ![mixer::is_number $high] || $low <= 0 || $high <= $low} {
        error "window $low to $high is not a range of positive factors"
    }
    set ratios {}
    set outside {}
    foreach edge $edges {
        if {![dict exists $hand $edge]} {error "no estimate after the input's $edge"}
        dict for {stage entry} [dict get $hand $edge] {
            if {![dict exists $simulated $edge $stage]} {error "no simulated delay of stage $stage after the input's $edge"}
            set value [dict get $simulated $edge $stage]
            set estimate [dict get $entry delay]
            if {![mixer::is_number $value] || $value <= 0} {error "stage $stage after the input's $edge: simulated delay '$value'"}
            if {$estimate <= 0} {error "stage $stage after the input's $edge: estimate $estimate s"}
            set ratio [expr {$value / $estimate}]
            dict set ratios "$edge $stage" $ratio
            if {$ratio < $low || $ratio > $high} {
                lappend outside [format "stage %s after the input's %s: %.2f ps is %.3f times the estimate %.2f ps" \
                    $stage $edge [expr {$value * 1e12}] $ratio [expr {$estimate * 1e12}]]
            }
        }
    }
    dict create ratios $ratios outside $outside
}

# the ratio furthest from 1 on a log scale, the first of equals
proc lo_cells::worst_ratio {ratios} {
    if {![dict size $ratios]} {error "no ratio"}
    set worst {}
    dict for {name value} $ratios {
        if {![mixer::is_number $value] || $value <= 0} {error "$name ratio is '$value'"}
        if {$worst eq "" || abs(log($value)) > abs(log([lindex $worst 1]))} {set worst [list $name $value]}
    }
    return $worst
}

# each phase's pulse width in s, the time above mid-supply a period
proc lo_cells::widths {figures period} {
    if {![mixer::is_number $period] || $period <= 0} {error "period '$period' is not a time"}
    set result {}
    dict for {phase percent} [dict get $figures duty_edge_pct] {
        dict set result $phase [expr {$percent / 100.0 * $period}]
    }
    if {![dict size $result]} {error "no phase"}
    return $result
}

# the phase of least value, the first of equals
proc lo_cells::least {values} {
    if {![dict size $values]} {error "nothing to pick the least from"}
    set least {}
    dict for {name value} $values {
        if {![mixer::is_number $value]} {error "$name is '$value', not a number"}
        if {$least eq "" || $value < [lindex $least 1]} {set least [list $name $value]}
    }
    return $least
}

# the phase whose width lies furthest from the reference's own, and whether
# it lies within bound times the reference
proc lo_cells::compare_widths {widths reference {bound {}}} {
    variable width_bound
    if {$bound eq ""} {set bound $width_bound}
    if {![mixer::is_number $bound] || $bound <= 0} {error "bound '$bound' is not a positive fraction"}
    if {![dict size $widths]} {error "no pulse width"}
    set furthest {}
    dict for {phase width} $widths {
        if {![dict exists $reference $phase]} {error "the reference has no $phase"}
        set base [dict get $reference $phase]
        if {![mixer::is_number $base] || $base <= 0} {error "the reference $phase width is '$base'"}
        if {![mixer::is_number $width] || $width <= 0} {error "the $phase width is '$width'"}
        set difference [expr {($width - $base) / $base}]
        if {$furthest eq "" || abs($difference) > abs([lindex $furthest 1])} {set furthest [list $phase $difference]}
    }
    lassign $furthest phase difference
    dict create phase $phase difference $difference verdict [expr {abs($difference) <= $bound ? "agree" : "apart"}]
}
