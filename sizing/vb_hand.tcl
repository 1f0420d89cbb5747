# hand cross-checks of the vb network and of the switch gate stress, for the
# sizing study's forms step (sizing/forms_step.tcl)
source [file join [file dirname [file dirname [file normalize [info script]]]] benches study bench.tcl]

namespace eval vb_hand {
    # the diode's source, as the study core's vb_network has it on VCM
    variable vcm 0.6

    # the diode's I-V is swept from VGS 0 in steps of 1 mV up to this gate
    # voltage, which covers 0.6 V to every supply of the study (at most 1.32 V)
    variable step 0.001
    variable sweep_top 1.5

    # the rppd resistance is taken from one op run of each bar alone, its upper
    # end at this level and 0.2 V across it, body on VSS as in vb_network; the
    # r3_cmc model's field and depletion terms (ecrit 1000, dp 1000) move the
    # resistance by well under 0.1% over the levels of the network
    variable rppd_top 1.2

    # the mirror of form 4: its own device swept over VGS (inner to outer: VDS
    # in 20 mV steps from 0, VGS in 5 mV steps), read by the figure that takes
    # the mirror's VDS into account
    variable mirror_vgs {0.2 0.9 0.005}
    variable mirror_vds {0 0.9 0.02}
    variable rppd_drop 0.2

    # bisection: steps at most, and the width of the bracket where it stops
    variable bisections 200
    variable resolution 1e-9

    variable end_line "vb_hand end"

    # the study core's defaults for what a form may leave out
    variable defaults {ld 0.13u ngd 1 ngm 1}
    variable needs {1 {rw rl wd} 4 {rw rl wd r2 wm}}
}

