source [file join [file dirname [file dirname [file normalize [info script]]]] benches study bench.tcl]

namespace eval start {
    variable template sizing/start.sp
    variable waveform vb.txt
    variable header {time v(xdut.vb)}
    variable figures {t0_s tlo_s tstop_s from_s vb_rest_v feed_ua}

    # settled figures over the last tail lo periods
    variable tail 48

    # own bounds: lowest vb above vcm, and recovery time
    variable headroom 0.1
    variable recovery_limit 500e-9

    # margins are kept to 1 nV and 1 fs, because 500 lo periods of 1 ns read
    # 1e-22 s past 500 ns in floating point
    variable level_resolution 1e-9
    variable time_resolution 1e-15

    # the waveform must start at the printed rest vb
    variable rest_match 1e-6
}

proc start::deck {core corner {core_parameters {}} {deck_parameters {}}} {
    variable template
    bench::deck $template $core $corner $core_parameters $deck_parameters
}

# the log of one run, strictly: every figure once and the end line
proc start::parse_log {text} {
    variable figures
    variable tail
    set result {}
    lassign [mixer::log_lines $text "start end"] lines ended
    foreach {index line} $lines {
        set where "line $index"
        if {[regexp {^(\w+) =\s*(.*)$} $line -> name value] && $name in $figures} {
            if {[dict exists $result $name]} {error "$where: $name given twice"}
            dict set result $name [mixer::value $value "$where: $name"]
        } elseif {[string match "run stopped *" $line]} {
            error "$where: $line"
        }
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    foreach name $figures {
        if {![dict exists $result $name]} {error "no $name"}
    }

    # the window must be whole lo periods from the start, the last tail of them
    foreach name {t0 tlo tstop from} {
        set $name [dict get $result ${name}_s]
        dict unset result ${name}_s
    }
    if {$t0 < 0 || $tlo <= 0} {error "t0 $t0 s and tlo $tlo s do not run forward"}
    set periods [expr {($tstop - $t0) / $tlo}]
    if {$periods < $tail || abs($periods - round($periods)) > 1e-3} {
        error "the run holds [format %.3f $periods] lo periods after the start, not a whole number of at least $tail"
    }
    set window [expr {($tstop - $from) / $tlo}]
    if {abs($window - $tail) > 1e-3} {error "the settled window is [format %.3f $window] lo periods, not $tail"}
    dict set result timing [dict create t0 $t0 tlo $tlo tstop $tstop periods [expr {int(round($periods))}]]
    return $result
}

# the vb waveform as two lists, time and vb: a line that does not read as two
# numbers, or a time that runs back, is an error
proc start::parse_wave {text} {
    variable header
    set lines [split [string trimright $text \n] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "line 1: the waveform header is '[string trim [lindex $lines 0]]', not '$header'"
    }
    set times {}
    set values {}
    set previous -Inf
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {error "line $index: cannot read '[string trim $line]'"}
        lassign $fields time value
        set time [mixer::value $time "line $index: time"]
        set value [mixer::value $value "line $index: vb"]
        if {$time < $previous} {error "line $index: time $time runs back from $previous"}
        set previous $time
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {error "the waveform holds [llength $times] points"}
    list $times $values
}

proc start::read {folder} {
    variable waveform
    variable rest_match
    set result [start::parse_log [mixer::read_log [file join $folder run.log]]]

    set path [file join $folder $waveform]
    if {![file isfile $path]} {error "no waveform $path"}
    set handle [open $path]
    set text [::read $handle]
    close $handle
    if {[catch {start::parse_wave $text} wave]} {error "$path $wave"}
    lassign $wave times values

    dict with result timing {}
    if {[lindex $times 0] != 0} {error "$path starts at [lindex $times 0] s, not at 0"}
    set last [lindex $times end]
    if {$last < $tstop - $tlo / 100} {error "$path ends at $last s, before the stop at $tstop s"}
    if {$last > $tstop + $tlo / 100} {error "$path runs to $last s, past the stop at $tstop s"}
    set first [lindex $values 0]
    if {abs($first - [dict get $result vb_rest_v]) > $rest_match} {
        error "$path starts at $first V, not at the printed rest vb [dict get $result vb_rest_v] V"
    }
    dict set result times $times
    dict set result values $values
    return $result
}

# mean of each lo period after the start, from the trapezoid rule on the
# waveform with each boundary set by linear interpolation
proc start::period_means {times values t0 tlo periods} {
    set means {}
    set period 0
    set boundary [expr {$t0 + $tlo}]
    set area 0.0
    set count [llength $times]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    for {set index 1} {$index < $count && $period < $periods} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        if {$time <= $t0} {
            set previous_time $time
            set previous_value $value
            continue
        }
        # a segment that opens before the start counts from the start
        if {$previous_time < $t0} {
            set previous_value [expr {$previous_value + ($value - $previous_value) * ($t0 - $previous_time) / ($time - $previous_time)}]
            set previous_time $t0
        }
        while {$period < $periods && $time >= $boundary} {
            set at $boundary
            set level [expr {$time > $previous_time ? $previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time) : $value}]
            set area [expr {$area + ($at - $previous_time) * ($previous_value + $level) / 2}]
            lappend means [expr {$area / $tlo}]
            incr period
            set area 0.0
            set previous_time $at
            set previous_value $level
            set boundary [expr {$t0 + ($period + 1) * $tlo}]
        }
        set area [expr {$area + ($time - $previous_time) * ($previous_value + $value) / 2}]
        set previous_time $time
        set previous_value $value
    }
    if {[llength $means] != $periods} {error "the waveform covers [llength $means] of $periods lo periods"}
    return $means
}

