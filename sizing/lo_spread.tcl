source [file join [file dirname [file normalize [info script]]] lo.tcl]

namespace eval lo_spread {
    variable kit_file {ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib}
    variable kinds {nmos pmos}
    variable edges {rise fall}
    variable terms {delvto factuo dw dl}

    # threshold step of the central difference, in V
    variable step 0.01

    # widest ratio of sampled to hand spread that still agrees
    variable bound 2.0
}

# mismatch sigmas of the kit, per kind and term, as the kit writes them
proc lo_spread::kit {{path {}}} {
    variable kit_file
    variable kinds
    variable terms
    if {$path eq ""} {set path [file join $::env(PDK_ROOT) {*}$kit_file]}
    if {![file isfile $path]} {error "no mismatch parameters at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\.param\s+(sg13g2_lv_\w+)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {[dict exists $found $name]} {error "$path sets $name twice"}
        dict set found $name $value
    }
    set result {}
    foreach kind $kinds {
        foreach term $terms {
            set name sg13g2_lv_${kind}_${term}_mm
            if {![dict exists $found $name]} {error "$path sets no $name"}
            set value [dict get $found $name]
            if {![mixer::is_number $value] || $value < 0} {error "$path: $name is '$value', not a sigma"}
            dict set result $kind $term [expr {double($value)}]
        }
    }
    return $result
}

# first and last line index of the lo_chain subcircuit
proc lo_spread::chain_span {netlist} {
    set lines [split $netlist \n]
    set first [lsearch -exact $lines ".subckt lo_chain in out vdd vss"]
    if {$first < 0} {error "the netlist has no lo_chain subcircuit"}
    set last [lsearch -start $first -exact $lines ".ends"]
    if {$last < 0} {error "the lo_chain subcircuit has no end"}
    list $first $last
}

# fingers of each chain device from the lo_chain subcircuit, as {w l} in um
proc lo_spread::fingers {netlist} {
    lassign [lo_spread::chain_span $netlist] first last
    set result {}
    foreach line [lrange [split $netlist \n] $first+1 $last-1] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^x([np])(\d+)_\d+ \S+ \S+ \S+ \S+ sg13_lv_(nmos|pmos) (.*)$} $line -> letter stage kind rest]} {
            error "cannot read chain line '$line'"
        }
        if {$letter ne [string index $kind 0]} {error "chain line '$line' names a $kind as x$letter"}
        if {![regexp {\mw=([0-9.]+)u\M} $rest -> width] || ![regexp {\ml=([0-9.]+)u\M} $rest -> length]} {
            error "chain line '$line' has no w and l in um"
        }
        if {$width <= 0 || $length <= 0} {error "chain line '$line' has no area"}
        set list {}
        if {[dict exists $result $stage $kind]} {set list [dict get $result $stage $kind]}
        lappend list [list [expr {double($width)}] [expr {double($length)}]]
        dict set result $stage $kind $list
    }
    if {![dict size $result]} {error "the lo_chain subcircuit holds no device"}
    set stages [dict size $result]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach kind {nmos pmos} {
            if {![dict exists $result $stage $kind]} {error "stage $stage of the chain has no $kind"}
        }
    }
    return $result
}

# the device whose current makes the edge at a stage's output: the chain
# output edge alternates back through the stages
proc lo_spread::driver {stages stage edge} {
    set rising [expr {($stages - $stage) % 2 == 0}]
    if {$edge eq "fall"} {
        set rising [expr {!$rising}]
    } elseif {$edge ne "rise"} {
        error "unknown edge '$edge'"
    }
    expr {$rising ? "pmos" : "nmos"}
}

# threshold sigma of a device in V: each finger draws delvto_mm / sqrt(w l),
# and the fingers in parallel shift the device by their width-weighted mean
proc lo_spread::device_sigma {fingers delvto} {
    if {![llength $fingers]} {error "a device without fingers"}
    set sum 0.0
    set total 0.0
    foreach finger $fingers {
        lassign $finger width length
        set sigma [expr {$delvto / sqrt($width * $length)}]
        set sum [expr {$sum + ($width * $sigma) ** 2}]
        set total [expr {$total + $width}]
    }
    expr {sqrt($sum) / $total}
}

