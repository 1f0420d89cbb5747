#!/usr/bin/env tclsh

set sizing_folder [file dirname [file normalize [info script]]]
source [file join $sizing_folder device.tcl]
source [file join $sizing_folder stress.tcl]
source [file join $sizing_folder choose.tcl]
source [file join $sizing_folder lo_step.tcl]
source [file join $sizing_folder dcblock.tcl]
source [file join $sizing_folder vb_step.tcl]
source [file join $sizing_folder forms_step.tcl]
source [file join [file dirname $sizing_folder] benches study ideal_exact.tcl]

namespace eval sizing {
    variable root [file dirname $::sizing_folder]
    variable command "make sizing"
    variable results_file sizing/results.txt

    # the sweep: unit widths (a switch is two units), coupling ratios and vb networks
    variable nf 8
    variable widths {5u 10u 20u}
    variable ratios {0.6 0.7 0.8 0.9}
    variable networks {
        replica {vbform 1 rw 0.5u rl 200u wd 100u ngd 20}
        tapped  {vbform 2 rw 0.5u rl 200u wd 100u ngd 20 tap 0.6}
        divider {vbform 3 rw 0.5u rl 400u tap 0.667}
    }

    # passives held from the study core, and the gate bias time constant rb (cc + cg);
    # rdc is the series resistance of cmim_array_dc at 2.4 GHz (docs/passives.md)
    variable fixed {cdc 5p rdc 3.75 rif 20k cvb 1p}
    variable tau 4e-9

    variable vcm 0.6
    variable flo 2.4e9
    variable bench_corners {tt ss_cold ss_hot}
    variable stress_corners {ff_cold ff_hot}
    variable all_corners {tt ss_cold ss_hot ff_cold ff_hot sf fs}

    # the lo path draws about 2.1 times the charge of its final load (design
    # review of the plan, finding R11), and the bias resistors come on top
    variable overhead 2.1
    variable lo_vdd 1.32

    # settling in lo periods: from the settled start, and from rest
    variable settle_steady 24
    variable settle_start 48

    # state of the pulse outputs while the lo inputs are all low, which the
    # lo candidates must share (chosen on lo start, docs/sizing.md)
    variable rest low
}

proc sizing::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|k|meg)?$} $text -> mantissa suffix]} {
        error "'$text' is not a value"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

proc sizing::point_name {w ratio network} {
    return "w${w}_k${ratio}_$network"
}

# core parameters of a point: cc from the ratio and the gate charge of the
# switch pair at tt, rb from the bias time constant
proc sizing::core_parameters {w ratio network device} {
    variable nf
    variable networks
    variable fixed
    variable tau
    set cgate [expr {2 * [dict get $device tt $w cgate_f]}]
    set cc [expr {$ratio * $cgate / (1 - $ratio)}]
    set rb [expr {$tau / ($cc + $cgate)}]
    set parameters [dict create w $w nf $nf cc [format %.4g $cc] rb [format %.4g $rb]]
    dict merge $parameters $fixed [dict get $networks $network]
}

# vb of every network and the threshold of every switch width at a corner
proc sizing::vb_deck {corner} {
    variable root
    variable networks
    variable widths
    variable nf
    variable vcm
    set lines [list "vb networks and switch threshold at $corner" {*}[corners::header $corner] \
        ".include [file join $root benches study study_core.spice]" \
        "vvdd vdd 0 [dict get [corners::settings $corner] vdd]" \
        "vvcm vcm 0 $vcm"]
    set prints {}
    dict for {network parameters} $networks {
        set form [dict get $parameters vbform]
        set rest [lmap {name value} [dict remove $parameters vbform] {string cat $name = $value}]
        lappend lines "x$network vb_$network vcm vdd 0 vb_network form=$form [join $rest]"
        lappend prints "echo \"vb $network \$&v(vb_$network)\""
    }
    foreach w $widths {
        set tag [string map {. p} $w]
        lappend lines "xa$tag vcm vcm vcm 0 sg13_lv_nmos w=$w l=0.13u ng=$nf"
        lappend prints "echo \"vth $w \$&@n.xa$tag.nsg13_lv_nmos\[vth\]\""
    }
    lappend lines .control "set num_threads=1" op {*}$prints "echo \"vb end\"" .endc .end
    return [join $lines \n]\n
}

proc sizing::vb_parse {text} {
    variable networks
    variable widths
    set result {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {\merror\M} $line]} {error "ngspice says '$line'"}
        if {$line eq "vb end"} {set ended 1; continue}
        if {[regexp {^(vb|vth) (\S+) (\S+)$} $line -> kind name value]} {
            set value [choose::number "$kind $name" $value]
            if {[dict exists $result $kind $name]} {error "$kind $name printed twice"}
            dict set result $kind $name $value
        }
    }
    if {!$ended} {error "the vb run did not reach its end"}
    foreach network [dict keys $networks] {
        if {![dict exists $result vb $network]} {error "no vb of $network"}
    }
    foreach w $widths {
        if {![dict exists $result vth $w]} {error "no threshold of $w"}
    }
    return $result
}

