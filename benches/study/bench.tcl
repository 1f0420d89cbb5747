source [file join [file dirname [file dirname [file normalize [info script]]]] corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] post mixer.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # study cores and the files that define them
    variable cores {
        study_core {cells/switch_quad.spice benches/study/study_core.spice}
        ideal_core {benches/study/study_core.spice benches/study/ideal_core.spice}
        cubic_core {benches/study/study_core.spice benches/study/ideal_core.spice}
    }

    # accepted time points that a transient may take, as a multiple of its
    # span over its largest step, plus a fixed allowance for the points that
    # source breakpoints add
    variable bound_factor 4
    variable bound_extra 10000
}

# deck parameters are set where the deck defines them, so a name the deck
# does not have is an error rather than a silent extra line
proc bench::set_parameters {text parameters} {
    dict for {name value} $parameters {
        set pattern "(?n)^(\\.param\\M.*\\m)$name=\\S+"
        if {![regsub $pattern $text "\\1$name=$value" text]} {
            error "the deck has no parameter $name"
        }
    }
    return $text
}

# a deck as signoff runs it on a cell: the device under test renamed to the
# study core, and the models, temperature and supply in front
proc bench::deck {template core corner {core_parameters {}} {deck_parameters {}}} {
    variable root
    variable cores
    if {![dict exists $cores $core]} {error "unknown core $core"}
    set settings [corners::settings $corner]

    set handle [open [file join $root $template]]
    set text [read $handle]
    close $handle

    set pattern {(?n)^(xdut\s.*\s)iq_mixer_core\s*$}
    set instance "\\1$core"
    dict for {name value} $core_parameters {append instance " $name=$value"}
    if {![regsub $pattern $text $instance text]} {
        error "$template: no xdut line that names iq_mixer_core"
    }
    set text [bench::set_parameters $text $deck_parameters]
    set text [string map [list {$ROOT} $root] $text]

    # the title stays the first line
    set newline [string first \n $text]
    set header [corners::header $corner]
    lappend header ".param vdd=[dict get $settings vdd]"
    foreach file [dict get $cores $core] {
        lappend header ".include [file join $root $file]"
    }
    return "[string range $text 0 $newline][join $header \n]\n[string range $text $newline+1 end]"
}

# the deck with the supply of its corner replaced, for the runs beside the
# locked corners (a slow corner at the highest supply, say); the deck must set
# its supply once, as bench::deck writes it
proc bench::supply {deck supply} {
    if {![mixer::is_number $supply] || $supply <= 0} {error "supply '$supply' is not a voltage"}
    set count [regsub -all {(?n)^\.param vdd=\S+$} $deck ".param vdd=$supply" deck]
    if {$count != 1} {error "the deck sets its supply $count times, not once"}
    return $deck
}

# one folder a run, one thread a run
proc bench::prepare {folder deck} {
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {error "no ngspice .spiceinit in the kit at $::env(PDK_ROOT)"}

    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder bench.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

# the deck with a breakpoint before its transient that stops it after a set
# count of accepted time points, since a run whose step collapses otherwise
# sits at one time for as long as it is left; stop after reads its count as
# ngspice prints it, and ngspice prints a million as 1e+06, so a larger bound
# ends the run instead
proc bench::bounded {deck} {
    variable bound_factor
    variable bound_extra
    set lines [split $deck \n]
    set title [string trim [lindex $lines 0]]
    set control 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {set control 1}
        if {$first eq ".endc"} {set control 0}
        if {!$control || $first ne "tran"} {
            lappend result $line
            continue
        }
        if {[incr found] > 1} {error "the deck '$title' runs more than one transient, and a run is bounded for one"}
        set arguments [lrange $words 1 end]
        if {[string tolower [lindex $arguments end]] eq "uic"} {set arguments [lrange $arguments 0 end-1]}
        if {[llength $arguments] < 2 || [llength $arguments] > 4} {
            error "the deck '$title' has a tran line that does not read: '[string trim $line]'"
        }
        lassign $arguments step stop start largest
        if {$start eq ""} {set start 0}
        lappend result "let bound_step = $step"
        if {$largest ne ""} {lappend result "if $largest lt bound_step" "  let bound_step = $largest" "end"}
        lappend result \
            "let bound_points = ceil($bound_factor * (($stop) - ($start)) / bound_step) + $bound_extra" \
            "if bound_points ge 1000000" \
            "  echo \"bound of \$&bound_points time points is over what stop after reads\"" \
            "  quit" \
            "end" \
            "stop after \$&bound_points" \
            status \
            $line
    }
    join $result \n
}