proc lo_spread::sigmas {fingers kit} {
    set result {}
    dict for {stage devices} $fingers {
        dict for {kind list} $devices {
            if {![dict exists $kit $kind delvto]} {error "no delvto for $kind"}
            dict set result $stage $kind [lo_spread::device_sigma $list [dict get $kit $kind delvto]]
        }
    }
    return $result
}

# delay sigma of each edge from the threshold spread: the driving device of
# every stage, or with devices all the device that turns off as well
proc lo_spread::hand {sensitivities fingers kit {devices driving}} {
    variable edges
    variable kinds
    if {$devices ni {driving all}} {error "devices is '$devices', not driving or all"}
    set sigmas [lo_spread::sigmas $fingers $kit]
    set stages [dict size $sensitivities]
    if {!$stages} {error "no sensitivity"}
    if {[dict size $sigmas] != $stages} {error "$stages stages of sensitivity against [dict size $sigmas] of fingers"}
    set result {}
    foreach edge $edges {
        set sum 0.0
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set used [expr {$devices eq "all" ? $kinds : [lo_spread::driver $stages $stage $edge]}]
            foreach kind $used {
                if {![dict exists $sensitivities $stage $kind $edge]} {error "no $edge sensitivity to the stage $stage $kind"}
                if {![dict exists $sigmas $stage $kind]} {error "no fingers for the stage $stage $kind"}
                set value [dict get $sensitivities $stage $kind $edge]
                if {![mixer::is_number $value]} {error "stage $stage $kind $edge sensitivity is '$value'"}
                set sum [expr {$sum + ($value * [dict get $sigmas $stage $kind]) ** 2}]
            }
        }
        dict set result $edge [expr {sqrt($sum)}]
    }
    return $result
}

# the lo path netlist with the chain on LOIN in a copy of its own, where the
# fingers of one device take their gate through a dc source
proc lo_spread::shifted_netlist {netlist stage kind volts} {
    if {$kind ni {nmos pmos}} {error "unknown device kind '$kind'"}
    lassign [lo_spread::chain_span $netlist] first last
    set letter [string index $kind 0]
    set lines {}
    set gates {}
    foreach line [lrange [split $netlist \n] $first $last] {
        if {[regexp "^(x${letter}${stage}_\\d+ \\S+) (\\S+) (.*)\$" $line -> head gate tail]} {
            lappend gates $gate
            set line "$head shifted $tail"
        }
        lappend lines $line
    }
    if {![llength $gates]} {error "the chain has no stage $stage $kind"}
    if {[llength [lsort -unique $gates]] != 1} {error "the stage $stage $kind fingers do not share one gate"}
    set lines [lreplace $lines 0 0 ".subckt lo_chain_shifted in out vdd vss" "vshift shifted [lindex $gates 0] dc $volts"]

    set count [regsub -all {(?n)^(xchain_in LOIN chain_in VDD VSS) lo_chain$} $netlist {\1 lo_chain_shifted} netlist]
    if {$count != 1} {error "the netlist has no single chain on LOIN"}
    return "[join $lines \n]\n\n$netlist"
}

# gate offset that raises the threshold of a device by step: the nmos gate
# goes down and the pmos gate up
proc lo_spread::gate_offset {kind step} {
    expr {$kind eq "nmos" ? -$step : $step}
}

proc lo_spread::sensitivity_runs {folder candidate core corner {core_parameters {}} {deck_parameters {}}} {
    variable step
    variable kinds
    set netlist [lo::netlist $candidate]
    set stages [dict get $candidate stages]

    # lo::deck sets the edge pairing only for a netlist of its own
    dict set deck_parameters inverting [expr {$stages % 2}]
    set runs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach kind $kinds {
            foreach {direction sign} {up 1 down -1} {
                set volts [lo_spread::gate_offset $kind [expr {$sign * $step}]]
                set shifted [lo_spread::shifted_netlist $netlist $stage $kind $volts]
                lappend runs [file join $folder stage${stage}_${kind}_$direction] \
                    [lo::deck $candidate $core $corner $core_parameters $deck_parameters [list netlist $shifted]]
            }
        }
    }
    return $runs
}

