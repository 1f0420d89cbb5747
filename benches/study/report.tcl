#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here ideal_exact.tcl]

namespace eval report {
    variable root $::bench::root
    variable scratch [file join $root build study]
    variable output [file join $root docs bench-study.md]
    variable command "tclsh benches/study/report.tcl"
}

proc report::parsed {name} {
    variable scratch
    mixer::parse [mixer::read_log [file join $scratch $name run.log]]
}

proc report::figures {name post} {
    variable scratch
    dict get [bench::figures [bench::post benches/post/$post.tcl [file join $scratch $name]]] \
        [dict get {gain cg_db iip3 iip3_dbm} $post]
}

proc report::gate_peak {parsed} {
    tcl::mathfunc::max {*}[lmap gate $::mixer::gates {lindex [dict get $parsed guard $gate] 2}]
}

proc report::row {cells} {
    return "| [join $cells { | }] |"
}

proc report::number {format value} {
    format $format $value
}

proc report::write {} {
    variable scratch
    variable output
    variable command

    # the study runs, and two that show why the two-tone bench steps and settles as it does
    set runs {}
    dict for {name deck} [bench::study_runs] {lappend runs [file join $scratch $name] $deck}
    set cut [string map {".option reltol=1e-5 trtol=1e3" ".option reltol=1e-5"} [bench::deck benches/iip3.sp ideal_core tt]]
    if {[string first "trtol" $cut] >= 0} {error "iip3.sp no longer sets trtol where expected"}
    lappend runs [file join $scratch iip3_linear_cut] $cut
    lappend runs [file join $scratch iip3_tt_short] [bench::deck benches/iip3.sp study_core tt {} {settle 24}]
    bench::simulate_all $runs
    set level [bench::study_level]

    # figures of the study core
    set table {}
    foreach corner {tt ss_cold} {
        set gain [report::figures gain_$corner gain]
        set parsed [report::parsed iip3_$corner]
        foreach path {i q} index {0 1} {
            lassign [mixer::intercepts $parsed $path] low high
            lappend table [report::row [list $corner [string toupper $path] \
                [report::number %.2f [lindex $gain $index]] \
                [report::number %+.2f $low] [report::number %+.2f $high] \
                [report::number %+.2f [mixer::worse [list $low $high]]] \
                [report::number %.3f [report::gate_peak $parsed]]]]
        }
    }

    # cross-checks
    set closed [expr {20 * log10(2 * sqrt(2) / acos(-1))}]
    set ideal [report::figures gain_ideal gain]
    set exact [ideal_exact::gain {}]
    set clean [report::figures gain_tt gain]
    set leak [report::figures gain_leak gain]
    set leak_quarter [report::figures gain_leak_quarter gain]
    set cubic [report::figures iip3_cubic iip3]
    set coarse [report::figures iip3_tt iip3]
    set fine [report::figures iip3_tt_fine iip3]
    set unsettled [mixer::unsettled [report::parsed gain_start_vb]]

    set slopes {}
    foreach corner {tt ss_cold} {
        lappend slopes {*}[dict values [bench::im3_slopes [report::parsed iip3_$corner] [report::parsed iip3_${corner}_low]]]
    }

    set real [bench::im3_dbc [report::parsed iip3_tt]]
    set linear [bench::im3_dbc [report::parsed iip3_linear]]
    set margins [lmap {product floor} $linear {expr {[dict get $real $product] - $floor}}]
    set fixed [tcl::mathfunc::max {*}[dict values $linear]]
    set leaked [tcl::mathfunc::max {*}[dict values [bench::im3_dbc [report::parsed iip3_linear_cut]]]]
    set drift [tcl::mathfunc::max {*}[lmap settled [report::figures iip3_tt iip3] short [report::figures iip3_tt_short iip3] {expr {abs($settled - $short)}}]]

    # the cubic drives the switches stiffly, so its fundamental shows the ideal 25% gain once the
    # cubic's own compression of each tone, 1 + (9/4) a3 vrf^2 with two equal tones, is taken out
    set vrf [expr {sqrt(0.8 * 10 ** ($level / 10.0))}]
    set a3 [expr {-4 / (3 * 0.8 * 10)}]
    set stiff [expr {20 * log10([mixer::magnitude [report::parsed iip3_cubic] if_i 2 40e6] / ($vrf * (1 + 2.25 * $a3 * $vrf ** 2)))}]

    # ideal switches against their on-resistance
    set sweep {}
    foreach ron {10 40 200 1000} {
        set figures [ideal_exact::gain [list ron $ron]]
        lappend sweep [report::row [list $ron [report::number %+.2f [dict get $figures cg_i_db]]]]
    }

    set text [string map [list \
        @COMMAND@ $command \
        @LEVEL@ $level \
        @LOW@ [expr {$level - 5}] \
        @TABLE@ [join $table \n] \
        @IDEAL@ [report::number %+.4f [lindex $ideal 0]] \
        @EXACT@ [report::number %+.4f [dict get $exact cg_i_db]] \
        @CLOSED@ [report::number %+.2f $closed] \
        @CLEAN@ [report::number %+.4f [lindex $clean 0]] \
        @LEAK@ [report::number %+.4f [lindex $leak 0]] \
        @QUARTER@ [report::number %+.4f [lindex $leak_quarter 0]] \
        @CUBIC@ "[report::number %+.2f [lindex $cubic 0]] and [report::number %+.2f [lindex $cubic 1]]" \
        @SLOPES@ "[report::number %.2f [tcl::mathfunc::min {*}$slopes]] to [report::number %.2f [tcl::mathfunc::max {*}$slopes]]" \
        @FLOOR@ [report::number %.0f [tcl::mathfunc::min {*}$margins]] \
        @COARSE@ [report::number %+.3f [lindex $coarse 1]] \
        @FINE@ [report::number %+.3f [lindex $fine 1]] \
        @GUARD@ [lindex $unsettled 0] \
        @LEAKED@ [report::number %.0f $leaked] \
        @FIXED@ [report::number %.0f $fixed] \
        @DRIFT@ [report::number %.2f $drift] \
        @STIFF@ [report::number %+.3f $stiff] \
        @SWEEP@ [join $sweep \n]] [report::template]]

    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $output"
}