# a value with an optional spice scale, as a number
proc vb_hand::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|f|p|n|u|m|k)?$} $text -> mantissa suffix]} {
        error "'$text' is not a value"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# the form's parameters with the core's defaults, checked: form 1 (replica) or
# form 4 (replica with the mirrored drop), and every size a positive value
proc vb_hand::form {parameters} {
    variable defaults
    variable needs
    if {[llength $parameters] % 2} {error "form parameters come as name and value pairs"}
    if {![dict exists $parameters vbform]} {error "the form parameters give no vbform"}
    set form [dict get $parameters vbform]
    if {![dict exists $needs $form]} {error "vb form '$form' has no hand figure, only forms 1 and 4"}
    set result [dict merge $defaults $parameters]
    foreach name [list {*}[dict get $needs $form] ld ngd {*}[expr {$form == 4 ? "ngm" : ""}]] {
        if {![dict exists $result $name]} {error "form $form needs $name"}
        if {[catch {vb_hand::si [dict get $result $name]} value] || $value <= 0} {
            error "$name is '[dict get $result $name]', not a positive value"
        }
    }
    foreach name {ngd ngm} {
        if {![string is integer -strict [dict get $result $name]]} {error "$name is '[dict get $result $name]', not a finger count"}
    }
    return $result
}

# the copy ratio of the mirror: wm/wd at the same VGS (and at the same VDS,
# which the hand figure takes, although the mirror's drain sits at vb and the
# diode's at top; the finger counts do not enter, since w is the total width)
proc vb_hand::ratio {parameters} {
    set parameters [vb_hand::form $parameters]
    expr {[vb_hand::si [dict get $parameters wm]] / [vb_hand::si [dict get $parameters wd]]}
}

# the deck: the single diode of the form at the corner, source on vcm and body
# on VSS, its gate and drain swept in 1 mV steps; each rppd bar alone in an op
# run; strict lines for vb_hand::parse and an end line
proc vb_hand::deck {corner parameters} {
    variable vcm
    variable step
    variable sweep_top
    variable rppd_top
    variable rppd_drop
    variable mirror_vgs
    variable mirror_vds
    variable end_line
    set parameters [vb_hand::form $parameters]
    dict with parameters {}
    set low [expr {$rppd_top - $rppd_drop}]
    set lines [list "vb_hand diode and rppd of vb form $vbform at $corner" {*}[corners::header $corner] \
        "xdiode d d s 0 sg13_lv_nmos w=$wd l=$ld ng=$ngd" \
        "vs s 0 $vcm" \
        "vd d 0 $vcm" \
        "xfeed fa fb 0 rppd w=$rw l=$rl" \
        "vfa fa 0 $rppd_top" \
        "vfb fb 0 $low"]
    if {$vbform == 4} {
        lappend lines "xdrop ra rb 0 rppd w=$rw l=$r2" "vra ra 0 $rppd_top" "vrb rb 0 $low" \
            "xmirror dm gm s 0 sg13_lv_nmos w=$wm l=$ld ng=$ngm" "vgm gm 0 $vcm" "vdm dm 0 $vcm"
    }
    lappend lines .control "set num_threads=1" op \
        "let rfeed = $rppd_drop / (-i(vfa))" \
        "echo \"rfeed_ohm = \$&rfeed\""
    if {$vbform == 4} {
        lappend lines "let rdrop = $rppd_drop / (-i(vra))" "echo \"rdrop_ohm = \$&rdrop\""
    }
    lappend lines "dc vd $vcm $sweep_top $step" \
        "let vgs = v(d) - v(s)" \
        "let id = -i(vd)" \
        "let count = length(id)" \
        "let row = 0" \
        "while row lt count" \
        "  let vgs_row = vgs\[row\]" \
        "  let id_row = id\[row\]" \
        "  echo \"iv \$&vgs_row \$&id_row\"" \
        "  let row = row + 1" \
        "end" \

    if {$vbform == 4} {
        lassign $mirror_vgs vgs_from vgs_to vgs_step
        lassign $mirror_vds vds_from vds_to vds_step
        lappend lines "dc vdm [expr {$vcm + $vds_from}] [expr {$vcm + $vds_to}] $vds_step vgm [expr {$vcm + $vgs_from}] [expr {$vcm + $vgs_to}] $vgs_step" \
            "let vgs = v(gm) - v(s)" \
            "let vds = v(dm) - v(s)" \
            "let id = -i(vdm)" \
            "let count = length(id)" \
            "let row = 0" \
            "while row lt count" \
            "  let vgs_row = vgs\[row\]" \
            "  let vds_row = vds\[row\]" \
            "  let id_row = id\[row\]" \
            "  echo \"mirror \$&vgs_row \$&vds_row \$&id_row\"" \
            "  let row = row + 1" \
            "end"
    }
    lappend lines "echo \"$end_line\"" .endc .end
    return [join $lines \n]\n
}

# a run's log, strictly: the resistances once each, every iv row as VGS and
# current with VGS rising and the current never falling, and the end line;
# returns rfeed_ohm, rdrop_ohm when the deck gave it, and table {vgs id ...};
# the mirror rows of a form 4 deck must fill a grid, VDS rising within each
# VGS and the same VDS values at every VGS, with the current never falling
# as VDS rises; they come back as mirror {vgs {...} vds {...} current {{...} ...}}
proc vb_hand::parse {text} {
    variable end_line
    lassign [mixer::log_lines $text $end_line] lines ended
    set result {}
    set table {}
    set blocks {}
    foreach {index line} $lines {
        set where "line $index"
        if {[regexp {^(rfeed_ohm|rdrop_ohm)\M} $line -> name]} {
            if {![regexp {^\w+ = (\S*)$} $line -> value]} {error "$where: cannot read '$line'"}
            if {[dict exists $result $name]} {error "$where: $name given twice"}
            set value [mixer::value $value "$where: $name"]
            if {$value <= 0} {error "$where: $name is $value, not a resistance"}
            dict set result $name $value
        } elseif {[regexp {^iv\M} $line]} {
            if {![regexp {^iv (\S+) (\S+)$} $line -> vgs current]} {error "$where: cannot read '$line'"}
            set vgs [mixer::value $vgs "$where: vgs"]
            set current [mixer::value $current "$where: current"]
            if {[llength $table]} {
                lassign [lrange $table end-1 end] last_vgs last_current
                if {$vgs <= $last_vgs} {error "$where: vgs $vgs does not rise from $last_vgs"}
                if {$current < $last_current} {error "$where: current falls from $last_current to $current at vgs $vgs, the table is not monotonic"}
            }
            lappend table $vgs $current
        } elseif {[regexp {^mirror\M} $line]} {
            if {![regexp {^mirror (\S+) (\S+) (\S+)$} $line -> vgs vds current]} {error "$where: cannot read '$line'"}
            set vgs [mixer::value $vgs "$where: mirror vgs"]
            set vds [mixer::value $vds "$where: mirror vds"]
            set current [mixer::value $current "$where: mirror current"]
            if {[llength $blocks] && [lindex $blocks end 0] == $vgs} {
                lassign [lindex $blocks end 1 end] last_vds last_current
                if {$vds <= $last_vds} {error "$where: mirror vds $vds does not rise from $last_vds"}
                if {$current < $last_current} {error "$where: mirror current falls from $last_current to $current at vgs $vgs, vds $vds"}
                lset blocks end 1 end+1 [list $vds $current]
            } else {
                if {[llength $blocks] && $vgs <= [lindex $blocks end 0]} {error "$where: mirror vgs $vgs does not rise from [lindex $blocks end 0]"}
                lappend blocks [list $vgs [list [list $vds $current]]]
            }
        }
    }
    if {!$ended} {error "no end line, ngspice stopped early"}
    if {[llength $blocks]} {
        set vds_values [lmap pair [lindex $blocks 0 1] {lindex $pair 0}]
        if {[llength $blocks] < 2 || [llength $vds_values] < 2} {error "the mirror rows are not a grid"}
        set currents {}
        foreach block $blocks {
            lassign $block vgs pairs
            if {[lmap pair $pairs {lindex $pair 0}] ne $vds_values} {error "the mirror rows at vgs $vgs do not hold the vds of the first"}
            lappend currents [lmap pair $pairs {lindex $pair 1}]
        }
        dict set result mirror [dict create vgs [lmap block $blocks {lindex $block 0}] vds $vds_values current $currents]
    }
    if {![dict exists $result rfeed_ohm]} {error "no rfeed_ohm"}
    if {[llength $table] < 4} {error "the iv table has [expr {[llength $table] / 2}] rows, not a sweep"}
    dict set result table $table
    return $result
}

# the diode current at a VGS, linear between the rows of the table; outside
# the table is an error, since the solve brackets within it
proc vb_hand::current {table vgs} {
    set count [expr {[llength $table] / 2}]
    set first [lindex $table 0]
    set last [lindex $table end-1]
    if {$vgs < $first || $vgs > $last} {error "vgs $vgs is outside the table, $first to $last"}
    # rows are evenly spaced in the deck, but a planted table need not be
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $table [expr {2 * $middle}]] <= $vgs} {set low $middle} else {set high $middle}
    }
    lassign [lrange $table [expr {2 * $low}] [expr {2 * $low + 1}]] v0 i0
    lassign [lrange $table [expr {2 * $high}] [expr {2 * $high + 1}]] v1 i1
    expr {$i0 + ($i1 - $i0) * ($vgs - $v0) / ($v1 - $v0)}
}

