source [file join $::root sizing size_iq_mixer.tcl]
source [file join $::root sizing lo.tcl]

set lo_cases [file join $::root tests cases sizing lo]
set lo_scratch [scratch lo_test]

proc lo_case {name} {
    set handle [open [file join $::lo_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc lo_figures {name} {
    lo::figures [lo::parse [lo_case $name]]
}

# each phase's figure to three decimals
proc lo_rounded {figures name} {
    set result {}
    dict for {phase value} [dict get $figures $name] {lappend result $phase [format %.3f $value]}
    return $result
}

# ideal 25% pulses as the shared drive gives them, p1 and p3 later by skew,
# all four later by shift, and chain_in the inverse of LOIN, so that the
# chain delay reads 0
proc lo_ideal_path {skew {shift 0}} {
    set lines {".subckt lo_path LOIP LOIN LOQP LOQN LO_P0 LO_P1 LO_P2 LO_P3 VDD VSS"}
    foreach phase {0 1 2 3} {
        set delay "$phase*tlo/4"
        if {$phase % 2} {append delay +$skew}
        if {$shift ne "0"} {append delay +$shift}
        lappend lines "vpulse$phase LO_P$phase VSS pulse(0 {vdd} {$delay} {tedge} {tedge} {tlo/4-tedge} {tlo})"
    }
    lappend lines "echain chain_in VSS VDD LOIN 1" ".ends"
    return [join $lines \n]\n
}

set lo_candidate {logic nand2_inv stages 3 first 1.5 taper 1.73 ratio 2 gate_n 6 gate_p 8 final_n 8 final_p 12}
set lo_nor {logic nor2 stages 2 first 1.5 taper 1.73 ratio 2 gate_n 6 gate_p 8}

# the short runs on the study core of the committed record, started by the
# first test that needs them; every later test gets the same figures or error,
# so a record that does not read fails only the tests that use it
proc lo_result {name} {
    set results [once lo_runs {
        set point [dict get [sizing::derive [sizing::read_records [file join $::root sizing results.txt]]] points w10u_k0.7_replica]
        set core [dict get $point core]
        set short [list vb_ic [dict get $point vb tt] k_ic [dict get $point ratio] settle 4 periods 10]

        # the lo path run goes first, being the longest
        lo::run [list \
            [file join $::lo_scratch real_tt] [lo::deck $::lo_candidate study_core tt $core $short] \
            [file join $::lo_scratch ideal_skew] [lo::deck {} study_core tt $core $short [list netlist [lo_ideal_path tlo/360]]] \
            [file join $::lo_scratch ideal] [lo::deck {} study_core tt $core $short [list netlist [lo_ideal_path 0]]] \
            [file join $::lo_scratch ideal_shift] [lo::deck {} study_core tt $core $short [list netlist [lo_ideal_path 0 tlo/8]]]]
    }]
    dict get $results [file join $::lo_scratch $name]
}

# parsing
test lo-device-finger-at-minimum {a device split into fingers of exactly 0.15 um is written} -body {
    set saved $lo::finger
    set lo::finger 0.15
    try {
        llength [split [lo::device xn n1 in vss vss nmos 0.3] \n]
    } finally {
        set lo::finger $saved
    }
} -result 2

test lo-device-finger-under-minimum {a device split into fingers under 0.15 um is refused, not widened} -body {
    set saved $lo::finger
    set lo::finger 0.15
    try {
        lo::device xn n1 in vss vss nmos 0.31
    } finally {
        set lo::finger $saved
    }
} -returnCodes error -match glob -result {xn: 0.31 um in fingers of at most 0.15 um gives fingers of 0.1 um, under 0.15 um}

test lo-parse-good {a whole ngspice log reads} -body {
    set result [lo::parse [lo_case good.txt]]
    list [dict get $result window] [dict get $result phase lo_p1] [dict get $result chain] \
        [dict get $result idd_ma] [dict get $result input vloqn] [dict get $result supply]
} -result {{1.66667e-9 5.83333e-9 10} {mean 0.270321 peak 1.23143 trough -0.0468982 real 0.235893 imaginary -0.0567893 crossings 23.0936} {9.89183e-11 9.99638e-11} 2.90821 8.94072 1.2}

test lo-figures-good {the whole log gives duties near 23% by both measures and an i/q error near 0} -body {
    set figures [lo_figures good.txt]
    list [lo_rounded $figures duty_pct] [lo_rounded $figures duty_edge_pct] \
        [format %.3f [dict get $figures phase_error_deg]] [dict get $figures chain_rise_s]
} -result {{lo_p0 22.556 lo_p1 22.527 lo_p2 22.551 lo_p3 22.577} {lo_p0 23.123 lo_p1 23.094 lo_p2 23.115 lo_p3 23.146} -0.040 9.89183e-11}

foreach {case reason} {
    missing_phase.txt     {no line for phase lo_p2}
    twice_phase.txt       {line 14: phase lo_p2 given twice}
    garbled.txt           {line 11: lo_p0 mean holds '0.27o666'}
    nan.txt               {line 14: lo_p3 fundamental holds 'nan'}
    cut.txt               {no end line, ngspice stopped early}
    after_end.txt         {line 26: output after the end line}
    error.txt             {line 16: ngspice says 'Error: measure  chain_rise  trig(TARG) : out of interval'}
    stopped.txt           {line 25: run stopped at 3.75E-09 before 5.83333E-09}
    empty_window.txt      {empty window from 5.83333e-9 to 5.83333e-9}
    unknown_phase.txt     {line 14: unknown phase lo_p4}
    no_chain.txt          {no chain}
    no_input.txt          {no line for input vloqp}
    no_crossings.txt      {line 12: cannot read 'phase lo_p1 mean 0.270321 * fundamental 0.235893 -0.0567893'}
    crossings_garbled.txt {line 13: lo_p2 crossings holds '23.1x52'}
    crossings_nan.txt     {line 11: lo_p0 crossings holds 'nan'}
    crossings_over.txt    {line 4: lo_p2 is above mid-supply for 100.001% of the window}
    crossings_under.txt   {line 5: lo_p3 is above mid-supply for -0.001% of the window}
    crossings_over_slack.txt  {line 4: lo_p2 is above mid-supply for 100.000002% of the window}
    crossings_under_slack.txt {line 5: lo_p3 is above mid-supply for -2e-6% of the window}
} {
    test lo-parse-[file rootname $case] "$case fails" -body {
        lo::parse [lo_case $case]
    } -returnCodes error -match glob -result $reason
}

test lo-read-missing {a run folder without run.log fails} -body {
    lo::read_run [file join $lo_scratch nokit_folder]
} -returnCodes error -match glob -result {no ngspice output *run.log}

# figures from planted logs, window 1 to 5 ns over 10 periods of 0.4 ns
test lo-figures-quarter {pulses 0.1 ns wide and 0.3 V of 1.2 V mean read 25.000% by both measures} -body {
    # crossings: 10 x 0.1 ns / 4 ns = 25%, mean: 0.3 / 1.2 = 25%
    set figures [lo_figures quarter.txt]
    list [lo_rounded $figures duty_pct] [lo_rounded $figures duty_edge_pct]
} -result {{lo_p0 25.000 lo_p1 25.000 lo_p2 25.000 lo_p3 25.000} {lo_p0 25.000 lo_p1 25.000 lo_p2 25.000 lo_p3 25.000}}

test lo-figures-unequal {each phase reads its own duty by both measures} -body {
    # crossings 20, 22.5, 27.5 and 30%, means 0.24, 0.27, 0.33 and 0.36 V of 1.2 V
    set figures [lo_figures unequal.txt]
    list [lo_rounded $figures duty_pct] [lo_rounded $figures duty_edge_pct]
} -result {{lo_p0 20.000 lo_p1 22.500 lo_p2 27.500 lo_p3 30.000} {lo_p0 20.000 lo_p1 22.500 lo_p2 27.500 lo_p3 30.000}}

test lo-figures-aligned {i at 45 and q at 135 degrees read no phase error} -body {
    format %.3f [dict get [lo_figures quarter.txt] phase_error_deg]
} -result 0.000

test lo-figures-q-lags {q at 136 against i at 45 degrees lags by 91: 136 - 45 - 90 = +1.000} -body {
    format %.3f [dict get [lo_figures lag91.txt] phase_error_deg]
} -result 1.000

test lo-figures-q-leads {q at 134 against i at 45 degrees lags by 89: 134 - 45 - 90 = -1.000} -body {
    format %.3f [dict get [lo_figures lag89.txt] phase_error_deg]
} -result -1.000

test lo-figures-q-lags-folded {q at -99 against i at 170 degrees: -99 - 170 - 90 = -359, folded to +1.000} -body {
    format %.3f [dict get [lo_figures lag91_fold.txt] phase_error_deg]
} -result 1.000

test lo-figures-none {a phase that never falls to mid-supply reads 100% and one that never rises to it 0%} -body {
    # p2 trough 0.7 V, p3 peak 0.5 V; means 1.0 and 0.1 V of 1.2 V
    set figures [lo_figures none.txt]
    list [lo_rounded $figures duty_edge_pct] [lo_rounded $figures duty_pct]
} -result {{lo_p0 25.000 lo_p1 25.000 lo_p2 100.000 lo_p3 0.000} {lo_p0 25.000 lo_p1 25.000 lo_p2 83.333 lo_p3 8.333}}

test lo-figures-slack {crossings under 1e-6 past 0 and 100 read as given} -body {
    dict get [lo_figures crossings_slack.txt] duty_edge_pct
} -result {lo_p0 25.0 lo_p1 25.0 lo_p2 100.0000009 lo_p3 -9e-7}

# worst duty: 19.9 is 5.1 from 25, 30.05 only 5.05
test lo-worst-first {the duty furthest from 25% wins, given first} -body {
    lo::worst_duty {lo_p0 19.9 lo_p1 30.05}
} -result {lo_p0 19.9}

test lo-worst-second {the duty furthest from 25% wins, given second} -body {
    lo::worst_duty {lo_p1 30.05 lo_p0 19.9}
} -result {lo_p0 19.9}

test lo-worst-tie {duties equally far from 25% give the first given, in both orders} -body {
    list [lo::worst_duty {lo_p2 20 lo_p3 30}] [lo::worst_duty {lo_p3 30 lo_p2 20}]
} -result {{lo_p2 20} {lo_p3 30}}

test lo-worst-empty {no duty fails} -body {
    lo::worst_duty {}
} -returnCodes error -result {no duty}

test lo-worst-garbled {a duty that is not a number fails} -body {
    lo::worst_duty {lo_p0 25 lo_p1 2x5}
} -returnCodes error -match glob -result {*non-numeric*}

# deck options
test lo-deck-supply {a supply override replaces the corner's vdd} -body {
    list [regexp -all -line -inline {^\.param vdd=\S+$} [lo::deck $lo_candidate study_core tt]] \
        [regexp -all -line -inline {^\.param vdd=\S+$} [lo::deck $lo_candidate study_core tt {} {} {supply 1.1}]]
} -result {{{.param vdd=1.2}} {{.param vdd=1.1}}}

test lo-deck-seed {a seed takes the mismatch section of the corner's mos models, with the seed set} -body {
    set results {}
    foreach corner {tt ss_cold} {
        set deck [lo::deck $lo_candidate study_core $corner {} {} {seed 1}]
        lappend results [regexp -all -line -inline {^\.lib cornerMOSlv\.lib \S+$} $deck] \
            [regexp -line {^\.lib cornerMOSlv\.lib \S+_mismatch\n\.option seed=1$} $deck]
    }
    set results
} -result {{{.lib cornerMOSlv.lib mos_tt_mismatch}} 1 {{.lib cornerMOSlv.lib mos_ss_mismatch}} 1}

foreach {name options reason} {
    seed_zero     {seed 0}    {seed '0' is not a positive whole number}
    seed_negative {seed -1}   {seed '-1' is not a positive whole number}
    seed_garbled  {seed x}    {seed 'x' is not a positive whole number}
    supply_garbled {supply x} {supply 'x' is not a voltage}
    supply_zero   {supply 0}  {supply '0' is not a voltage}
} {
    test lo-deck-[string map {_ -} $name] "option $options fails" -body {
        lo::deck $lo_candidate study_core tt {} {} $options
    } -returnCodes error -result $reason
}

# candidates
foreach {name changes reason} {
    unknown_logic  {logic nokit}  {unknown pulse logic 'nokit'}
    taper_under    {taper 0.99}   {taper 0.99 is under 1}
    first_under    {first 0.149}  {first 0.149 um is under the 0.15 um device}
    garbled        {gate_n 6x}    {gate_n is '6x', not a positive number}
    stages_part    {stages 2.5}   {stages is '2.5', not a whole number}
    hold_under     {hold 0.149}   {hold is '0.149', not a width of at least 0.15 um}
    unknown_key    {nokit 1}      {the nand2_inv candidate has an unknown key nokit}
} {
    test lo-candidate-[string map {_ -} $name] "a candidate with $changes fails" -body {
        lo::deck [dict merge $lo_candidate $changes] study_core tt
    } -returnCodes error -result $reason
}

test lo-candidate-missing {a candidate without one of its logic's keys fails} -body {
    lo::deck [dict remove $lo_candidate final_p] study_core tt
} -returnCodes error -result {the nand2_inv candidate has no final_p}

test lo-candidate-no-logic {a candidate without a logic fails} -body {
    lo::netlist [dict remove $lo_candidate logic]
} -returnCodes error -result {the candidate names no logic}

test lo-candidate-limits {a taper of 1 and a first stage of 0.15 um hold} -body {
    set netlist [lo::netlist [dict merge $lo_candidate {taper 1 first 0.15}]]
    regexp -all -line {^xn[123]_1 \S+ \S+ vss vss sg13_lv_nmos w=0.15u } $netlist
} -result 3

test lo-candidate-hold {the hold width goes to the start input's pull-up of a nand2 and pull-down of a nor2 only} -body {
    set nand [lo::netlist [dict merge $lo_candidate {hold 0.5}]]
    set nor [lo::netlist [dict merge $lo_nor {hold 0.5}]]
    list [regexp -line {^xpa_1 bar start vdd vdd sg13_lv_pmos w=0.50u } $nand] \
        [regexp -line {^xpb_1 bar end vdd vdd sg13_lv_pmos w=1.00u } $nand] \
        [regexp -line {^xna_1 out start vss vss sg13_lv_nmos w=0.50u } $nor] \
        [regexp -line {^xnb_1 out end vss vss sg13_lv_nmos w=1.00u } $nor]
} -result {1 1 1 1}

test lo-rest {the outputs rest high for nand2_inv with odd stages and nor2 with even stages} -body {
    list [lo::rest $lo_candidate] [lo::rest [dict merge $lo_candidate {stages 2}]] \
        [lo::rest [dict merge $lo_nor {stages 3}]] [lo::rest $lo_nor]
} -result {high low low high}

# ideal lo path through ngspice
test lo-ideal-skew {p1 and p3 a degree late read +1.000 degree within 0.05} -body {
    set got [dict get [lo_result ideal_skew] phase_error_deg]
    expr {abs($got - 1) <= 0.05 ? "" : "$got degrees"}
} -result {}

test lo-ideal-aligned {pulses exactly a quarter period apart read 0 within 0.05 degree} -body {
    set got [dict get [lo_result ideal] phase_error_deg]
    expr {abs($got) <= 0.05 ? "" : "$got degrees"}
} -result {}

test lo-ideal-duty {ideal pulses read 25% within 0.1 point by mean and by crossings on every phase} -body {
    set errors {}
    foreach run {ideal_skew ideal} {
        foreach figure {duty_pct duty_edge_pct} {
            dict for {phase duty} [dict get [lo_result $run] $figure] {
                if {abs($duty - 25) > 0.1} {lappend errors "$run $figure $phase $duty"}
            }
        }
    }
    join $errors \n
} -result {}

# a shift of tlo/8 holds p3 high across the window opening, where no pulse
# corner falls, so the opening lies inside a time step; 0.005 point is a
# tenth of one step's share of the window
test lo-ideal-opening {a pulse high across the window opening reads 25% within 0.005 point by crossings} -body {
    set errors {}
    dict for {phase duty} [dict get [lo_result ideal_shift] duty_edge_pct] {
        if {abs($duty - 25) > 0.005} {lappend errors "$phase $duty"}
    }
    join $errors \n
} -result {}

test lo-ideal-chain {an inverted copy of LOIN reads no chain delay within one time step} -body {
    set step [expr {1 / 2.4e9 / 400}]
    set result [lo_result ideal]
    set errors {}
    foreach figure {chain_rise_s chain_fall_s} {
        if {abs([dict get $result $figure]) > $step} {lappend errors "$figure [dict get $result $figure]"}
    }
    join $errors \n
} -result {}

# lo path of the candidate at tt
test lo-real-duty-agree {duty by mean and by crossings agree within one point on every phase} -body {
    set result [lo_result real_tt]
    set errors {}
    foreach phase $lo::phases {
        set mean [dict get $result duty_pct $phase]
        set edges [dict get $result duty_edge_pct $phase]
        if {abs($mean - $edges) > 1} {lappend errors "$phase $mean% by mean, $edges% by crossings"}
    }
    join $errors \n
} -result {}

file delete -force $lo_scratch