proc report::template {} {
    return {# Mixer benches on the study core

Generated by `@COMMAND@` in the repository root (also `make study`), from the runs in `build/study`.

The gain bench (`benches/gain.sp`) and the two-tone bench (`benches/iip3.sp`) are plain ngspice decks that instantiate the device under test as `iq_mixer_core` and print `cg_db` and `iip3_dbm`, once for I and once for Q, through their post scripts in `benches/post`. Until the mixer core is laid out they run on schematic study cores in `benches/study`, with the same ports and inner net names (`g_p0` to `g_p3`, `vb`, `rf_p`, `rf_n`). `benches/study/bench.tcl` runs them as signoff runs a deck on a cell: the models, temperature and supply are put in front, the core's netlist is included and the post reads `run.log` in the run folder.

| Core | Contents |
|---|---|
| study_core | four switch_quad instances (20 um switches, w 10 um, nf 8), 5 pF DC-block caps, 2 pF coupling caps, 2 kohm gate bias to an ideal VB of 0.9 V, 20 kohm IF bias to VCM |
| ideal_core | the same, with each switch a conductance that is linear in the signal (40 ohm on, the study switch at tt) and 33 fF on each gate net |
| cubic_core | ideal_core's switches driven through a memoryless cubic with a +10 dBm input intercept, which senses the RF pins without load |

## Method

The LO inputs are ideal 25% pulses at 2.4 GHz with 25 ps edges. The RF source is 100 ohm differential and each IF pin has 1 pF to VSS. The transient runs with a fixed step of a four-hundredth of the LO period, which divides every pulse corner, and trtol is raised to 1e3 to keep the error control from shortening steps. Steps cut by the error control fall where the signal puts them, which modulates the integration error. The linear core shows @FIXED@ dBc in its IM3 bins with the fixed step and @LEAKED@ dBc with the error control left on. The fixed step is checked by halving it.

Each gate starts at its settled off level, VB - 0.25 k VDD, and each IF pin at VCM. The guard reads the last two LO periods before the measurement window. A figure is printed as failed unless every gate's mean lies within 5 mV of VB and its peak moved less than 5 mV from one period to the next.

| Bench | Stimulus | Settling | Window | Figure |
|---|---|---|---|---|
| gain | one tone at 2.44 GHz, -30 dBm | 24 LO periods | 25 ns | IF difference at 40 MHz (harmonic 1 of `fourier 40e6`) over the RF pin difference at 2.44 GHz (harmonic 61) |
| iip3 | two tones at 2.44 and 2.46 GHz, @LEVEL@ dBm each, reltol 1e-5 | 96 LO periods | 50 ns | Pin + (Pfund - PIM3) / 2 for IM3 at 20 MHz against the tone at 40 MHz, and at 80 MHz against 60 MHz, the worse of the two |

The two-tone bench settles four times longer. With 24 periods its intercept at tt moved by @DRIFT@ dB while the gates already passed the guard, so the guard does not see every slow state. The slowest left are the IF common mode and the DC-block charge, which recover through the 20 kohm IF bias (20 ns with 1 pF).

## Figures

Gain is in dB, intercepts in dBm and the largest gate voltage, to VSS, in V.

| Corner | Path | Gain | IIP3 at 20 MHz | IIP3 at 80 MHz | IIP3 | Largest gate |
|---|---|---|---|---|---|---|
@TABLE@

## Cross-checks

| Check | Result |
|---|---|
| ideal switches through the gain bench against a direct integration of the same circuit (`benches/study/ideal_exact.tcl`) | @IDEAL@ dB against @EXACT@ dB |
| ideal switches against the closed form 20 log10(2 sqrt 2 / pi) | @IDEAL@ dB against @CLOSED@ dB, not met, see below |
| a 2.4 GHz tone at a tenth of the RF amplitude added at the pins, window ends a quarter LO period apart (review case S2) | @CLEAN@ dB clean, @LEAK@ and @QUARTER@ dB with the tone |
| cubic core with a +10 dBm intercept through the two-tone bench | @CUBIC@ dBm |
| IM3 slope between @LOW@ and @LEVEL@ dBm at tt and ss_cold, both products, I and Q | @SLOPES@ dB per dB |
| IM3 of the linear core under that of the study core at tt, worst product | @FLOOR@ dB |
| halving the time step, intercept at tt | @COARSE@ dBm against @FINE@ dBm |
| gates started at VB instead of their off level | the guard fails the run: @GUARD@ |

The closed form holds for an RF voltage that the switches cannot load and for hold capacitors that average their whole window. The cubic core drives its switches stiffly, and its fundamental reads @STIFF@ dB once the cubic's own compression is taken out. The gain bench measures at the RF pins behind a 50 ohm source, where the pin voltage carries the staircase of the four IF capacitors, so the ideal-switch figure depends on the on-resistance and passes the closed form only near 200 ohm. The direct integration is the check that holds for the bench as it is.

| Ideal switch on-resistance (ohm) | Gain by direct integration (dB) |
|---|---|
@SWEEP@
}
}

if {[info script] eq $::argv0} {report::write}
