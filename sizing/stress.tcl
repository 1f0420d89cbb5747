source [file join [file dirname [file dirname [file normalize [info script]]]] benches study bench.tcl]

namespace eval stress {
    variable template sizing/stress.sp
    variable switches {q0a q0b q1a q1b q2a q2b q3a q3b}
    variable gates {g_p0 g_p1 g_p2 g_p3}
    variable figures {vb_mean_v lo_load_ma vgs_max_v}
}

proc stress::deck {core corner {core_parameters {}} {deck_parameters {}}} {
    variable template
    bench::deck $template $core $corner $core_parameters $deck_parameters
}

# one run read strictly, so a line of ours that does not read or comes twice
# is an error and so is a missing one
proc stress::parse {text} {
    variable switches
    variable gates
    variable figures
    set result [dict create switch {} gate {} ended 0]
    lassign [mixer::log_lines $text "stress end"] lines ended
    dict set result ended $ended
    foreach {index line} $lines {
        set where "line $index"
        if {[regexp {^(\w+) =\s*(.*)$} $line -> name value] && $name in $figures} {
            if {[dict exists $result $name]} {error "$where: $name given twice"}
            dict set result $name [mixer::value $value "$where: $name"]
        } elseif {[string match "switch *" $line]} {
            if {![regexp {^switch (\S+) gs (\S*) gd (\S*)$} $line -> name source drain]} {
                error "$where: cannot read '$line'"
            }
            if {$name ni $switches} {error "$where: unknown switch $name"}
            if {[dict exists $result switch $name]} {error "$where: switch $name given twice"}
            dict set result switch $name [list \
                [mixer::value $source "$where: $name gs"] [mixer::value $drain "$where: $name gd"]]
        } elseif {[string match "gate *" $line]} {
            if {![regexp {^gate (\S+) peak (\S*) min (\S*)$} $line -> name peak low]} {
                error "$where: cannot read '$line'"
            }
            if {$name ni $gates} {error "$where: unknown gate $name"}
            if {[dict exists $result gate $name]} {error "$where: gate $name given twice"}
            dict set result gate $name [list \
                [mixer::value $peak "$where: $name peak"] [mixer::value $low "$where: $name min"]]
        } elseif {[string match "window *" $line]} {
            if {![regexp {^window (\S*) (\S*)$} $line -> from to]} {error "$where: cannot read '$line'"}
            if {[dict exists $result window]} {error "$where: window given twice"}
            dict set result window [list [mixer::value $from "$where: window"] [mixer::value $to "$where: window"]]
        } elseif {[string match "worst *" $line]} {
            if {![regexp {^worst (\S+) (gs|gd) at (\S*)$} $line -> name pair time]} {
                error "$where: cannot read '$line'"
            }
            if {$name ni $switches} {error "$where: unknown switch $name"}
            if {[dict exists $result worst]} {error "$where: worst given twice"}
            dict set result worst [list $name $pair [mixer::value $time "$where: worst time"]]
        } elseif {[string match "run stopped *" $line]} {
            error "$where: $line"
        }
    }

    if {![dict get $result ended]} {error "no end line, ngspice stopped early"}
    foreach name [list {*}$figures window worst] {
        if {![dict exists $result $name]} {error "no $name"}
    }
    foreach name $switches {
        if {![dict exists $result switch $name]} {error "no line for switch $name"}
    }
    foreach name $gates {
        if {![dict exists $result gate $name]} {error "no line for gate $name"}
    }
    lassign [dict get $result window] from to
    if {$to <= $from} {error "empty window from $from to $to"}

    # the worst line must name the switch and pair that hold the largest figure
    lassign [dict get $result worst] name pair
    set largest [dict get $result vgs_max_v]
    foreach {other values} [dict get $result switch] {
        foreach value $values {
            if {$value > $largest} {error "vgs_max_v $largest is below switch $other at $value"}
        }
    }
    set named [lindex [dict get $result switch $name] [expr {$pair eq "gd"}]]
    if {$named != $largest} {error "vgs_max_v $largest is not $name $pair at $named"}
    return $result
}

proc stress::read {folder} {
    stress::parse [mixer::read_log [file join $folder run.log]]
}

# the figures of a run as the sizing study records them: the printed ones,
# and the highest and lowest gate of the four
proc stress::summary {folder} {
    if {[catch {stress::read $folder} parsed]} {error "$folder: $parsed"}
    set figures [dict remove $parsed switch gate ended]
    dict set figures gate_peak_v [tcl::mathfunc::max {*}[lmap {gate levels} [dict get $parsed gate] {lindex $levels 0}]]
    dict set figures gate_low_v [tcl::mathfunc::min {*}[lmap {gate levels} [dict get $parsed gate] {lindex $levels 1}]]
    return $figures
}

# runs {folder deck ...} on the pool and returns the parsed result of each folder
proc stress::run {runs {workers {}}} {
    bench::simulate_all $runs $workers
    set results {}
    foreach {folder deck} $runs {
        if {[catch {stress::read $folder} result]} {error "$folder: $result"}
        dict set results $folder $result
    }
    return $results
}

# name and result of the larger vgs_max_v among {name result ...}, the first
# one given on a tie
proc stress::worst {results} {
    if {![llength $results] || [llength $results] % 2} {error "results come as name and result pairs"}
    set worst ""
    foreach {name result} $results {
        if {![dict exists $result vgs_max_v]} {error "$name has no vgs_max_v"}
        set value [mixer::value [dict get $result vgs_max_v] "$name vgs_max_v"]
        if {$worst eq "" || $value > [dict get $worst value]} {
            set worst [dict create name $name value $value result $result]
        }
    }
    list [dict get $worst name] [dict get $worst result]
}