# why a bounded run's log shows it unbounded or stopped, or nothing
proc bench::bound_fault {title log} {
    set count ""
    foreach line [split $log \n] {
        if {[regexp {bound of (\S+) time points is over what stop after reads} $line -> points]} {
            return "the deck '$title' needs a bound of $points accepted time points, over the 999999 that ngspice can set"
        }
        if {[regexp {condition met: stop\s+after\s+(\d+)} $line -> points]} {
            return "the deck '$title' reached its bound of $points accepted time points before the end of its transient"
        }
        if {[regexp {^\s*\d+\s+stop\s+after\s+(\d+)\s*$} $line -> points]} {set count $points}
    }
    if {$count eq ""} {return "the deck '$title' ran without its bound of accepted time points"}
    return ""
}

# runs {folder deck ...} with as many ngspice processes at once as there are
# cores, and fails after all have ended if any of them failed or reached its
# bound of time points
proc bench::simulate_all {runs {workers {}}} {
    if {$workers eq ""} {set workers [exec nproc]}

    # every deck bounded before any run starts
    set waiting {}
    set ::bench::titles {}
    foreach {folder deck} $runs {
        set bounded [bench::bounded $deck]
        set title [expr {$bounded eq $deck ? "" : [string trim [lindex [split $deck \n] 0]]}]
        dict set ::bench::titles $folder $title
        lappend waiting $folder $bounded
    }

    set running 0
    set failed {}
    set ::bench::ended {}
    while {[llength $waiting] || $running} {
        while {$running < $workers && [llength $waiting]} {
            set waiting [lassign $waiting folder deck]
            bench::prepare $folder $deck
            set channel [open "|sh -c {cd \"\$0\" && exec ngspice -b bench.sp > run.log 2>&1} [list $folder]" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list bench::finished $channel $folder]
            incr running
        }
        vwait ::bench::ended
        foreach {folder status} $::bench::ended {
            incr running -1
            if {$status ne ""} {lappend failed "$folder: $status"}
        }
        set ::bench::ended {}
    }
    if {[llength $failed]} {error "ngspice failed in [join $failed {, }]"}
}

# a bound that was reached is the run's fault, before whatever ngspice made
# of the stop; a bound that was not set is the fault of a run that otherwise
# ended well, since a deck that ngspice could not load sets none
proc bench::finished {channel folder} {
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {set status $message}
    set title [dict get $::bench::titles $folder]
    if {$title ne ""} {
        if {[catch {
            set handle [open [file join $folder run.log]]
            set text [read $handle]
            close $handle
        } message]} {
            set status "no log of the deck '$title': $message"
        } else {
            set fault [bench::bound_fault $title $text]
            if {$fault ne "" && ($status eq "" || ![string match "*ran without its bound*" $fault])} {set status $fault}
        }
    }
    lappend ::bench::ended $folder $status
}

# the post runs from the project's root with SIGNOFF_DIR set, as signoff runs it
proc bench::post {script folder} {
    variable root
    set here [pwd]
    cd $root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec tclsh [file join $root $script] 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        if {[llength $saved]} {set ::env(SIGNOFF_DIR) [lindex $saved 1]}
        cd $here
    }
    return $output
}

# figures printed as "name = number", in order, each name with its values
proc bench::figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# the named figures of an ngspice log, strictly: each at most once and a
# number, no error or warning, and nothing but notes after the end line
proc bench::printed {text end names} {
    set result {}
    set ended 0
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        set where "line $index"
        if {[regexp -nocase {\m(error|warning)} $line]} {error "$where: ngspice says '$line'"}
        if {$ended} {
            if {$line ne "" && ![string match Note:* $line]} {error "$where: output after the end line"}
            continue
        }
        if {$line eq $end} {
            set ended 1
            continue
        }
        if {![regexp {^(\w+)\s*=} $line -> name] || $name ni $names} continue
        if {![regexp {^\w+ = (\S+)$} $line -> value]} {error "$where: cannot read '$line'"}
        if {[dict exists $result $name]} {error "$where: $name given twice"}
        if {![mixer::is_number $value]} {error "$where: $name is '$value', not a number"}
        dict set result $name [expr {double($value)}]
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    return $result
}