# every run of the sweep, as {kind key figures} records
proc sizing::simulate {folder} {
    variable widths
    variable ratios
    variable networks
    variable nf
    variable all_corners
    variable bench_corners
    variable stress_corners
    variable settle_steady
    variable settle_start
    variable vcm
    set records {}

    # device figures
    set device [device::characterise [file join $folder device] {tt ss_cold} $widths $nf]
    dict for {corner rows} $device {
        dict for {w figures} $rows {
            lappend records [list device [list $corner $w] $figures]
        }
    }

    # vb networks and thresholds
    set runs {}
    foreach corner $all_corners {
        lappend runs [file join $folder vb $corner] [sizing::vb_deck $corner]
    }
    bench::simulate_all $runs
    set vb {}
    foreach corner $all_corners {
        set run [file join $folder vb $corner]
        if {[catch {sizing::vb_parse [mixer::read_log [file join $run run.log]]} parsed]} {
            error "$run: $parsed"
        }
        dict set vb $corner $parsed
        lappend records [list vb $corner $parsed]
    }

    # benches of every point
    set runs {}
    set posts {}
    foreach w $widths {
        foreach ratio $ratios {
            foreach network [dict keys $networks] {
                set point [sizing::point_name $w $ratio $network]
                set core [sizing::core_parameters $w $ratio $network $device]
                foreach corner [concat $bench_corners $stress_corners] {
                    set start [list vb_ic [dict get $vb $corner vb $network] k_ic $ratio]
                    set base [file join $folder points $point $corner]
                    if {$corner in $bench_corners} {
                        lappend runs $base.gain [bench::deck benches/gain.sp study_core $corner $core $start]
                        lappend runs $base.iip3 [bench::deck benches/iip3.sp study_core $corner $core $start]
                        lappend posts [list $point $corner gain] $base.gain [list $point $corner iip3] $base.iip3
                    } else {
                        set steady [dict merge $start [list settle $settle_steady]]
                        lappend runs $base.steady [stress::deck study_core $corner $core $steady]
                        lappend posts [list $point $corner steady] $base.steady
                        foreach mode {start_high start_low} level {1 0} {
                            set from_rest [dict merge $start [list start 1 rest $level settle $settle_start]]
                            lappend runs $base.$mode [stress::deck study_core $corner $core $from_rest]
                            lappend posts [list $point $corner $mode] $base.$mode
                        }
                    }
                }
            }
        }
    }
    bench::simulate_all $runs
    foreach {key run} $posts {
        set kind [lindex $key 2]
        switch -- $kind {
            gain - iip3 {
                set output [bench::post benches/post/$kind.tcl $run]
                set figures [bench::figures $output]
            }
            default {
                set figures [stress::summary $run]
            }
        }
        lappend records [list point $key $figures]
    }
    return $records
}

# ron and gate charge at the chosen point's own gate levels, and the gain of
# ideal switches of that ron, which is the gain that the on-resistance predicts
proc sizing::simulate_chosen {folder derived chosen} {
    variable nf
    set point [dict get $derived points $chosen]
    set w [dict get $point w]
    set corners {tt ss_cold}
    set levels {}
    foreach corner $corners {dict set levels $corner [dict get $point levels $corner]}
    set device [device::characterise [file join $folder chosen] $corners [list $w] $nf $levels]
    set result {}
    foreach corner $corners {
        lappend result [list chosen [list $chosen $corner] [dict get $device $corner $w]]
    }

    set core [dict get $point core]
    set vb [dict get $point vb tt]
    set ideal [ideal_exact::gain [dict create \
        ron [dict get $device tt $w ron_ohm] \
        cg [expr {2 * [dict get $device tt $w cgate_f]}] \
        cc [dict get $core cc] rb [dict get $core rb] \
        cdc [sizing::si [dict get $core cdc]] rif [sizing::si [dict get $core rif]] \
        vb $vb vdd [dict get [corners::settings tt] vdd] vb_ic $vb k_ic [dict get $point ratio]]]
    lappend result [list ideal [list $chosen tt] $ideal]
    return $result
}

proc sizing::write_records {path records} {
    variable command
    set handle [open $path w]
    puts $handle "# generated by sizing/size_iq_mixer.tcl ($command); the sweep's figures, one run a line"
    foreach record $records {puts $handle [list {*}$record]}
    close $handle
}

proc sizing::read_records {path} {
    if {![file isfile $path]} {error "no results at $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set records {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[catch {llength $line} count] || $count != 3} {error "$path line $index does not read as a record"}
        lassign $line kind key figures
        if {$kind ni {device vb point chosen ideal lo lo_sample lo_mixer lo_check dcblock vb_mos vb_start vb_stress form_vb form_hand form_stress form_bench form_start form_lo form_lo_mixer}} {error "$path line $index: unknown record $kind"}
        if {[catch {dict size $figures}]} {error "$path line $index: figures do not read"}
        lappend records [list $kind $key $figures]
    }
    if {![llength $records]} {error "$path holds no record"}
    return $records
}

proc sizing::lowest {values what} {
    if {[llength $values] != 2} {error "$what: [llength $values] values, not the two of I and Q"}
    set numbers [lmap value $values {choose::number $what $value}]
    tcl::mathfunc::min {*}$numbers
}

