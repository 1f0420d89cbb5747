source [file join $::root sizing stress.tcl]

set stress_cases [file join $::root tests cases sizing stress]
set stress_scratch [scratch stress_test]

proc stress_case {name} {
    set handle [open [file join $::stress_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ideal core at tt and its hand figures
set stress_core {vb 0.9 cc 2e-12 cg 33e-15 rb 2000}
set stress_lo [dict create vdd [dict get [corners::settings tt] vdd] flo 2.4e9 tedge 25e-12 steps 200]

proc stress_hand_figures {core lo} {
    dict with core {}
    dict with lo {}
    set tlo [expr {1 / $flo}]
    set k [expr {$cc / ($cc + $cg)}]
    set tau [expr {$rb * ($cc + $cg)}]
    set series [expr {$cc * $cg / ($cc + $cg)}]
    set hand [dict create tlo $tlo k $k step [expr {$tlo / $steps}] tedge $tedge vb $vb]
    dict set hand steady [expr {$vb + 0.75 * $k * $vdd - 0.6}]
    dict set hand start [expr {$vb + $k * $vdd - 0.6}]
    dict set hand peak [expr {$vb + $k * $vdd}]
    dict set hand low [expr {$vb - $k * $vdd}]

    # the gate decays towards vb by rb (cc + cg) between edges, so its peak sits a
    # little above the quarter-swing level (edges taken at their middle)
    set ripple [expr {(1 - exp(-0.75 * $tlo / $tau)) / (1 - exp(-$tlo / $tau)) * exp(-$tedge / (2 * $tau))}]
    dict set hand ripple [expr {$vb + $ripple * $k * $vdd - 0.6}]

    # switched charge of the coupling caps, and the bias current while the pulse is high
    set edges [expr {4 * $flo * $vdd * $series}]
    set bias [expr {0.75 * $k * $k * $vdd / $rb}]
    dict set hand load [expr {1e3 * ($edges + $bias)}]

    # the pulse is at vdd for tlo/4 - tedge only, and during the rising edge the bias
    # current averages a quarter swing, while the falling edge sinks current throughout
    dict set hand load_edges [expr {1e3 * ($edges + $bias * (1 - 8.0 / 3 * $tedge * $flo))}]
    return $hand
}
set stress_hand [stress_hand_figures $stress_core $stress_lo]

set stress_ideal [list prf_dbm -60 vb_ic [dict get $stress_core vb] k_ic [dict get $stress_hand k] steps [dict get $stress_lo steps]]
set stress_runs [list \
    [file join $stress_scratch ideal_steady] [stress::deck ideal_core tt $stress_core $stress_ideal] \
    [file join $stress_scratch ideal_low] [stress::deck ideal_core tt $stress_core [list {*}$stress_ideal start 1 rest 0]] \
    [file join $stress_scratch ideal_high] [stress::deck ideal_core tt $stress_core [list {*}$stress_ideal start 1 rest 1]] \
    [file join $stress_scratch ff_cold_steady] [stress::deck study_core ff_cold {} {settle 8}]]
set stress_error ""
if {[catch {stress::run $stress_runs} stress_results]} {set stress_error $stress_results}

proc stress_result {name} {
    if {$::stress_error ne ""} {error $::stress_error}
    dict get $::stress_results [file join $::stress_scratch $name]
}

# parsing
test stress-parse-good {a whole ngspice log reads, with the worst switch named} -body {
    set result [stress::parse [stress_case good.txt]]
    list [dict get $result vgs_max_v] [dict get $result worst] [dict get $result lo_load_ma] \
        [dict get $result vb_mean_v] [dict get $result gate g_p3] [dict get $result switch q3b] \
        [dict get $result window]
} -result {1.76719 {q3b gs 8.71771e-9} 1.0809 0.9 {1.87582 0.567092} {1.76719 1.74962} {3.33333e-9 2.83333e-8}}

test stress-parse-tie {another switch at exactly the largest figure is no error} -body {
    dict get [stress::parse [stress_case tie_switch.txt]] vgs_max_v
} -result 1.76719

foreach {case reason} {
    missing.txt            {no lo_load_ma}
    missing_switch.txt     {no line for switch q2b}
    missing_gate.txt       {no line for gate g_p1}
    no_window.txt          {no window}
    garbled.txt            {line *: vgs_max_v holds '1.76x19'}
    garbled_switch.txt     {line *: cannot read 'switch q1b gs 1.76471 gd'}
    empty_figure.txt       {line *: vb_mean_v holds ''}
    nan.txt                {line *: q1a gs holds 'nan'}
    nan_figure.txt         {line *: lo_load_ma holds '-nan'}
    duplicate.txt          {line *: gate g_p2 given twice}
    duplicate_figure.txt   {line *: vgs_max_v given twice}
    cut.txt                {no end line, ngspice stopped early}
    stopped.txt            {line *: run stopped at 1.2E-08 before 2.83333E-08}
    after_end.txt          {line *: output after the end line}
    error.txt              {line *: ngspice says 'Error: measure *}
    below_switch.txt       {vgs_max_v 1.76719 is below switch q0b at 1.7672}
    wrong_pair.txt         {vgs_max_v 1.76719 is not q3b gd at 1.74962}
    unknown_switch.txt     {line *: unknown switch q4b}
    empty_window.txt       {empty window from 2.83333e-8 to 2.83333e-8}
} {
    test stress-parse-[file rootname $case] "$case fails" -body {
        stress::parse [stress_case $case]
    } -returnCodes error -match glob -result $reason
}

test stress-read-missing {a run folder without run.log fails} -body {
    stress::read [file join $stress_scratch nokit_folder]
} -returnCodes error -match glob -result {no ngspice output *run.log}

# the figures the sizing study records from a run folder
test stress-summary {the summary holds the highest gate peak and the lowest gate low of the good run} -body {
    set folder [file join $stress_scratch summary]
    file mkdir $folder
    file copy -force [file join $stress_cases good.txt] [file join $folder run.log]
    set figures [stress::summary $folder]
    list [dict get $figures gate_peak_v] [dict get $figures gate_low_v] [dict get $figures vgs_max_v] \
        [dict exists $figures gate] [dict exists $figures switch]
} -result {1.87582 0.561383 1.76719 0 0}

test stress-summary-missing {a folder without run.log has no summary} -body {
    stress::summary [file join $stress_scratch nokit_summary]
} -returnCodes error -match glob -result {*nokit_summary: no ngspice output *run.log}

# the worse of steady and start
test stress-worst-start-second {the start result is worse, given second} -body {
    stress::worst {steady {vgs_max_v 1.7605} start {vgs_max_v 1.761}}
} -result {start {vgs_max_v 1.761}}

test stress-worst-start-first {the start result is worse, given first} -body {
    stress::worst {start {vgs_max_v 1.761} steady {vgs_max_v 1.7605}}
} -result {start {vgs_max_v 1.761}}

# 10.5 sorts before 9.5 as a string
test stress-worst-numeric {the larger number wins where text order differs} -body {
    list [lindex [stress::worst {steady {vgs_max_v 9.5} start {vgs_max_v 10.5}}] 0] \
        [lindex [stress::worst {start {vgs_max_v 10.5} steady {vgs_max_v 9.5}}] 0]
} -result {start start}

test stress-worst-equal {equal figures give the first result} -body {
    list [lindex [stress::worst {steady {vgs_max_v 1.7} start {vgs_max_v 1.7}}] 0] \
        [lindex [stress::worst {start {vgs_max_v 1.7} steady {vgs_max_v 1.7}}] 0]
} -result {steady start}

foreach {name results reason} {
    missing {steady {vgs_max_v 1.7} start {lo_load_ma 1.0}} {start has no vgs_max_v}
    garbled {steady {vgs_max_v 1.7x} start {vgs_max_v 1.6}} {steady vgs_max_v holds '1.7x'}
    nan     {steady {vgs_max_v 1.7} start {vgs_max_v nan}} {start vgs_max_v holds 'nan'}
    odd     {steady {vgs_max_v 1.7} start}                 {results come as name and result pairs}
    empty   {}                                             {results come as name and result pairs}
} {
    test stress-worst-$name "worst of a $name input fails" -body {
        stress::worst $results
    } -returnCodes error -result $reason
}

# runs that fail
test stress-run-failed {a deck whose ngspice run fails gives an error, not numbers} -body {
    regsub {(?n)^(xdut\s.*\s)ideal_core} [stress::deck ideal_core tt {} {settle 1}] {\1nokit_core} deck
    stress::run [list [file join $stress_scratch failed_core] $deck]
} -returnCodes error -match glob -result "ngspice failed in [file join $stress_scratch failed_core]:*"

test stress-run-missing-net {a run that ends but could not measure a net gives an error} -body {
    set deck [string map {{avg v(xdut.vb)} {avg v(xdut.nokit_vb)}} [stress::deck ideal_core tt {} {settle 1}]]
    stress::run [list [file join $stress_scratch missing_net] $deck]
} -returnCodes error -match glob -result "[file join $stress_scratch missing_net]: line *: ngspice says *nokit_vb*"

# ideal core against the hand figures
test stress-ideal-steady "steady: vb + 0.75 k vdd - 0.6 = [format %.4f [dict get $stress_hand steady]] V within 15 mV" -body {
    set got [dict get [stress_result ideal_steady] vgs_max_v]
    expr {abs($got - [dict get $stress_hand steady]) <= 0.015 ? "" : "$got V"}
} -result {}

test stress-ideal-steady-ripple "steady: the gate decay between edges gives [format %.4f [dict get $stress_hand ripple]] V within 3 mV" -body {
    set got [dict get [stress_result ideal_steady] vgs_max_v]
    expr {abs($got - [dict get $stress_hand ripple]) <= 0.003 ? "" : "$got V"}
} -result {}

test stress-ideal-start-low "start from a low rest: vb + k vdd - 0.6 = [format %.4f [dict get $stress_hand start]] V within 15 mV" -body {
    set got [dict get [stress_result ideal_low] vgs_max_v]
    expr {abs($got - [dict get $stress_hand start]) <= 0.015 ? "" : "$got V"}
} -result {}

test stress-ideal-start-high {start from a high rest: no more than the steady figure plus 15 mV} -body {
    set steady [dict get [stress_result ideal_steady] vgs_max_v]
    set got [dict get [stress_result ideal_high] vgs_max_v]
    expr {$got <= $steady + 0.015 ? "" : "$got V against $steady V"}
} -result {}

test stress-ideal-start-time {from a low rest the worst switch peaks at the end of its phase's first rising edge} -body {
    lassign [dict get [stress_result ideal_low] worst] switch pair time
    set tlo [dict get $stress_hand tlo]
    set edge [expr {$tlo + [string index $switch 1] * $tlo / 4 + [dict get $stress_hand tedge]}]
    expr {abs($time - $edge) <= 2 * [dict get $stress_hand step] ? "" : "$switch at $time s, edge ends at $edge s"}
} -result {}

test stress-ideal-gates {gates peak at vb + k vdd from a low rest and fall to vb - k vdd from a high rest, within 15 mV} -body {
    set errors {}
    foreach gate {g_p0 g_p1 g_p2 g_p3} {
        set peak [lindex [dict get [stress_result ideal_low] gate $gate] 0]
        set low [lindex [dict get [stress_result ideal_high] gate $gate] 1]
        if {abs($peak - [dict get $stress_hand peak]) > 0.015} {lappend errors "$gate peak $peak V"}
        if {abs($low - [dict get $stress_hand low]) > 0.015} {lappend errors "$gate min $low V"}
    }
    join $errors \n
} -result {}

test stress-ideal-vb {the mean of vb is the ideal source's 0.9 V within 1 mV} -body {
    set got [dict get [stress_result ideal_steady] vb_mean_v]
    expr {abs($got - [dict get $stress_hand vb]) <= 0.001 ? "" : "$got V"}
} -result {}

test stress-ideal-load "lo load: 4 f vdd cc cg / (cc + cg) + 0.75 k^2 vdd / rb = [format %.4f [dict get $stress_hand load]] mA within 10%" -body {
    set got [dict get [stress_result ideal_steady] lo_load_ma]
    expr {abs($got / [dict get $stress_hand load] - 1) <= 0.1 ? "" : "$got mA"}
} -result {}

test stress-ideal-load-edges "lo load with the bias current over the pulse's own edges: [format %.4f [dict get $stress_hand load_edges]] mA within 2%" -body {
    set got [dict get [stress_result ideal_steady] lo_load_ma]
    expr {abs($got / [dict get $stress_hand load_edges] - 1) <= 0.02 ? "" : "$got mA"}
} -result {}

test stress-ideal-window {the steady window is 25 ns and the start window runs from one lo period to the end} -body {
    lassign [dict get [stress_result ideal_steady] window] from to
    lassign [dict get [stress_result ideal_low] window] start end
    set tlo [dict get $stress_hand tlo]
    set step [dict get $stress_hand step]
    list [expr {abs($to - $from - 25e-9) < $step}] [expr {abs($start - $tlo) < $step}] \
        [expr {abs($end - $start - 24 * $tlo - 25e-9) < $step}]
} -result {1 1 1}

# study core with the rated tone, read in a broad range only
test stress-study-ff-cold {study core at ff_cold with the +2.68 dBm tone reads between 1.3 and 2.3 V over a 25 ns window} -body {
    set result [stress_result ff_cold_steady]
    set got [dict get $result vgs_max_v]
    lassign [dict get $result window] from to
    set errors {}
    if {$got < 1.3 || $got > 2.3} {lappend errors "$got V"}
    if {abs($to - $from - 25e-9) >= [dict get $stress_hand step]} {lappend errors "window from $from to $to"}
    join $errors \n
} -result {}

file delete -force $stress_scratch