# the root of a falling function of one voltage between low and high, by
# bisection with a count limit; it must change sign over the bracket
proc vb_hand::bisect {function low high} {
    variable bisections
    variable resolution
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low == 0} {return $low}
    if {$f_high == 0} {return $high}
    if {($f_low > 0) == ($f_high > 0)} {
        error "the network's equation does not bracket a root between [format %.4f $low] and [format %.4f $high] V ([format %.4g $f_low] and [format %.4g $f_high] A)"
    }
    for {set count 0} {$count < $bisections && $high - $low > $resolution} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [{*}$function $middle]
        if {($f_middle > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    if {$high - $low > $resolution} {error "the bisection did not settle in $bisections steps"}
    expr {($low + $high) / 2.0}
}

# the index below value in a rising list, so that it and the next bound it
proc vb_hand::interval {values value what} {
    set count [llength $values]
    if {$value < [lindex $values 0] || $value > [lindex $values end]} {
        error "$what $value is outside the mirror table, [lindex $values 0] to [lindex $values end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $value} {set low $middle} else {set high $middle}
    }
    return $low
}

# the mirror's current at its VGS and VDS from its grid: linear in VDS, and
# linear in the log of the current along VGS where both currents are
# positive, since the grid's 5 mV VGS steps span a good part of a decade's
# 60 to 90 mV in weak inversion
proc vb_hand::mirror_current {mirror vgs vds} {
    set vgs_values [dict get $mirror vgs]
    set vds_values [dict get $mirror vds]
    set i [vb_hand::interval $vgs_values $vgs vgs]
    set j [vb_hand::interval $vds_values $vds vds]
    set t [expr {($vds - [lindex $vds_values $j]) / ([lindex $vds_values $j+1] - [lindex $vds_values $j])}]
    set along {}
    foreach row [list $i [expr {$i + 1}]] {
        set currents [lindex [dict get $mirror current] $row]
        lappend along [expr {[lindex $currents $j] + $t * ([lindex $currents $j+1] - [lindex $currents $j])}]
    }
    lassign $along low high
    set u [expr {($vgs - [lindex $vgs_values $i]) / ([lindex $vgs_values $i+1] - [lindex $vgs_values $i])}]
    if {$low > 0 && $high > 0} {return [expr {$low * pow($high / $low, $u)}]}
    expr {$low + $u * ($high - $low)}
}

# the current left over at the diode's gate (top for form 4), feed less diode
# and mirror, in A; the mirror is share - 1 times the diode, or from its own
# grid at vb when the grid is given
proc vb_hand::balance {table rfeed supply vcm share mirror rdrop level} {
    set diode [vb_hand::current $table [expr {$level - $vcm}]]
    if {![llength $mirror]} {return [expr {($supply - $level) / $rfeed - $share * $diode}]}
    set vb [vb_hand::mirrored_vb $mirror $rdrop $vcm $level]
    set copy [vb_hand::mirror_current $mirror [expr {$level - $vcm}] [expr {$vb - $vcm}]]
    expr {($supply - $level) / $rfeed - $diode - $copy}
}

# vb below top for form 4 with the mirror at its own VDS: vb = top - R2 Im(top, vb),
# from vb at vcm (no current) to vb at top
proc vb_hand::mirrored_vb {mirror rdrop vcm top} {
    set low [expr {max($vcm + [lindex [dict get $mirror vds] 0], $vcm)}]
    if {$top <= $low} {return $top}
    vb_hand::bisect [list vb_hand::drop_balance $mirror $rdrop $vcm $top] $low $top
}

proc vb_hand::drop_balance {mirror rdrop vcm top vb} {
    expr {$top - $rdrop * [vb_hand::mirror_current $mirror [expr {$top - $vcm}] [expr {$vb - $vcm}]] - $vb}
}

# vb of the network by hand from the diode table (VGS and current of the
# single diode) and the resistances:
#   form 1: (VDD - VB)/Rfeed = Id(VB)
#   form 4: (VDD - top)/Rfeed = Id(top) (1 + m), VB = top - R2 m Id(top)
# with m = wm/wd; given the mirror's own grid (vb_hand::parse of a form 4
# deck), form 4 takes the mirror's current Im(VGS = top - vcm, VDS = VB - vcm)
# from it instead: (VDD - top)/Rfeed = Id(top) + Im, VB = top - R2 Im.
# Returns vb_v, top_v (vb_v for form 1), current_a (the diode's current) and
# mirror_a (the mirror's, 0 for form 1)
proc vb_hand::solve {parameters table rfeed rdrop supply {vcm 0.6} {mirror {}}} {
    set parameters [vb_hand::form $parameters]
    set form [dict get $parameters vbform]
    foreach {name value} [list rfeed $rfeed supply $supply vcm $vcm] {
        if {![mixer::is_number $value]} {error "$name '$value' is not a number"}
    }
    if {$rfeed <= 0} {error "rfeed $rfeed is not a resistance"}
    if {[llength $table] < 4 || [llength $table] % 2} {error "the table is not vgs and current pairs"}
    set share 1.0
    if {$form == 4} {
        if {![mixer::is_number $rdrop] || $rdrop <= 0} {error "rdrop '$rdrop' is not a resistance"}
        set m [vb_hand::ratio $parameters]
        set share [expr {1.0 + $m}]
    } else {
        set mirror {}
    }
    set low [expr {$vcm + [lindex $table 0]}]
    set high [expr {min($supply, $vcm + [lindex $table end-1])}]
    if {[llength $mirror]} {
        set low [expr {max($low, $vcm + [lindex [dict get $mirror vgs] 0])}]
        set high [expr {min($high, $vcm + [lindex [dict get $mirror vgs] end])}]
    }
    if {$high <= $low} {error "supply $supply V is not above the table's lowest gate $low V"}
    set top [vb_hand::bisect [list vb_hand::balance $table $rfeed $supply $vcm $share $mirror $rdrop] $low $high]
    set current [vb_hand::current $table [expr {$top - $vcm}]]
    set vb $top
    set copy 0.0
    if {$form == 4 && [llength $mirror]} {
        set vb [vb_hand::mirrored_vb $mirror $rdrop $vcm $top]
        set copy [vb_hand::mirror_current $mirror [expr {$top - $vcm}] [expr {$vb - $vcm}]]
    } elseif {$form == 4} {
        set copy [expr {$m * $current}]
        set vb [expr {$top - $rdrop * $copy}]
    }
    dict create vb_v $vb top_v $top current_a $current mirror_a $copy
}

# the hand vb of a form at a corner and supply: the deck run in folder through
# the pool, its log read strictly, and the network solved. For form 4 vb_v
# takes the mirror at its own VDS from its grid, and simple_vb_v is the figure
# with m = wm/wd at the diode's VDS, which reads low by up to 40 mV at 1.32 V,
# where the mirror's drain sits 0.3 V below the diode's
proc vb_hand::figure {folder corner parameters supply {workers 3}} {
    bench::simulate_all [list $folder [vb_hand::deck $corner $parameters]] $workers
    vb_hand::read $folder $parameters $supply
}

# the hand figure from a run of vb_hand::deck already in folder, at a supply;
# the deck holds no supply, so one run serves every supply of its corner
proc vb_hand::read {folder parameters supply} {
    variable vcm
    if {[catch {vb_hand::parse [mixer::read_log [file join $folder run.log]]} parsed]} {error "$folder: $parsed"}
    set rdrop [expr {[dict exists $parsed rdrop_ohm] ? [dict get $parsed rdrop_ohm] : ""}]
    set form [dict get [vb_hand::form $parameters] vbform]
    if {$form == 4 && ($rdrop eq "" || ![dict exists $parsed mirror])} {error "$folder: no rdrop_ohm or mirror rows"}
    set mirror [expr {[dict exists $parsed mirror] ? [dict get $parsed mirror] : ""}]
    set result [vb_hand::solve $parameters [dict get $parsed table] [dict get $parsed rfeed_ohm] $rdrop $supply $vcm $mirror]
    if {$form == 4} {
        set simple [vb_hand::solve $parameters [dict get $parsed table] [dict get $parsed rfeed_ohm] $rdrop $supply $vcm]
        dict set result simple_vb_v [dict get $simple vb_v]
    }
    dict set result rfeed_ohm [dict get $parsed rfeed_ohm]
    if {$rdrop ne ""} {dict set result rdrop_ohm $rdrop}
    return $result
}

# hand against simulated, in whole microvolts so that a case at exactly the
# limit holds; difference_v is hand less simulated
proc vb_hand::compare {hand simulated {limit 0.025}} {
    foreach {name value} [list hand $hand simulated $simulated limit $limit] {
        if {![mixer::is_number $value]} {error "$name '$value' is not a number"}
    }
    if {$limit < 0} {error "limit $limit is negative"}
    set micro [expr {round(1e6 * $hand) - round(1e6 * $simulated)}]
    dict create difference_v [expr {$micro / 1e6}] holds [expr {abs($micro) <= round(1e6 * $limit)}] limit_v $limit
}

# the slopes of vb from figures {{corner supply} vb ...}: dvb_dvdd in V/V over
# 1.08 to 1.32 V at each of ss_cold and ss_hot, and dvb_dt in V/K between
# ss_cold and ss_hot (their temperatures from benches/corners.tcl) at each
# supply; a case missing or given twice is an error
proc vb_hand::slopes {figures} {
    set corners {ss_cold ss_hot}
    set supplies {1.08 1.32}
    if {[llength $figures] % 2} {error "figures come as {corner supply} and vb pairs"}
    set found {}
    foreach {key vb} $figures {
        if {[llength $key] != 2} {error "'$key' is not a corner and a supply"}
        lassign $key corner supply
        if {![mixer::is_number $vb]} {error "vb at $key is '$vb', not a number"}
        if {![mixer::is_number $supply]} {error "supply '$supply' at $corner is not a number"}
        set name ""
        foreach known $supplies {
            if {abs($supply - $known) < 1e-9} {set name $known}
        }
        if {$corner ni $corners || $name eq ""} continue
        if {[dict exists $found "$corner $name"]} {error "vb at $corner $name given twice"}
        dict set found "$corner $name" [expr {double($vb)}]
    }
    foreach corner $corners {
        foreach supply $supplies {
            if {![dict exists $found "$corner $supply"]} {error "no vb at $corner $supply"}
        }
    }
    lassign $supplies low high
    set result {}
    foreach corner $corners {
        dict set result dvb_dvdd $corner [expr {([dict get $found "$corner $high"] - [dict get $found "$corner $low"]) / ($high - $low)}]
    }
    set cold [dict get [corners::settings ss_cold] temp]
    set hot [dict get [corners::settings ss_hot] temp]
    foreach supply $supplies {
        dict set result dvb_dt $supply [expr {([dict get $found "ss_hot $supply"] - [dict get $found "ss_cold $supply"]) / double($hot - $cold)}]
    }
    return $result
}

namespace eval stress_hand {
    # the case as sizing/stress.sp drives it, and what the hand figure needs
    # beside; zin is the mixer's differential input impedance at the switches'
    # side of the dc block at 2.44 GHz, magnitude in ohm and angle in degrees
    # (docs/sizing.md, DC-block capacitor, 1.5 pF at tt), iip3_dbm the tone level
    # where the fundamental would have fallen to nothing by a cubic (empty: no
    # compression), ron the on-resistance and cif the if load of one switch,
    # which the start figure needs
    variable defaults {
        vcm 0.6 prf_dbm 2.68 rs 50 cdc 1.5e-12 rdc 3.75 frf 2.44e9
        zin {1009.7 -46.7} iip3_dbm {} ron 52.09 cif 1e-12
    }
}

# the largest gate-to-channel voltage of the stress bench by hand, with its
# parts. The gate: k = Cc mim / (Cc mim + Cg) of the pulse reaches it; in
# steady mode its mean sits at vb - 0.25 k vdd under 25% pulses, so it peaks
# 0.75 k vdd above vb, and from a low rest its first pulse rises the whole
# k vdd above vb. The channel (the switch's source on the rf side, and its
# drain on the if cap) sits at vcm and swings down by the tone that reaches it:
# the source gives vrf/2 a side behind rs, and the dc block (rdc and cdc mim)
# lies in series.
#  steady: the on switch ties the channel to if caps that already track the
#    40 MHz beat, so the load of a side is half the mixer's differential Zin
#    (the n-path's impedance, taken from the gain run); the cubic compression
#    1 - P/P_iip3 shrinks the swing where the tone nears the iip3.
#  start: in the first lo period the if caps still sit at vcm, so the load of
#    a side is the switch's ron in series with its if cap cif.
# Returns figure_v, gate_peak_v, channel_low_v, swing_v, linear_swing_v,
# share (channel over open-circuit side amplitude), compression and k.
proc stress_hand::figure {vb vdd cc cg mim mode args} {
    variable defaults
    if {[llength $args] % 2} {error "options come as name and value pairs"}
    foreach name [dict keys $args] {
        if {![dict exists $defaults $name]} {error "unknown option $name, not one of [join [dict keys $defaults] {, }]"}
    }
    set options [dict merge $defaults $args]
    foreach {name value} [list vb $vb vdd $vdd cc $cc cg $cg mim $mim] {
        if {![mixer::is_number $value] || ($name ne "vb" && $value <= 0)} {error "$name '$value' is not a positive number"}
    }
    if {$mode ni {steady start}} {error "mode '$mode' is not steady or start"}
    dict with options {}
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frf}]

    set k [expr {$cc * $mim / ($cc * $mim + $cg)}]
    set above [expr {$mode eq "steady" ? 0.75 : 1.0}]
    set gate_peak [expr {$vb + $above * $k * $vdd}]

    # open-circuit amplitude of one side: vrf of the bench is the peak
    # differential voltage that gives prf into 100 ohm, sqrt(8 x 100 x P)
    set power [expr {1e-3 * pow(10, $prf_dbm / 10.0)}]
    set side [expr {sqrt(800 * $power) / 2}]

    # source side: rs and the dc block; load side: a complex impedance
    set source_re [expr {$rs + $rdc}]
    set source_im [expr {-1 / ($omega * $cdc * $mim)}]
    if {$mode eq "steady"} {
        lassign $zin magnitude angle
        set radians [expr {$angle * $pi / 180}]
        set load_re [expr {$magnitude / 2 * cos($radians)}]
        set load_im [expr {$magnitude / 2 * sin($radians)}]
    } else {
        set load_re $ron
        set load_im [expr {-1 / ($omega * $cif)}]
    }
    set share [expr {hypot($load_re, $load_im) / hypot($source_re + $load_re, $source_im + $load_im)}]
    set linear [expr {$share * $side}]

    set compression 1.0
    if {$mode eq "steady" && $iip3_dbm ne ""} {
        set ratio [expr {pow(10, ($prf_dbm - $iip3_dbm) / 10.0)}]
        if {$ratio >= 1} {error "the tone at $prf_dbm dBm is not below the iip3 of $iip3_dbm dBm"}
        set compression [expr {1 - $ratio}]
    }
    set swing [expr {$linear * $compression}]
    set channel_low [expr {$vcm - $swing}]
    dict create figure_v [expr {$gate_peak - $channel_low}] gate_peak_v $gate_peak \
        channel_low_v $channel_low swing_v $swing linear_swing_v $linear share $share \
        compression $compression k $k
}

proc stress_hand::compare {hand simulated {limit 0.050}} {
    vb_hand::compare $hand $simulated $limit
}