# figures of every point of the sweep from the records; a point or run that
# is missing is an error, never a dropped point
proc sizing::derive {records} {
    variable widths
    variable ratios
    variable networks
    variable bench_corners
    variable stress_corners
    variable all_corners
    variable overhead
    variable lo_vdd
    variable flo
    variable vcm
    variable rest

    set device {}
    set vb {}
    set runs {}
    set chosen {}
    foreach record $records {
        lassign $record kind key figures
        switch -- $kind {
            device {dict set device {*}$key $figures}
            vb {dict set vb $key $figures}
            point {
                if {[dict exists $runs {*}$key]} {error "run $key is recorded twice"}
                dict set runs {*}$key $figures
            }
            chosen - ideal {
                lassign $key name corner
                if {[dict exists $chosen $kind $corner]} {error "$kind run at $corner is recorded twice"}
                dict set chosen $kind $corner [dict create point $name figures $figures]
            }
        }
    }
    foreach corner {tt ss_cold} {
        foreach w $widths {
            if {![dict exists $device $corner $w]} {error "no device figures of $w at $corner"}
        }
    }
    foreach corner $all_corners {
        if {![dict exists $vb $corner]} {error "no vb figures at $corner"}
    }

    set points {}
    foreach w $widths {
        foreach ratio $ratios {
            foreach network [dict keys $networks] {
                set name [sizing::point_name $w $ratio $network]
                set point [dict create w $w ratio $ratio network $network]
                dict set point core [sizing::core_parameters $w $ratio $network $device]

                foreach corner $bench_corners {
                    foreach bench {gain iip3} figure {cg_db iip3_dbm} {
                        if {![dict exists $runs $name $corner $bench $figure]} {
                            error "$name: the $bench run at $corner gave no $figure"
                        }
                        set value [sizing::lowest [dict get $runs $name $corner $bench $figure] "$name $bench at $corner"]
                        dict set point $bench $corner $value
                    }
                }

                foreach corner $stress_corners {
                    foreach mode {steady start_high start_low} {
                        if {![dict exists $runs $name $corner $mode vgs_max_v]} {
                            error "$name: the $mode gate run at $corner gave no vgs_max_v"
                        }
                        dict set point stress $corner $mode [choose::number "$name $mode" [dict get $runs $name $corner $mode vgs_max_v]]
                    }
                }
                if {![dict exists $runs $name ff_cold steady lo_load_ma]} {error "$name: no lo load current"}
                dict set point lo_sim_ma [choose::number "$name lo_load_ma" [dict get $runs $name ff_cold steady lo_load_ma]]

                # gate levels, off level and lo load from the network's vb
                foreach corner $all_corners {
                    set supply [dict get [corners::settings $corner] vdd]
                    set bias [dict get $vb $corner vb $network]
                    dict set point levels $corner [dict create \
                        gate [expr {$bias + 0.75 * $ratio * $supply}] \
                        low [expr {$bias - 0.25 * $ratio * $supply}]]
                    dict set point vb $corner $bias
                }
                set off [expr {[dict get $point levels ff_hot low] - $vcm}]
                dict set point off_vgs_v $off
                if {![dict exists $runs $name ff_hot steady gate_low_v]} {error "$name: no gate minimum at ff_hot"}
                dict set point off_sim_v [expr {[choose::number "$name gate_low_v" [dict get $runs $name ff_hot steady gate_low_v]] - $vcm}]
                dict set point vth_v [dict get $vb ff_hot vth $w]

                set cgate [expr {2 * [dict get $device tt $w cgate_f]}]
                set cc [dict get $point core cc]
                set rb [dict get $point core rb]
                set series [expr {$cc * $cgate / ($cc + $cgate)}]
                set switched [expr {$flo * $lo_vdd * 4 * $series}]
                set bias_current [expr {0.75 * $ratio ** 2 * $lo_vdd / $rb}]
                dict set point cgate_f $cgate
                dict set point series_f $series
                dict set point lo_load_ma [expr {1e3 * ($switched + $bias_current)}]

                dict set point figures [dict create \
                    gain_db [tcl::mathfunc::min {*}[dict values [dict get $point gain]]] \
                    iip3_dbm [tcl::mathfunc::min {*}[dict values [dict get $point iip3]]] \
                    vgs_max_v [tcl::mathfunc::max {*}[lmap {corner modes} [dict get $point stress] {expr {max([dict get $modes steady], [dict get $modes start_$rest])}}]] \
                    off_margin_v [expr {[dict get $point vth_v] - $off}] \
                    lo_est_ma [expr {1e3 * ($overhead * $switched + $bias_current)}]]
                dict set points $name $point
            }
        }
    }
    dict create device $device vb $vb points $points chosen $chosen
}

proc sizing::chosen_point {derived} {
    set points [dict get $derived points]
    set candidates {}
    dict for {name point} $points {dict set candidates $name [dict get $point figures]}
    choose::pick $candidates
}

proc sizing::engineering {value unit} {
    foreach {scale prefix} {1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale * 0.9995} {return "[format %.4g [expr {$value / $scale}]]$prefix"}
    }
    return [format %.4g $value]
}

proc sizing::banner {mark pick} {
    variable results_file
    lassign [split [dict get $pick id] /] point candidate
    list "$mark sizes of the mixer core chosen by the sizing study, point $point with LO path $candidate (docs/sizing.md)" \
        "$mark generated by sizing/size_iq_mixer.tcl from $results_file, do not edit"
}

proc sizing::sizes_spice {derived pick} {
    variable lo_candidates
    lassign [split [dict get $pick id] /] name candidate
    set point [dict get $derived points $name]
    set lo [dict get $lo_candidates $candidate]
    set core [dict get $point core]
    set lines [list {*}[sizing::banner * $pick] \
        ".param mixer_switch_w=[dict get $core w] mixer_switch_l=0.13u mixer_switch_nf=[dict get $core nf]" \
        ".param mixer_cc=[sizing::engineering [dict get $core cc] F] mixer_rb=[sizing::engineering [dict get $core rb] ohm]" \
        ".param mixer_cdc=[dict get $core cdc] mixer_rif=[dict get $core rif] mixer_cvb=[dict get $core cvb]"]
    set network {}
    foreach name {vbform rw rl wd ngd tap ld r2 wm ngm} {
        if {[dict exists $core $name]} {lappend network "mixer_vb_$name=[dict get $core $name]"}
    }
    lappend lines ".param [join $network]"
    if {[dict exists $core cvbform] && [dict get $core cvbform] == 1} {
        lappend lines "* vb decoupling as an sg13_lv_nmos, gate on vb, drain, source and body on vss"
        lappend lines ".param mixer_cvb_form=1 mixer_cvb_w=[dict get $core cvbw] mixer_cvb_l=[dict get $core cvbl] mixer_cvb_ng=[dict get $core cvbng]"
    }
    set path {}
    dict for {name value} $lo {
        if {$name ne "logic"} {lappend path "mixer_lo_$name=$value"}
    }
    lappend lines "* lo path ([dict get $lo logic]), widths in um, one instance a finger of at most $::lo::finger um"
    lappend lines ".param [join $path]"
    return [join $lines \n]\n
}