# vb at rest, lowest and highest after the start, the settled vb, the recovery
# time and the feed current; a run that has not settled back within the band
# is an error with the errorcode START UNRECOVERED, never a figure
proc start::figures {parsed {vcm 0.6} {band 0.010}} {
    variable tail
    foreach name {vcm band} {
        if {![mixer::is_number [set $name]]} {error "$name '[set $name]' is not a number"}
    }
    if {$band <= 0} {error "band $band V is not positive"}
    foreach name {vb_rest_v feed_ua timing times values} {
        if {![dict exists $parsed $name]} {error "the parsed run has no $name"}
    }
    dict with parsed timing {}
    set times [dict get $parsed times]
    set values [dict get $parsed values]
    set rest [dict get $parsed vb_rest_v]

    set lowest Inf
    set highest -Inf
    set lowest_at 0.0
    foreach time $times value $values {
        if {$time < $t0} continue
        if {$value < $lowest} {
            set lowest $value
            set lowest_at [expr {$time - $t0}]
        }
        if {$value > $highest} {set highest $value}
    }

    set means [start::period_means $times $values $t0 $tlo $periods]
    set last [lrange $means end-[expr {$tail - 1}] end]
    set settled [expr {[tcl::mathop::+ {*}$last] / double($tail)}]
    set spread [tcl::mathfunc::max {*}[lmap mean $last {expr {abs($mean - $settled)}}]]
    if {$spread > $band} {
        return -code error -errorcode {START UNRECOVERED} [format \
            "vb has not recovered: a period mean of the last %d lo periods lies %.1f mV from their mean %.4f V, outside the %.1f mV band" \
            $tail [expr {1e3 * $spread}] $settled [expr {1e3 * $band}]]
    }
    if {abs($settled - $rest) > $band} {
        return -code error -errorcode {START UNRECOVERED} [format \
            "vb has not recovered: it settles at %.4f V, %+.1f mV from the rest vb %.4f V, outside the %.1f mV band" \
            $settled [expr {1e3 * ($settled - $rest)}] $rest [expr {1e3 * $band}]]
    }

    # recovery ends with the last period whose mean lies outside the band about
    # the settled vb; the same about the rest vb shows a tail still creeping
    set recovery 0.0
    set recovery_rest 0.0
    set index 0
    foreach mean $means {
        incr index
        if {abs($mean - $settled) > $band} {set recovery [expr {$index * $tlo}]}
        if {abs($mean - $rest) > $band} {set recovery_rest [expr {$index * $tlo}]}
    }

    dict create vb_rest_v $rest vb_lowest_v $lowest vb_lowest_at_s $lowest_at vb_highest_v $highest \
        vb_settled_v $settled recovery_s $recovery recovery_rest_s $recovery_rest feed_ua [dict get $parsed feed_ua] \
        vcm_v [expr {double($vcm)}] band_v [expr {double($band)}]
}

# a value to the nearest whole number of steps of the resolution
proc start::snap {value resolution} {
    set steps [expr {round(1.0 / $resolution)}]
    expr {round($value * $steps) / double($steps)}
}

# lowest vb at least vcm + 0.1 V and recovery within 500 ns, each with its margin
proc start::bounds {figures} {
    variable headroom
    variable recovery_limit
    variable level_resolution
    variable time_resolution
    foreach name {vb_lowest_v vcm_v recovery_s} {
        if {![dict exists $figures $name]} {error "the figures have no $name"}
        set $name [mixer::value [dict get $figures $name] $name]
    }
    set level_margin [start::snap [expr {$vb_lowest_v - ($vcm_v + $headroom)}] $level_resolution]
    set time_margin [start::snap [expr {$recovery_limit - $recovery_s}] $time_resolution]
    set result [expr {$level_margin >= 0 && $time_margin >= 0 ? "pass" : "fail"}]
    dict create result $result lowest_margin_v $level_margin recovery_margin_s $time_margin
}

# dip of vb at a start from a high rest: the four coupling caps draw 3 cc vdd
# out of vb, shared with cvb and the four gate nets
proc start::hand_dip {cc cg cvb vdd} {
    foreach name {cc cg cvb vdd} {
        if {![mixer::is_number [set $name]]} {error "$name '[set $name]' is not a number"}
    }
    if {$cc <= 0 || $vdd <= 0} {error "cc $cc F and vdd $vdd V must be positive"}
    if {$cg < 0 || $cvb < 0} {error "cg $cg F and cvb $cvb F must not be negative"}
    expr {3.0 * $cc * $vdd / ($cvb + 4.0 * ($cc + $cg))}
}