# delay per volt of threshold rise, by central difference of the runs above
proc lo_spread::read_sensitivities {folder stages} {
    variable step
    variable kinds
    set result {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach kind $kinds {
            set delays {}
            foreach direction {up down} {
                set run [file join $folder stage${stage}_${kind}_$direction]
                if {[catch {lo::figures [lo::read_run $run]} figures]} {error "$run: $figures"}
                dict set delays $direction [list [dict get $figures chain_rise_s] [dict get $figures chain_fall_s]]
            }
            foreach edge {rise fall} index {0 1} {
                set up [lindex [dict get $delays up] $index]
                set down [lindex [dict get $delays down] $index]
                dict set result $stage $kind $edge [expr {($up - $down) / (2 * $step)}]
            }
        }
    }
    return $result
}

proc lo_spread::sensitivity {folder candidate core corner {core_parameters {}} {deck_parameters {}} {workers {}}} {
    set runs [lo_spread::sensitivity_runs $folder $candidate $core $corner $core_parameters $deck_parameters]
    bench::simulate_all $runs $workers
    lo_spread::read_sensitivities $folder [dict get $candidate stages]
}

# sample standard deviation
proc lo_spread::deviation {values} {
    set count [llength $values]
    if {$count < 2} {error "$count values, a spread needs at least 2"}
    foreach value $values {
        if {![mixer::is_number $value]} {error "'$value' is not a number"}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    expr {sqrt($sum / ($count - 1))}
}

proc lo_spread::sample_runs {folder count candidate core corner {core_parameters {}} {deck_parameters {}}} {
    if {![string is integer -strict $count] || $count < 2} {error "$count samples, a spread needs at least 2"}
    set runs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend runs [file join $folder seed_$seed] \
            [lo::deck $candidate $core $corner $core_parameters $deck_parameters [list seed $seed]]
    }
    return $runs
}

# spread of the chain delays over sample folders; a folder that does not read
# fails the whole estimate
proc lo_spread::spread {folders} {
    if {[llength $folders] < 2} {error "[llength $folders] samples, a spread needs at least 2"}
    set rise {}
    set fall {}
    foreach folder $folders {
        if {[catch {lo::figures [lo::read_run $folder]} figures]} {error "$folder: $figures"}
        lappend rise [dict get $figures chain_rise_s]
        lappend fall [dict get $figures chain_fall_s]
    }
    set count [llength $folders]
    dict create rise [lo_spread::deviation $rise] fall [lo_spread::deviation $fall] count $count \
        mean_rise [expr {[tcl::mathop::+ {*}$rise] / $count}] mean_fall [expr {[tcl::mathop::+ {*}$fall] / $count}]
}

proc lo_spread::sampled {folder count candidate core corner {core_parameters {}} {deck_parameters {}} {workers {}}} {
    set runs [lo_spread::sample_runs $folder $count $candidate $core $corner $core_parameters $deck_parameters]
    bench::simulate_all $runs $workers
    lo_spread::spread [dict keys $runs]
}

# ratio of sampled to hand sigma of each edge, an error when either edge
# lies beyond the bound on either side
proc lo_spread::compare {sampled hand {limit {}}} {
    variable edges
    variable bound
    if {$limit eq ""} {set limit $bound}
    if {![mixer::is_number $limit] || $limit <= 1} {error "bound '$limit' is not a factor above 1"}
    set ratios {}
    set outside {}
    foreach edge $edges {
        foreach name {sampled hand} {
            set figures [set $name]
            if {![dict exists $figures $edge]} {error "no $name $edge sigma"}
            set value [dict get $figures $edge]
            if {![mixer::is_number $value] || $value <= 0} {error "$name $edge sigma is '$value', not a positive number"}
        }
        set ratio [expr {[dict get $sampled $edge] / [dict get $hand $edge]}]
        dict set ratios $edge $ratio
        if {$ratio > $limit || $ratio < 1.0 / $limit} {
            lappend outside [format "%s: sampled %.4g s is %.3f times the hand figure %.4g s" \
                $edge [dict get $sampled $edge] $ratio [dict get $hand $edge]]
        }
    }
    if {[llength $outside]} {error "[join $outside {, }], beyond a factor of $limit"}
    return $ratios
}