proc sizing::sizes_tcl {derived pick} {
    variable lo_candidates
    lassign [split [dict get $pick id] /] name candidate
    set point [dict get $derived points $name]
    set lo [dict get $lo_candidates $candidate]
    set core [dict get $point core]
    set lines [list {*}[sizing::banner # $pick] \
        "namespace eval sizes \{" \
        "    # switch unit (a switch is two units), in um" \
        "    variable switch_w [format %.4g [expr {[sizing::si [dict get $core w]] * 1e6}]]" \
        "    variable switch_l 0.13" \
        "    variable switch_nf [dict get $core nf]" \
        "" \
        "    # capacitors in fF, resistors in ohm" \
        "    variable cc [format %.4g [expr {[dict get $core cc] * 1e15}]]" \
        "    variable rb [format %.0f [format %.4g [dict get $core rb]]]" \
        "    variable cdc [format %.4g [expr {[sizing::si [dict get $core cdc]] * 1e15}]]" \
        "    variable rif [format %.0f [format %.4g [sizing::si [dict get $core rif]]]]" \
        "    variable cvb [format %.4g [expr {[sizing::si [dict get $core cvb]] * 1e15}]]" \
        "" \
        "    # vb network (form 1 replica, 2 tapped replica, 3 divider, 4 replica less a mirrored drop), lengths and widths in um" \
        "    variable vb_form [dict get $core vbform]"]
    foreach name {rw rl wd ld r2 wm} {
        if {[dict exists $core $name]} {
            lappend lines "    variable vb_$name [format %.4g [expr {[sizing::si [dict get $core $name]] * 1e6}]]"
        }
    }
    foreach name {ngd ngm tap} {
        if {[dict exists $core $name]} {lappend lines "    variable vb_$name [dict get $core $name]"}
    }
    if {[dict exists $core cvbform] && [dict get $core cvbform] == 1} {
        lappend lines "" "    # vb decoupling as an nmos with its gate on vb, width and length in um" \
            "    variable cvb_form mos" \
            "    variable cvb_w [format %.4g [expr {[sizing::si [dict get $core cvbw]] * 1e6}]]" \
            "    variable cvb_l [format %.4g [expr {[sizing::si [dict get $core cvbl]] * 1e6}]]" \
            "    variable cvb_ng [dict get $core cvbng]"
    } else {
        lappend lines "" "    # vb decoupling as a cap_cmim array" "    variable cvb_form mim"
    }
    lappend lines "" "    # lo path, widths in um, fingers of at most lo_finger um"
    dict for {name value} $lo {lappend lines "    variable lo_$name $value"}
    lappend lines "    variable lo_finger $::lo::finger"
    lappend lines "\}"
    return [join $lines \n]\n
}

proc sizing::f {format value} {format $format $value}

proc sizing::report {derived lo pick sized} {
    variable command
    variable results_file
    variable nf
    variable widths
    variable networks
    variable all_corners
    variable overhead
    variable lo_vdd
    variable tau
    variable settle_steady
    variable settle_start
    variable rest
    set points [dict get $derived points]
    set device [dict get $derived device]
    set vb [dict get $derived vb]
    lassign [split [dict get $pick id] /] id candidate
    set point [dict get $points $id]
    set core [dict get $point core]
    set k [dict get $point ratio]
    set switch_um [expr {2e6 * [sizing::si [dict get $point w]]}]
    set first [sizing::chosen_point $derived]

    set out {}
    lappend out "# Sizing of the mixer switches, their gate drive, the LO path, the DC block and the VB network" ""
    set verdict [expr {[dict get $pick holds]
        ? "Together they hold every limit with the margin that the table at the end asks for."
        : "No combination of switch point and LO path holds every limit with its margin, and this is the best one found. Its least margin is on [dict get $pick least] ([sizing::f %.2f [dict get $pick score]] of the margin it must keep)."}]
    set bias [lmap corner $all_corners {dict get $point vb $corner}]
    lappend out "The chosen point ($id) has switches of [sizing::f %.3g $switch_um] um, each two units of [sizing::f %.3g [expr {$switch_um / 2}]] um in $nf fingers at 0.13 um, coupling caps of [sizing::f %.0f [expr {[dict get $core cc] * 1e15}]] fF for a coupling ratio k of $k, gate bias resistors of [sizing::f %.3g [expr {[dict get $core rb] / 1e3}]] kohm, and VB from the [dict get $point network] network, which gives [sizing::f %.3f [tcl::mathfunc::min {*}$bias]] to [sizing::f %.3f [tcl::mathfunc::max {*}$bias]] V over the corners. Its LO path is the candidate $candidate of the section on the LO path, whose pulse gates rest $rest. The DC-block caps are [sizing::f %.3g [expr {1e12 * [sizing::si [dict get $sized core cdc]]}]] pF and the VB network is [dict get $sized variant] of the section on VB at LO start[expr {[dict size [dict get $sized forms]] ? ", with its feed and diode replaced by the [dict get $sized forms chosen] form of the section on VB forms" : ""}]. $verdict"
    lappend out ""
    lappend out "The switch figures are from the schematic study core (benches/study/study_core.spice, four switch_quad cells with ideal coupling, bias and dc-block passives) with ideal 25% LO pulses of 25 ps edges, through the gain bench (benches/gain.sp), the two-tone bench (benches/iip3.sp) and the gate-stress bench (sizing/stress.sp). With ideal pulses the sweep would choose [dict get $first id], on an LO current estimated as 2.1 times the gate load. The LO path figures are from the same core driven by the LO path of each candidate (sizing/lo.sp, and the gain and two-tone benches with the LO path in place of the ideal pulses), and they replace that estimate. The command `$command` runs every step: the sweep, the LO path step, the checks of the chosen combination, the DC-block and VB network steps at the chosen point and the VB form step, and `--lo`, `--checks`, `--network` or `--forms` runs a step again on the recorded sweep. Each records every run's figures in $results_file, and `tclsh sizing/size_iq_mixer.tcl --from $results_file` wrote this report and mixer/sizes.tcl and mixer/sizes.spice from that record."
    lappend out ""
    lappend out "Every ngspice run of the study goes through the run pool of benches/study/bench.tcl, which sets a breakpoint (`stop after`) just before the run's transient, so that the run stops after $bench::bound_factor times the transient's span over its largest step, plus $bench::bound_extra, accepted time points. A run at a fixed step takes about its span over its step, and a few more points after each source breakpoint, so the VB start run, with eight pulse and step sources at 50 steps a period, takes about 2.2 times its span over its step (test start-bound-room). A run that reaches the bound has a collapsing step, and the pool fails it and names its deck by the title line. ngspice accepts the itl5 option of SPICE, a limit on the iterations of a whole transient, but a run with itl5 at 50 went on to its 10008 points (test pool-itl5-unused), so the count of accepted points stands in for it. Each attempt at a point takes at most itl4 Newton iterations, and a failed attempt cuts the step until ngspice ends the run below its smallest step. Operating points and the single-frequency AC runs are bounded by ngspice's own counts, itl1 iterations with its gmin and source steps. The record was made before the pool set the bound."
    lappend out ""

    # switch device
    lappend out "## Switch device" ""
    lappend out "One switch is two units in parallel, with drain and source at VCM (0.6 V) and the body on VSS. The on-resistance is taken with the gate at VCM + VDD, from a 1 mV step across the switch, and is compared with 1/gds of the operating point. The gate capacitance is the charge that the gate takes from VCM to VCM + VDD over that swing, compared with the average of the small-signal Cgg over the same swing. Each pair agrees within 2%, or the script stops."
    lappend out ""
    lappend out "| Switch width (um) | Corner | Ron (ohm) | 1/gds (ohm) | Gate charge over swing (fF) | Average Cgg (fF) |"
    lappend out "|---|---|---|---|---|---|"
    foreach w $widths {
        foreach corner {tt ss_cold} {
            set row [dict get $device $corner $w]
            lappend out "| [sizing::f %.3g [expr {2e6 * [sizing::si $w]}]] | $corner | [sizing::f %.2f [dict get $row ron_ohm]] | [sizing::f %.2f [dict get $row gds_ron_ohm]] | [sizing::f %.2f [expr {[dict get $row cgate_f] * 1e15}]] | [sizing::f %.2f [expr {[dict get $row cgg_avg_f] * 1e15}]] |"
        }
    }
    lappend out ""
    set chosen [dict get $derived chosen]
    set tt_row [dict get $chosen chosen tt figures]
    set ss_row [dict get $chosen chosen ss_cold figures]
    lappend out "At the chosen point's own gate levels the switch reads [sizing::f %.2f [dict get $tt_row ron_ohm]] ohm at tt (gate at [sizing::f %.3f [dict get $tt_row gate_v]] V) and [sizing::f %.2f [dict get $ss_row ron_ohm]] ohm at ss_cold (gate at [sizing::f %.3f [dict get $ss_row gate_v]] V). Its gate charge over the swing from the off level is [sizing::f %.2f [expr {[dict get $tt_row cgate_f] * 1e15}]] fF at tt and [sizing::f %.2f [expr {[dict get $ss_row cgate_f] * 1e15}]] fF at ss_cold."
    lappend out ""

    # ideal gain
    set half [expr {20 * log10(2 / acos(-1))}]
    set quarter [expr {20 * log10(2 * sqrt(2) / acos(-1))}]
    set thesis -1.32
    lappend out "## Ideal conversion gain" ""
    lappend out "| LO | Expression | Closed form (dB) | Reference BLE thesis, Table 3 (dB) | Thesis less closed form (dB) |"
    lappend out "|---|---|---|---|---|"
    lappend out "| 50%, double-balanced (reference BLE thesis, Section 3.2) | 20 log10(2/pi) | [sizing::f %.2f $half] | $thesis | [sizing::f %+.2f [expr {$thesis - $half}]] |"
    lappend out "| 25% | 20 log10(2 sqrt 2/pi) | [sizing::f %.2f $quarter] | $thesis | [sizing::f %+.2f [expr {$thesis - $quarter}]] |"
    lappend out ""
    lappend out "The thesis's post-layout figure lies above the 50% closed form, which real switches cannot pass, and [sizing::f %.2f [expr {$quarter - $thesis}]] dB under the 25% closed form, so it is a 25% figure, as its receiver's LO is (Section 5.3)."
    lappend out ""

    # vb
    lappend out "## VB networks" ""
    lappend out "VB is made on chip from VDD, in one of three forms. The replica is VCM plus the VGS of a diode-connected sg13_lv_nmos (L 0.13 um, source on VCM, body on VSS) fed from VDD through rppd, so that VB follows the switch threshold. The tapped replica takes VB at a fraction of that VGS through an rppd divider, and the divider takes VB at a fraction of VDD. The rppd bars are drawn in benches/study/study_core.spice (vb_network). The threshold is that of the kit's model at VGS = VDS = 0 with the source at VCM."
    lappend out ""
    lappend out "| Network | Form | rppd width (um) | Feed or divider length (um) | Diode width (um) | Fraction |"
    lappend out "|---|---|---|---|---|---|"
    dict for {network parameters} $networks {
        set form [dict get {1 replica 2 {tapped replica} 3 divider} [dict get $parameters vbform]]
        set cells {}
        foreach name {rw rl wd} {
            lappend cells [expr {[dict exists $parameters $name] ? [sizing::f %.3g [expr {1e6 * [sizing::si [dict get $parameters $name]]}]] : "none"}]
        }
        set fraction [expr {[dict exists $parameters tap] ? [dict get $parameters tap] : "none"}]
        lappend out "| $network | $form | [join $cells { | }] | $fraction |"
    }
    lappend out ""
    lappend out "| VB (V) | [join $all_corners { | }] |"
    lappend out "|---|[string repeat ---| [llength $all_corners]]"
    foreach network [dict keys $networks] {
        lappend out "| $network | [join [lmap corner $all_corners {sizing::f %.3f [dict get $vb $corner vb $network]}] { | }] |"
    }
    foreach w $widths {
        lappend out "| threshold, [sizing::f %.3g [expr {1e6 * [sizing::si $w]}]] um unit | [join [lmap corner $all_corners {sizing::f %.3f [dict get $vb $corner vth $w]}] { | }] |"
    }
    lappend out ""

    # sweep
    lappend out "## Sweep" ""
    lappend out "Cc is set from k and the gate charge of the two switches on a gate net at tt, and Rb gives a bias time constant Rb (Cc + Cg) of [sizing::f %.3g [expr {$tau * 1e9}]] ns. The gain is the lower of I and Q, and the IIP3 the lower of I and Q from the worse IM3 product, at -30 and -20 dBm a tone. The off-state VGS is the off level VB - 0.25 k VDD less VCM at ff_hot, and its margin is the threshold less that VGS. The largest gate voltage is that of the next section."
    lappend out ""
    lappend out "| Point | Switch (um) | k | Cc (fF) | Rb (kohm) | Gain, worst (dB) | IIP3 ss_cold (dBm) | IIP3 ss_hot (dBm) | IIP3 tt (dBm) | Off VGS ff_hot (V) | Threshold margin (V) | Largest gate voltage (V) | LO estimate (mA) | Least margin |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name row} $points {
        set figures [dict get $row figures]
        lassign [choose::least [choose::scores $figures]] least score
        lappend out "| $name | [sizing::f %.3g [expr {2e6 * [sizing::si [dict get $row w]]}]] | [dict get $row ratio] | [sizing::f %.0f [expr {[dict get $row core cc] * 1e15}]] | [sizing::f %.3g [expr {[dict get $row core rb] / 1e3}]] | [sizing::f %.2f [dict get $figures gain_db]] | [sizing::f %.2f [dict get $row iip3 ss_cold]] | [sizing::f %.2f [dict get $row iip3 ss_hot]] | [sizing::f %.2f [dict get $row iip3 tt]] | [sizing::f %.3f [dict get $row off_vgs_v]] | [sizing::f %.3f [dict get $figures off_margin_v]] | [sizing::f %.3f [dict get $figures vgs_max_v]] | [sizing::f %.2f [dict get $figures lo_est_ma]] | [sizing::f %.2f $score] ($least) |"
    }
    lappend out ""

    # gate stress
    lappend out "## Gate voltage with the largest RF input" ""
    lappend out "Each figure is the largest gate-to-source or gate-to-drain voltage of any of the eight switches with a +2.68 dBm tone at 2.44 GHz from the 100 ohm source, read over a whole 25 ns beat of RF and LO. The steady runs start from the settled gate levels and read the beat after $settle_steady LO periods. The start runs hold the pulse outputs at rest, high or low, for one LO period with every gate at VB, then run the LO for $settle_start periods and a beat, and read the whole run. The limit is 1.65 V, taken on the worse of steady and start from the rest state of the pulse gates, which rest $rest (the VB network section gives the reason)."
    lappend out ""
    lappend out "| Point | ff_cold steady | ff_cold start, rest high | ff_cold start, rest low | ff_hot steady | ff_hot start, rest high | ff_hot start, rest low |"
    lappend out "|---|---|---|---|---|---|---|"
    dict for {name row} $points {
        set stress [dict get $row stress]
        set cells {}
        foreach corner {ff_cold ff_hot} {
            foreach mode {steady start_high start_low} {lappend cells [sizing::f %.3f [dict get $stress $corner $mode]]}
        }
        lappend out "| $name | [join $cells { | }] |"
    }
    lappend out ""

    # gate load
    lappend out "## Gate load of the LO path" ""
    lappend out "Each pulse gate drives its coupling cap in series with the gates of two switches, and the bias resistors draw 0.75 k^2 VDD / Rb from the four phases together. The gate load current is f VDD times the four series loads plus that term, at 2.4 GHz and [sizing::f %.2f $lo_vdd] V with the gate charge at tt. The LO estimate takes the switched part [sizing::f %.1f $overhead] times, for the stage inputs, drains and pulse gates of the LO path (design review of the plan, finding R11), against the 3 mA of lo_supply_current. The simulated figure is the charge that the four ideal pulse sources deliver on their rising side in the steady ff_cold run, as a mean current."
    lappend out ""
    lappend out "| Point | Gate charge per phase (fF) | Series load per phase (fF) | Gate load current (mA) | Simulated at ff_cold (mA) | LO estimate (mA) |"
    lappend out "|---|---|---|---|---|---|"
    dict for {name row} $points {
        lappend out "| $name | [sizing::f %.1f [expr {[dict get $row cgate_f] * 1e15}]] | [sizing::f %.1f [expr {[dict get $row series_f] * 1e15}]] | [sizing::f %.3f [dict get $row lo_load_ma]] | [sizing::f %.3f [dict get $row lo_sim_ma]] | [sizing::f %.2f [dict get $row figures lo_est_ma]] |"
    }
    lappend out ""

    # chosen point
    set ideal [dict get $chosen ideal tt figures]
    lappend out "## Gain that the on-resistance predicts" ""
    lappend out "Ideal switches of the chosen point's on-resistance at tt ([sizing::f %.2f [dict get $tt_row ron_ohm]] ohm), with its coupling caps, bias resistors and VB at tt, give [sizing::f %.3f [dict get $ideal cg_i_db]] dB on I and [sizing::f %.3f [dict get $ideal cg_q_db]] dB on Q through the gain bench's source, load and window, from the direct integration of benches/study/ideal_exact.tcl. The study core reads [sizing::f %.3f [dict get $point gain tt]] dB at tt, the lower of I and Q, so the switches lose [sizing::f %.2f [expr {min([dict get $ideal cg_i_db], [dict get $ideal cg_q_db]) - [dict get $point gain tt]}]] dB beyond their on-resistance at schematic level."
    lappend out ""

    lappend out "## Cross-checks" ""
    set formula [dict get $point off_vgs_v]
    set simulated [dict get $point off_sim_v]
    lappend out "The off-state VGS of the sweep comes from the formula VB - 0.25 k VDD - VCM. At the chosen point it is [sizing::f %.3f $formula] V at ff_hot, and the lowest gate voltage of the steady ff_hot run, less VCM, is [sizing::f %.3f $simulated] V, which also holds the RF tone's pull on the gates and the corner's own gate charge."
    lappend out ""
    set formula [dict get $point lo_load_ma]
    set simulated [dict get $point lo_sim_ma]
    lappend out "The gate load current of the chosen point is [sizing::f %.3f $formula] mA from the formula above and [sizing::f %.3f $simulated] mA from the pulse sources of the steady ff_cold run, [sizing::f %.1f [expr {100 * abs($formula - $simulated) / $simulated}]]% apart. The formula takes the gate charge at tt."
    lappend out ""

    lappend out {*}[sizing::report_lo $derived $lo $pick]
    lappend out {*}[sizing::report_dcblock [dict get $sized dcblock]]
    lappend out {*}[sizing::report_vb [dict get $sized vb]]
    lappend out {*}[sizing::report_rest $sized]
    lappend out {*}[sizing::report_forms [dict get $sized forms]]

    lappend out "## Chosen point and LO path" ""
    lappend out "The chosen combination is the screened one whose least margin is greatest, each margin counted in units of the margin it must keep. On a tie the smaller supply current wins."
    lappend out ""
    set stress [dict get $point stress]
    lappend out "The pulse gates of the LO path rest $rest. At ff_cold the chosen point reads [sizing::f %.3f [dict get $stress ff_cold steady]] V steady, [sizing::f %.3f [dict get $stress ff_cold start_high]] V from a start at a high rest and [sizing::f %.3f [dict get $stress ff_cold start_low]] V from a start at a low rest, and at ff_hot [sizing::f %.3f [dict get $stress ff_hot steady]], [sizing::f %.3f [dict get $stress ff_hot start_high]] and [sizing::f %.3f [dict get $stress ff_hot start_low]] V, all with ideal pulses."
    lappend out ""
    lappend out "| Figure | Value | Limit | Margin | Margin to keep |"
    lappend out "|---|---|---|---|---|"
    set figures [dict get $lo combinations [dict get $pick id] figures]
    set descriptions {
        gain_db {conversion gain through the LO path, worst of tt, ss_cold and ss_hot}
        iip3_dbm {IIP3 through the LO path, worst of tt, ss_cold and ss_hot}
        vgs_max_v {largest gate voltage with the +2.68 dBm tone, ff_cold and ff_hot, ideal pulses}
        off_margin_v {threshold less off-state VGS at ff_hot}
        duty_margin {duty of every phase at 1.2 V, both measures, distance to 20 or 30%}
        phase_deg {I/Q phase error at every corner, largest magnitude}
        phase_3sigma {I/Q phase error over the mismatch samples at tt, magnitude of the mean plus 3 sigma}
        idd_ma {supply current of the LO path, largest over the corners}
    }
    foreach name [choose::names lo_limits] {
        set row [choose::limit $name lo_limits]
        set value [dict get $figures $name]
        set margin [expr {[dict get $row sense] eq "min" ? $value - [dict get $row limit] : [dict get $row limit] - $value}]
        set sign [expr {[dict get $row sense] eq "min" ? "at least" : "at most"}]
        lappend out "| [dict get $descriptions $name] | [sizing::f %.3f $value] [dict get $row unit] | $sign [dict get $row limit] [dict get $row unit] | [sizing::f %.3f $margin] [dict get $row unit] | [dict get $row margin] [dict get $row unit] |"
    }
    lappend out ""
    set final [dict get $sized core]
    set cdc [sizing::si [dict get $final cdc]]
    set parts [dict get $sized vb variants $rest [dict get $sized variant] parts]
    set dcblock_area [expr {2 * 2 * 1e15 * $cdc / 1.5}]
    if {[dict size [dict get $sized forms]]} {
        set form [dict get $sized forms chosen]
        set network_text "the $form form of the section on VB forms ([sizing::form_parts [dict get $sizing::forms $form]]) with the decoupling of [dict get $sized variant] and Cvb of [sizing::f %.3g [expr {1e12 * [sizing::si [dict get $final cvb]]}]] pF"
        set area_text "the VB network of [dict get $sized variant] about [sizing::f %.0f [dict get $parts total]] um2 on the bases of the VB section, before the $form form replaced its feed and diode"
    } else {
        set network_text "the VB network [dict get $sized variant]: a feed of [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $final rl]]}]] um, a diode of [sizing::f %.4g [expr {1e6 * [sizing::si [dict get $final wd]]}]] um in [dict get $final ngd] fingers and Cvb of [sizing::f %.3g [expr {1e12 * [sizing::si [dict get $final cvb]]}]] pF"
        set area_text "the VB network about [sizing::f %.0f [dict get $parts total]] um2 on the bases of the VB section"
    }
    lappend out "The sizes carry a DC-block cap of [sizing::f %.3g [expr {1e12 * $cdc}]] pF and $network_text. The two DC-block caps take about [sizing::f %.0f $dcblock_area] um2 at twice their plate area at 1.5 fF/um2, and $area_text. The block's estimate is in docs/area.md."
    lappend out ""
    return [join $out \n]
}