# im3 under its own tone in dB for each path and product, from the intercept
proc bench::im3_dbc {parsed} {
    set level [dict get $parsed level]
    set result {}
    foreach path {i q} {
        foreach product {low high} intercept [mixer::intercepts $parsed $path] {
            dict set result "$path $product" [expr {2 * ($level - $intercept)}]
        }
    }
    return $result
}

# growth of each im3 product in dB per dB of input, between two two-tone runs
proc bench::im3_slopes {high low} {
    set step [expr {[dict get $high level] - [dict get $low level]}]
    if {$step <= 0} {error "the runs are not at rising levels ($step dB apart)"}
    set result {}
    foreach path {i q} {
        foreach product {low high} harmonic {1 4} frequency {20e6 80e6} {
            set ratio [expr {[mixer::magnitude $high if_$path $harmonic $frequency] / [mixer::magnitude $low if_$path $harmonic $frequency]}]
            dict set result "$path $product" [expr {20 * log10($ratio) / $step}]
        }
    }
    return $result
}

# the fixed level of the two-tone bench, in dBm a tone
proc bench::study_level {} {
    variable root
    set handle [open [file join $root benches iip3.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param prf_dbm=(\S+)$} $text -> level]} {error "iip3.sp sets no prf_dbm"}
    return $level
}

# a 2.4 GHz tone at a tenth of the rf amplitude, in series with each rf source
proc bench::leaky {deck} {
    set leaky [string map {
        "vrfp rfp_src 0 dc 0 sin(0 {vrf/2} {frf})"
        "vrfp rfp_mid 0 dc 0 sin(0 {vrf/2} {frf})\nvleakp rfp_src rfp_mid dc 0 sin(0 {vrf/20} {flo})"
        "vrfn rfn_src 0 dc 0 sin(0 {-vrf/2} {frf})"
        "vrfn rfn_mid 0 dc 0 sin(0 {-vrf/2} {frf})\nvleakn rfn_src rfn_mid dc 0 sin(0 {-vrf/20} {flo})"
    } $deck]
    if {[regexp -all {vleak} $leaky] != 2} {error "the rf sources of the gain deck have changed"}
    return $leaky
}

# the runs of the bench tests and of the study report, name and deck
proc bench::study_runs {} {
    set quarter [format %.10gn [expr {1e9 * (25e-9 + 1 / (4 * 2.4e9))}]]
    set low [expr {[bench::study_level] - 5}]
    dict create \
        gain_tt [bench::deck benches/gain.sp study_core tt] \
        gain_ss_cold [bench::deck benches/gain.sp study_core ss_cold] \
        gain_leak [bench::leaky [bench::deck benches/gain.sp study_core tt]] \
        gain_leak_quarter [bench::leaky [bench::deck benches/gain.sp study_core tt {} [list window $quarter]]] \
        gain_start_vb [bench::deck benches/gain.sp study_core tt {} {k_ic 0}] \
        gain_ideal [bench::deck benches/gain.sp ideal_core tt] \
        iip3_cubic [bench::deck benches/iip3.sp cubic_core tt] \
        iip3_linear [bench::deck benches/iip3.sp ideal_core tt] \
        iip3_tt [bench::deck benches/iip3.sp study_core tt] \
        iip3_tt_fine [bench::deck benches/iip3.sp study_core tt {} {steps 800}] \
        iip3_tt_low [bench::deck benches/iip3.sp study_core tt {} [list prf_dbm $low]] \
        iip3_ss_cold [bench::deck benches/iip3.sp study_core ss_cold] \
        iip3_ss_cold_low [bench::deck benches/iip3.sp study_core ss_cold {} [list prf_dbm $low]]
}
