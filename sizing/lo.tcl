source [file join [file dirname [file dirname [file normalize [info script]]]] benches study bench.tcl]

namespace eval lo {
    variable template sizing/lo.sp
    variable phases {lo_p0 lo_p1 lo_p2 lo_p3}
    variable inputs {vloip vloin vloqp vloqn}

    # widest finger of a chain or gate device, in um
    variable finger 1.0

    # the two 50% inputs that form each phase through inverting chains (gates
    # resting high; lo::netlist swaps them for chains that rest the gates low):
    # the one whose edge starts the pulse, then the one whose edge ends it
    variable pairs {
        lo_p0 {in qp}
        lo_p1 {qn in}
        lo_p2 {ip qn}
        lo_p3 {qp ip}
    }
    variable keys {
        nand2_inv {stages first taper ratio gate_n gate_p final_n final_p}
        nor2 {stages first taper ratio gate_n gate_p}
    }
}

proc lo::width {value} {
    format %.2f [expr {round($value * 100) / 100.0}]
}

# a device as its fingers, each an instance of its own as extraction gives it,
# so that the kit's mismatch draws once a finger; each finger carries its share
# of the diffusion areas and perimeters that the kit's model gives the whole
# device, so the junction load stays that of the shared layout
proc lo::device {name drain gate source body kind width} {
    variable finger
    set fingers [expr {max(1, int(ceil(double($width) / $finger - 1e-9)))}]
    set each [expr {round(double($width) / $fingers * 100) / 100.0}]
    # a finger under the kit's smallest device is refused, never widened,
    # because the drawn cells could not match it
    if {$each < 0.15 - 1e-9} {
        error "$name: $width um in fingers of at most $finger um gives fingers of $each um, under 0.15 um"
    }
    set z1 0.34
    set z2 0.38
    if {$fingers % 2} {
        set area_s [expr {$each * ($z1 + ($fingers - 1) / 2.0 * $z2)}]
        set area_d $area_s
        set perimeter_s [expr {2 * ($each * (($fingers - 1) / 2.0 + 1) + $z1 + ($fingers - 1) / 2.0 * $z2)}]
        set perimeter_d $perimeter_s
    } else {
        set area_s [expr {$each * (2 * $z1 + max(0, ($fingers - 2) / 2.0) * $z2)}]
        set area_d [expr {$each * $z2 / 2 * $fingers}]
        set perimeter_s [expr {2 * ($each * (2 + max($fingers - 2, 0) / 2.0) + 2 * $z1 + max($fingers - 2, 0) / 2.0 * $z2)}]
        set perimeter_d [expr {($each + $z2) * $fingers}]
    }
    set lines {}
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend lines [format "%s_%d %s %s %s %s sg13_lv_%s w=%su l=0.13u ng=1 as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" \
            $name $index $drain $gate $source $body $kind [lo::width $each] \
            [expr {$area_s / $fingers}] [expr {$area_d / $fingers}] \
            [expr {$perimeter_s / $fingers}] [expr {$perimeter_d / $fingers}]]
    }
    join $lines \n
}

proc lo::check {candidate} {
    variable keys
    if {![dict exists $candidate logic]} {error "the candidate names no logic"}
    set logic [dict get $candidate logic]
    if {![dict exists $keys $logic]} {error "unknown pulse logic '$logic'"}
    foreach key [dict get $keys $logic] {
        if {![dict exists $candidate $key]} {error "the $logic candidate has no $key"}
        set value [dict get $candidate $key]
        if {![mixer::is_number $value] || $value <= 0} {error "$key is '$value', not a positive number"}
    }
    if {[dict exists $candidate hold]} {
        set value [dict get $candidate hold]
        if {![mixer::is_number $value] || $value < 0.15} {error "hold is '$value', not a width of at least 0.15 um"}
    }
    foreach key [dict keys $candidate] {
        if {$key ni [list logic hold {*}[dict get $keys $logic]]} {error "the $logic candidate has an unknown key $key"}
    }
    set stages [dict get $candidate stages]
    if {![string is integer -strict $stages]} {error "stages is '$stages', not a whole number"}
    if {[dict get $candidate taper] < 1} {error "taper [dict get $candidate taper] is under 1"}
    if {[dict get $candidate first] < 0.15} {error "first [dict get $candidate first] um is under the 0.15 um device"}
}

# state of the pulse outputs while all four inputs are low: the chains hand the
# gates their inputs inverted once a stage, and a nand2 and inverter give the
# and of its inputs where a nor2 gives the nor
proc lo::rest {candidate} {
    lo::check $candidate
    set odd [expr {[dict get $candidate stages] % 2}]
    if {[dict get $candidate logic] eq "nand2_inv"} {
        return [expr {$odd ? "high" : "low"}]
    }
    return [expr {$odd ? "low" : "high"}]
}