# the rest state's choice and its reason
proc sizing::report_rest {network} {
    variable rest
    set states [dict get $network states states]
    set out {}
    lappend out "## Rest state of the pulse gates" ""
    lappend out "Of the two rest states, the one chosen has a VB network that holds both bounds on LO start and keeps the gate voltage from start at or under 1.60 V, 1.65 V less the 0.05 V kept, and of those the smaller area."
    lappend out ""
    lappend out "| Rest | VB network | Area (um2) | Largest gate voltage, steady and from start (V) | Holds |"
    lappend out "|---|---|---|---|---|"
    dict for {state row} $states {
        if {[dict get $row variant] eq ""} {
            lappend out "| $state | none holds the bounds | | | no |"
            continue
        }
        lappend out "| $state | [dict get $row variant] | [sizing::f %.0f [dict get $row area]] | [sizing::f %.3f [dict get $row vgs_max_v]] | [expr {[dict get $row holds] ? "yes" : "no"}] |"
    }
    lappend out ""
    set other [expr {$rest eq "low" ? "high" : "low"}]
    set chosen [dict get $states $rest]
    if {![dict exists $states $other] || [dict get $states $other variant] eq ""} {
        set reason "no network of the sweep holds the bounds with a $other rest"
    } elseif {![dict get $states $other holds]} {
        set reason "the $other rest's network lets the gate voltage reach [sizing::f %.3f [dict get $states $other vgs_max_v]] V"
    } else {
        set reason "its network takes [sizing::f %.0f [dict get $chosen area]] um2 against [sizing::f %.0f [dict get $states $other area]] um2 for a $other rest"
    }
    lappend out "The pulse gates rest $rest, because $reason. The core's sizes carry the $rest rest's network, [dict get $network variant], and the DC-block cap of the DC-block section."
    lappend out ""
    return $out
}

proc sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# sizes and report from the records, into the tree under out
proc sizing::outputs {records out} {
    set derived [sizing::derive $records]
    set lo [sizing::derive_lo $derived $records]
    set pick [sizing::chosen_lo $lo]
    set point_name [lindex [split [dict get $pick id] /] 0]
    set chosen [dict get $derived chosen]
    foreach {kind corner} {chosen tt chosen ss_cold ideal tt} {
        if {![dict exists $chosen $kind $corner]} {error "no $kind run of the chosen point at $corner is recorded"}
        set recorded [dict get $chosen $kind $corner point]
        if {$recorded ne $point_name} {
            error "the $kind run at $corner is of $recorded, but the study chooses $point_name"
        }
    }
    set network [sizing::derive_network $derived $records $pick]
    set forms [sizing::derive_forms $derived $records $pick]
    dict set network forms $forms
    if {[dict size $forms]} {
        dict set network core [sizing::form_core [dict get $derived device] [dict get $network core] \
            [dict get $forms chosen] [dict get $forms w] [dict get $forms ratio]]
    }
    set report [sizing::report $derived $lo $pick $network]
    dict set derived points $point_name core [dict get $network core]
    sizing::write_file [file join $out mixer sizes.tcl] [sizing::sizes_tcl $derived $pick]
    sizing::write_file [file join $out mixer sizes.spice] [sizing::sizes_spice $derived $pick]
    sizing::write_file [file join $out docs sizing.md] $report\n
    return $report
}