# chain stage widths of nmos, in um
proc lo::stage_widths {candidate} {
    set widths {}
    for {set stage 0} {$stage < [dict get $candidate stages]} {incr stage} {
        lappend widths [expr {[dict get $candidate first] * [dict get $candidate taper] ** $stage}]
    }
    return $widths
}

# the lo path as one subcircuit: four equal chains, then four equal pulse
# gates, each with the input that starts its pulse on the device next to the
# output, so that every phase sees the same stack
proc lo::netlist {candidate} {
    variable pairs
    lo::check $candidate
    set logic [dict get $candidate logic]
    set ratio [dict get $candidate ratio]
    set lines {}

    lappend lines ".subckt lo_chain in out vdd vss"
    set node in
    set stage 0
    set widths [lo::stage_widths $candidate]
    foreach wn $widths {
        incr stage
        set next [expr {$stage == [llength $widths] ? "out" : "n$stage"}]
        lappend lines [lo::device xn$stage $next $node vss vss nmos $wn]
        lappend lines [lo::device xp$stage $next $node vdd vdd pmos [expr {$wn * $ratio}]]
        set node $next
    }
    lappend lines ".ends" ""

    # the start input's pull-up of a nand2 (pull-down of a nor2) only holds the
    # output, because the end input has already turned the output over when the
    # start input leaves, so it may be smaller (hold)
    set gate_n [dict get $candidate gate_n]
    set gate_p [dict get $candidate gate_p]
    set hold [expr {[dict exists $candidate hold] ? [dict get $candidate hold] : ($logic eq "nand2_inv" ? $gate_p : $gate_n)}]
    lappend lines ".subckt lo_pulse start end out vdd vss"
    if {$logic eq "nand2_inv"} {
        lappend lines [lo::device xna bar start stack vss nmos $gate_n]
        lappend lines [lo::device xnb stack end vss vss nmos $gate_n]
        lappend lines [lo::device xpa bar start vdd vdd pmos $hold]
        lappend lines [lo::device xpb bar end vdd vdd pmos $gate_p]
        lappend lines [lo::device xnf out bar vss vss nmos [dict get $candidate final_n]]
        lappend lines [lo::device xpf out bar vdd vdd pmos [dict get $candidate final_p]]
    } else {
        lappend lines [lo::device xpa out start stack vdd pmos $gate_p]
        lappend lines [lo::device xpb stack end vdd vdd pmos $gate_p]
        lappend lines [lo::device xna out start vss vss nmos $hold]
        lappend lines [lo::device xnb out end vss vss nmos $gate_n]
    }
    lappend lines ".ends" ""

    lappend lines ".subckt lo_path LOIP LOIN LOQP LOQN LO_P0 LO_P1 LO_P2 LO_P3 VDD VSS"
    foreach input {ip in qp qn} {
        lappend lines "xchain_$input LO[string toupper $input] chain_$input VDD VSS lo_chain"
    }
    # gates that rest low take the complementary inputs for the same phase
    set swap [expr {[lo::rest $candidate] eq "low" ? {ip in in ip qp qn qn qp} : {}}]
    dict for {phase pair} $pairs {
        lassign [string map $swap $pair] start end
        lappend lines "xpulse_$phase chain_$start chain_$end [string toupper $phase] VDD VSS lo_pulse"
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# the lo deck on a core: options supply (a supply other than the corner's,
# in V) and seed (mismatch of the corner's mos section with a fixed seed)
proc lo::deck {candidate core corner {core_parameters {}} {deck_parameters {}} {options {}}} {
    variable template
    if {[dict exists $options netlist]} {
        set netlist [dict get $options netlist]
    } else {
        set netlist [lo::netlist $candidate]
        dict set deck_parameters inverting [expr {[dict get $candidate stages] % 2}]
    }
    set text [bench::deck $template $core $corner $core_parameters $deck_parameters]
    if {[dict exists $options supply]} {
        set supply [dict get $options supply]
        if {![mixer::is_number $supply] || $supply <= 0} {error "supply '$supply' is not a voltage"}
        if {![regsub {(?n)^\.param vdd=\S+$} $text ".param vdd=$supply" text]} {error "the deck sets no vdd"}
    }
    if {[dict exists $options seed]} {
        set seed [dict get $options seed]
        if {![string is integer -strict $seed] || $seed < 1} {error "seed '$seed' is not a positive whole number"}
        set section [dict get [corners::settings $corner] section]
        if {![regsub "(?n)^(\\.lib cornerMOSlv\\.lib $section)\$" $text "\\1_mismatch\n.option seed=$seed" text]} {
            error "the deck has no mos section $section"
        }
    }
    set newline [string first \n $text]
    return "[string range $text 0 $newline]$netlist[string range $text $newline+1 end]"
}

# one run read strictly: every phase and input once, and nothing after the end
proc lo::parse {text} {
    variable phases
    variable inputs
    set result [dict create phase {} input {} ended 0]
    lassign [mixer::log_lines $text "lo end"] lines ended
    dict set result ended $ended
    foreach {index line} $lines {
        set where "line $index"
        if {[string match "window *" $line]} {
            if {![regexp {^window (\S*) (\S*) (\S*)$} $line -> from to periods]} {error "$where: cannot read '$line'"}
            if {[dict exists $result window]} {error "$where: window given twice"}
            set periods [mixer::value $periods "$where: periods"]
            if {$periods < 1 || $periods != int($periods)} {error "$where: $periods periods"}
            dict set result window [list [mixer::value $from "$where: window"] [mixer::value $to "$where: window"] [expr {int($periods)}]]
        } elseif {[string match "phase *" $line]} {
            if {![regexp {^phase (\S+) mean (\S*) peak (\S*) trough (\S*) fundamental (\S*) (\S*) crossings (\S*)$} $line -> name mean peak trough real imaginary crossings]} {
                error "$where: cannot read '$line'"
            }
            if {$name ni $phases} {error "$where: unknown phase $name"}
            if {[dict exists $result phase $name]} {error "$where: phase $name given twice"}
            set crossings [mixer::value $crossings "$where: $name crossings"]
            if {$crossings < -1e-6 || $crossings > 100 + 1e-6} {error "$where: $name is above mid-supply for $crossings% of the window"}
            dict set result phase $name [dict create \
                mean [mixer::value $mean "$where: $name mean"] peak [mixer::value $peak "$where: $name peak"] \
                trough [mixer::value $trough "$where: $name trough"] \
                real [mixer::value $real "$where: $name fundamental"] imaginary [mixer::value $imaginary "$where: $name fundamental"] \
                crossings $crossings]
        } elseif {[string match "input *" $line]} {
            if {![regexp {^input (\S+) (\S*)$} $line -> name value]} {error "$where: cannot read '$line'"}
            if {$name ni $inputs} {error "$where: unknown input $name"}
            if {[dict exists $result input $name]} {error "$where: input $name given twice"}
            dict set result input $name [mixer::value $value "$where: $name"]
        } elseif {[string match "chain *" $line]} {
            if {![regexp {^chain (\S+) (\S*) (\S*)$} $line -> name rising falling]} {error "$where: cannot read '$line'"}
            if {[dict exists $result chain]} {error "$where: chain given twice"}
            dict set result chain [list [mixer::value $rising "$where: chain rise"] [mixer::value $falling "$where: chain fall"]]
        } elseif {[regexp {^idd_ma =\s*(.*)$} $line -> value]} {
            if {[dict exists $result idd_ma]} {error "$where: idd_ma given twice"}
            dict set result idd_ma [mixer::value $value "$where: idd_ma"]
        } elseif {[string match "gate *" $line]} {
            if {![regexp {^gate (\S+) peak (\S*) min (\S*)$} $line -> name peak low]} {error "$where: cannot read '$line'"}
            if {$name ni {g_p0 g_p1 g_p2 g_p3}} {error "$where: unknown gate $name"}
            if {[dict exists $result gate $name]} {error "$where: gate $name given twice"}
            dict set result gate $name [list [mixer::value $peak "$where: $name peak"] [mixer::value $low "$where: $name min"]]
        } elseif {[string match "supply *" $line]} {
            if {![regexp {^supply (\S*)$} $line -> value]} {error "$where: cannot read '$line'"}
            if {[dict exists $result supply]} {error "$where: supply given twice"}
            dict set result supply [mixer::value $value "$where: supply"]
        } elseif {[string match "run stopped *" $line]} {
            error "$where: $line"
        }
    }

    if {![dict get $result ended]} {error "no end line, ngspice stopped early"}
    foreach name {window idd_ma supply chain} {
        if {![dict exists $result $name]} {error "no $name"}
    }
    lassign [dict get $result window] from to periods
    if {$to <= $from} {error "empty window from $from to $to"}
    foreach name $phases {
        if {![dict exists $result phase $name]} {error "no line for phase $name"}
    }
    foreach name $inputs {
        if {![dict exists $result input $name]} {error "no line for input $name"}
    }
    return $result
}

# high and low level of every switch gate of a run, which older logs lack
proc lo::gate_levels {parsed} {
    set levels {}
    foreach name {g_p0 g_p1 g_p2 g_p3} {
        if {![dict exists $parsed gate $name]} {error "no line for gate $name"}
        dict set levels $name [dict get $parsed gate $name]
    }
    return $levels
}

proc lo::read_run {folder} {
    lo::parse [mixer::read_log [file join $folder run.log]]
}

# angle of x + jy in degrees, folded into -180 to 180
proc lo::fold {degrees} {
    expr {$degrees - 360.0 * round($degrees / 360.0)}
}

# figures of one run: duty of each phase from its mean and from its crossings,
# the i/q phase error from the fundamentals of p0 - p2 and p1 - p3 (positive
# when q lags i by more than a quarter period), supply current, peaks and the
# input capacitance each source sees
proc lo::figures {parsed} {
    variable phases
    set supply [dict get $parsed supply]
    if {$supply <= 0} {error "supply $supply V"}
    set result [dict create duty_pct {} duty_edge_pct {} peak_v {} input_ff [dict get $parsed input]]
    foreach name $phases {
        set phase [dict get $parsed phase $name]
        dict set result duty_pct $name [expr {100 * [dict get $phase mean] / $supply}]
        dict set result peak_v $name [dict get $phase peak]
        dict set result duty_edge_pct $name [dict get $phase crossings]
    }
    set angles {}
    foreach {positive negative} {lo_p0 lo_p2 lo_p1 lo_p3} {
        set x [expr {[dict get $parsed phase $positive real] - [dict get $parsed phase $negative real]}]
        set y [expr {[dict get $parsed phase $positive imaginary] - [dict get $parsed phase $negative imaginary]}]
        if {$x == 0 && $y == 0} {error "$positive - $negative has no fundamental"}
        lappend angles [expr {atan2($y, $x) * 180 / acos(-1)}]
    }
    lassign $angles angle_i angle_q
    dict set result phase_error_deg [lo::fold [expr {$angle_q - $angle_i - 90}]]
    dict set result idd_ma [dict get $parsed idd_ma]
    lassign [dict get $parsed chain] rising falling
    dict set result chain_rise_s $rising
    dict set result chain_fall_s $falling
    return $result
}

# the phase and value furthest from the middle of the duty window
proc lo::worst_duty {duties {low 20} {high 30}} {
    if {![dict size $duties]} {error "no duty"}
    set middle [expr {($low + $high) / 2.0}]
    set worst {}
    dict for {name value} $duties {
        if {$worst eq "" || abs($value - $middle) > abs([lindex $worst 1] - $middle)} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# runs {folder deck ...} on the pool and returns the figures of each folder
proc lo::run {runs {workers {}}} {
    bench::simulate_all $runs $workers
    set results {}
    foreach {folder deck} $runs {
        if {[catch {lo::figures [lo::read_run $folder]} result]} {error "$folder: $result"}
        dict set results $folder $result
    }
    return $results
}

# a mixer bench (gain or two-tone) driven through the lo path in place of the
# ideal 25% pulses: the 50% inputs and route load of the lo deck replace the
# four pulse sources of the shared drive, which is inlined
proc lo::mixer_deck {candidate template corner {core_parameters {}} {deck_parameters {}}} {
    set text [bench::deck $template study_core $corner $core_parameters $deck_parameters]
    set handle [open [file join $bench::root benches mixer_drive.inc]]
    set drive [read $handle]
    close $handle
    set pulses {(?n)^vlo[0-3] LO_P[0-3] 0 pulse\(.*\)$\n}
    if {[regexp -all $pulses $drive] != 4} {error "the shared drive no longer has its four pulse sources"}
    regsub -all $pulses $drive {} drive

    # the lo path holds p3 high at t = 0, where the ideal pulses start with all four low
    set low "v(xdut.g_p3)=\{vb_ic-0.25*k_ic*vdd\}"
    if {[string first $low $drive] < 0} {error "the shared drive no longer starts g_p3 at its off level"}
    set drive [string map [list $low "v(xdut.g_p3)=\{vb_ic+0.75*k_ic*vdd\}"] $drive]
    set handle [open [file join $bench::root sizing lo.sp]]
    set deck [read $handle]
    close $handle
    set lines [list "xlo LOIP LOIN LOQP LOQN LO_P0 LO_P1 LO_P2 LO_P3 VDD 0 lo_path" ".param route=15f"]
    foreach pattern {{(?n)^croute[0-3] .*$} {(?n)^vlo[iq][pn] .*$}} {
        lappend lines {*}[regexp -all -inline $pattern $deck]
    }
    if {[llength $lines] != 10} {error "the lo deck no longer has its route load and inputs"}
    set include ".include [file join $bench::root benches mixer_drive.inc]\n"
    if {[string first $include $text] < 0} {error "$template includes no shared drive"}
    set text [string map [list $include "[join $lines \n]\n$drive"] $text]
    set newline [string first \n $text]
    return "[string range $text 0 $newline][lo::netlist $candidate][string range $text $newline+1 end]"
}