# the chosen point as the network steps take it
proc sizing::network_point {derived pick} {
    set name [lindex [split [dict get $pick id] /] 0]
    dict merge [dict get $derived points $name] [list name $name]
}

# the rest state: of each state's chosen vb network, the one that also holds
# the gate voltage from start with its margin, and of those the smaller area
proc sizing::choose_rest {vb} {
    variable stress_corners
    set stress [dict get $vb stress]
    set states {}
    dict for {state variant} [dict get $vb choice] {
        if {$variant eq ""} {
            dict set states $state [dict create variant "" holds 0]
            continue
        }
        set worst {}
        foreach corner $stress_corners {
            foreach mode {steady start} {
                if {![dict exists $stress $state $variant $corner $mode vgs_max_v]} {
                    error "rest $state, $variant: no $mode gate run at $corner"
                }
                set value [choose::number "rest $state $mode vgs_max_v" [dict get $stress $state $variant $corner $mode vgs_max_v]]
                if {$worst eq "" || $value > $worst} {set worst $value}
            }
        }
        set area [dict get $vb variants $state $variant area]
        set holds [expr {[choose::score vgs_max_v $worst] >= 1}]
        dict set states $state [dict create variant $variant area $area vgs_max_v $worst holds $holds]
    }
    set best ""
    foreach state [lsort [dict keys $states]] {
        set row [dict get $states $state]
        if {![dict get $row holds]} continue
        if {$best eq "" || [dict get $row area] < [dict get $states $best area]} {set best $state}
    }
    if {$best eq ""} {error "no rest state has a vb network that holds its bounds and the gate voltage from start"}
    dict create rest $best states $states
}

# dc-block cap, vb network and rest state of the chosen point, and the core
# that the sizes carry
proc sizing::derive_network {derived records pick} {
    variable rest
    set point [sizing::network_point $derived $pick]
    set dcblock [sizing::derive_dcblock $records $point]
    set cdc [dict get $dcblock chosen]
    if {$cdc eq ""} {error "no DC-block cap keeps the gain and the margins"}
    set vb [sizing::derive_vb $records $point]
    set states [sizing::choose_rest $vb]
    set chosen [dict get $states rest]
    if {$chosen ne $rest} {
        error "the vb step chooses a $chosen rest, but the lo candidates rest $rest; set sizing::rest and the candidates' stages, then run --lo again"
    }
    set variant [dict get $states states $chosen variant]
    set core [sizing::vb_core $point $variant [dict get $vb mos]]
    dict set core cdc $cdc
    dict create point $point dcblock $dcblock vb $vb states $states variant $variant core $core
}

# the dc-block and vb network steps at the chosen point: the dc-block sweep,
# the lo start of every vb network variant, and the gate voltage from start
# with each rest state's choice
proc sizing::simulate_network {folder derived pick} {
    variable rest
    set point [sizing::network_point $derived $pick]
    set records [sizing::simulate_dcblock [file join $folder dcblock] $point $rest]
    lappend records {*}[sizing::simulate_vb [file join $folder vb] $point]
    set choice [dict get [sizing::derive_vb $records $point] choice]
    dict for {state variant} $choice {
        if {$variant eq ""} continue
        lappend records {*}[sizing::simulate_vb_stress [file join $folder vb] $point $variant $state]
    }
    return $records
}

proc sizing::main {arguments} {
    variable root
    variable results_file
    set from [file join $root $results_file]
    set out $root
    set simulate all
    set step all
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --from {
                if {![llength $arguments]} {error "--from needs a results file"}
                set arguments [lassign $arguments from]
                set simulate none
            }
            --lo - --checks - --network - --forms {
                set step [string range $option 2 end]
            }
            --out {
                if {![llength $arguments]} {error "--out needs a folder"}
                set arguments [lassign $arguments out]
            }
            default {error "unknown option $option"}
        }
    }
    if {$step ne "all"} {set simulate $step}
    set folder [file join $root build sizing]

    # a step again on the record drops its own records and those of the steps after it
    set forms {form_vb form_hand form_stress form_bench form_start form_lo form_lo_mixer}
    set network {dcblock vb_mos vb_start vb_stress}
    set dropped [dict create \
        lo [list lo lo_sample lo_mixer lo_check chosen ideal {*}$network {*}$forms] \
        checks {lo_check chosen ideal} \
        network [list {*}$network {*}$forms] \
        forms $forms]
    switch -- $simulate {
        all {
            set records [sizing::simulate $folder]
        }
        lo - checks - network - forms {
            set records {}
            foreach record [sizing::read_records $from] {
                if {[lindex $record 0] ni [dict get $dropped $simulate]} {lappend records $record}
            }
        }
    }
    if {$simulate ne "none"} {
        # each step's records are kept as they come, so a later step that stops
        # can be run again on them with --checks or --network and --from
        set partial [file join $folder partial.txt]
        file mkdir $folder
        sizing::write_records $partial $records
        set derived [sizing::derive $records]
        if {$simulate in {all lo}} {
            lappend records {*}[sizing::simulate_lo $folder $derived]
            sizing::write_records $partial $records
        }
        set pick [sizing::chosen_lo [sizing::derive_lo $derived $records]]
        if {$simulate in {all lo checks}} {
            set point_name [lindex [split [dict get $pick id] /] 0]
            lappend records {*}[sizing::simulate_chosen $folder $derived $point_name]
            lappend records {*}[sizing::simulate_lo_checks $folder $derived $pick]
            sizing::write_records $partial $records
        }
        if {$simulate in {all lo network}} {
            lappend records {*}[sizing::simulate_network $folder $derived $pick]
            sizing::write_records $partial $records
        }
        if {$simulate in {all lo network forms}} {
            set network [sizing::derive_network $derived $records $pick]
            lappend records {*}[sizing::simulate_forms [file join $folder forms] $derived $pick $network]
        }
        sizing::write_records $from $records
    }
    puts [sizing::outputs [sizing::read_records $from] $out]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
