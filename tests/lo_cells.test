source [file join $::root benches lo characterise.tcl]

set cells_cases [file join $::root tests cases lo_cells]
set cells_scratch [scratch lo_cells_test]

proc cells_case {name} {
    set handle [open [file join $::cells_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# each figure in ps to three decimals
proc cells_ps {values} {
    set result {}
    dict for {name value} $values {lappend result $name [format %.3f [expr {$value * 1e12}]]}
    return $result
}

# the chosen candidate and its study run from the sizing record, read on the
# first call from a test, so that a record that cannot be read fails the tests
# that need it
proc cells_chosen {what} {
    set chosen [once cells_chosen {
        set candidate [lo_cells::candidate]
        dict create candidate $candidate study [lo_cells::study $candidate]
    }]
    dict get $chosen $what
}

# the real runs at tt: the schematic chain on its bench, the drive and
# charge decks of the estimate, and the extracted path, which settles for
# 2 periods in place of the 12 of make characterise-lo (0.01 point of duty
# apart) and goes first, being the longest; they run on the first call
proc cells_run {what} {
    once cells_runs {
        set candidate [cells_chosen candidate]
        set point [dict get [cells_chosen study] point]
        bench::simulate_all [list \
            [file join $::cells_scratch path] [lo_cells::path_deck extracted tt $candidate $point {settle 2}] \
            [file join $::cells_scratch chain] [lo_cells::chain_deck schematic tt $candidate $point] \
            [file join $::cells_scratch drive_tt] [lo_cells::drive_deck $candidate tt] \
            [file join $::cells_scratch charge_tt] [lo_charge::deck $candidate tt {}]] 2
    }
    switch -- $what {
        chain {lo_cells::chain_figures [lo_cells::read_chain [file join $::cells_scratch chain] 2] 2}
        path {lo::figures [lo::parse [lo_cells::read_log [file join $::cells_scratch path]]]}
        estimate {lo_cells::estimate $::cells_scratch [cells_chosen candidate]}
    }
}

# the cross-checks on the real runs
test lo-cells-delay-tt {the schematic chain at tt reads every stage within the window of the estimate} -body {
    set checked [lo_cells::compare_delays [dict get [cells_run chain] delay] [dict get [cells_run estimate] hand]]
    list [dict size [dict get $checked ratios]] [dict get $checked outside]
} -result {6 {}}

test lo-cells-width-tt {the extracted path at tt gives every phase the study's pulse width within 10%} -body {
    set reference [lo_cells::widths [dict get [cells_chosen study] runs tt] [lo_cells::period]]
    set widths [lo_cells::widths [cells_run path] [lo_cells::period]]
    dict get [lo_cells::compare_widths $widths $reference] verdict
} -result agree

test lo-cells-study-record {the study's record at tt is the chosen candidate's, near 27.7% on every phase} -body {
    lmap {phase value} [dict get [cells_chosen study] runs tt duty_edge_pct] {format %.1f $value}
} -result {27.7 27.7 27.7 27.7}

# the delay window on planted figures: estimates of 40, 50 and 90 ps a stage
set cells_hand {
    rise {1 {delay 40e-12} 2 {delay 50e-12} chain {delay 90e-12}}
    fall {1 {delay 40e-12} 2 {delay 50e-12} chain {delay 90e-12}}
}

proc cells_scaled {factors} {
    set result {}
    foreach edge {rise fall} {
        foreach stage {1 2 chain} {
            set factor [expr {[dict exists $factors "$edge $stage"] ? [dict get $factors "$edge $stage"] : 0.9}]
            dict set result $edge $stage [expr {$factor * [dict get $::cells_hand $edge $stage delay]}]
        }
    }
    return $result
}

proc cells_outside {factors} {
    llength [dict get [lo_cells::compare_delays [cells_scaled $factors] $::cells_hand] outside]
}

foreach {name factors expected} {
    inside_high   {{rise 2} 1.199}  0
    inside_low    {{fall 1} 0.601}  0
    past_high     {{rise 2} 1.201}  1
    past_low      {{fall 1} 0.599}  1
    past_chain    {{fall chain} 1.21} 1
    twice         {{rise 1} 1.8}    1
    half          {{fall 2} 0.45}   1
} {
    test lo-cells-window-$name "a stage at $factors times the estimate is outside $expected times" -body {
        cells_outside $factors
    } -result $expected
}

test lo-cells-window-every {every stage at twice the estimate is outside on both edges} -body {
    cells_outside {{rise 1} 2 {rise 2} 2 {rise chain} 2 {fall 1} 2 {fall 2} 2 {fall chain} 2}
} -result 6

# an output edge paired with the wrong input edge reads half a period off,
# 208.3 - 40 = 168.3 ps on stage 1
test lo-cells-window-wrong-edge {a stage paired with the other input edge is outside} -body {
    set simulated [cells_scaled {}]
    dict set simulated rise 1 [expr {1 / 4.8e9 - 40e-12}]
    dict get [lo_cells::compare_delays $simulated $cells_hand] outside
} -result {{stage 1 after the input's rise: 168.33 ps is 4.208 times the estimate 40.00 ps}}

test lo-cells-window-missing {a stage without a simulated delay fails} -body {
    set simulated [cells_scaled {}]
    dict unset simulated fall 2
    lo_cells::compare_delays $simulated $cells_hand
} -returnCodes error -result {no simulated delay of stage 2 after the input's fall}

test lo-cells-window-garbled {a simulated delay that is no number fails} -body {
    set simulated [cells_scaled {}]
    dict set simulated rise 2 4.0e-11x
    lo_cells::compare_delays $simulated $cells_hand
} -returnCodes error -result {stage 2 after the input's rise: simulated delay '4.0e-11x'}

test lo-cells-window-bounds {a window whose bounds do not rise fails} -body {
    lo_cells::compare_delays [cells_scaled {}] $cells_hand 1.2 0.6
} -returnCodes error -result {window 1.2 to 0.6 is not a range of positive factors}

# the ratio furthest from 1 on a log scale, in both orders
test lo-cells-worst-low-first {0.7 lies further from 1 than 1.3, given first} -body {
    lo_cells::worst_ratio {a 0.7 b 1.3}
} -result {a 0.7}

test lo-cells-worst-low-second {0.7 lies further from 1 than 1.3, given second} -body {
    lo_cells::worst_ratio {b 1.3 a 0.7}
} -result {a 0.7}

test lo-cells-worst-high-first {1.3 lies further from 1 than 0.8, given first} -body {
    lo_cells::worst_ratio {b 1.3 a 0.8}
} -result {b 1.3}

test lo-cells-worst-high-second {1.3 lies further from 1 than 0.8, given second} -body {
    lo_cells::worst_ratio {a 0.8 b 1.3}
} -result {b 1.3}

test lo-cells-worst-empty {no ratio fails} -body {
    lo_cells::worst_ratio {}
} -returnCodes error -result {no ratio}

# the estimate on planted devices: stage 1 drives 24 fF (drains 2 x 1 and
# 4 x 0.5, gates 5 x 2 and 10 x 1), stage 2 drives 19 fF (drains 5 x 0.4 and
# 10 x 0.2, the load's gates 6 x 1 and 6 x 1.5); every share is
# 1/2 - (1 - 0.48/1.2) / (1 + 2) = 0.3. On a rising input the nmos of 1000
# ohm drives stage 1: ln 2 x 1000 x 24 fF + 0.3 x 25 ps = 24.136 ps, and the
# pmos of 500 ohm stage 2 behind a ramp of ln 9 x 1000 x 24 fF / 0.8 =
# 65.917 ps: ln 2 x 500 x 19 fF + 0.3 x 65.917 = 26.360 ps. On a falling
# input the pmos of 1500 ohm drives stage 1: 32.453 ps, and the nmos of 500
# ohm stage 2 behind 98.875 ps: 36.247 ps.
set cells_devices {
    chain_n1 {fingers 2 ohm 2000 threshold 0.48 alpha 2 gate_f 1e-15 drain_f 1e-15}
    chain_p1 {fingers 4 ohm 6000 threshold 0.48 alpha 2 gate_f 1e-15 drain_f 0.5e-15}
    chain_n2 {fingers 5 ohm 2500 threshold 0.48 alpha 2 gate_f 2e-15 drain_f 0.4e-15}
    chain_p2 {fingers 10 ohm 5000 threshold 0.48 alpha 2 gate_f 1e-15 drain_f 0.2e-15}
    gate_na {fingers 6 gate_f 1e-15}
    gate_nb {fingers 6 gate_f 1.5e-15}
}

proc cells_hand_ps {devices} {
    set hand [lo_cells::hand $devices 2 {gate_na gate_nb} 1.2 25e-12]
    set result {}
    foreach edge {rise fall} {
        foreach stage {1 2 chain} {
            lappend result [format %.3f [expr {[dict get $hand $edge $stage delay] * 1e12}]]
        }
        lappend result [dict get $hand $edge 1 driver] [dict get $hand $edge 2 driver]
    }
    return $result
}

test lo-cells-hand {the planted devices give the delays worked out above} -body {
    cells_hand_ps $cells_devices
} -result {24.136 26.360 50.495 chain_n1 chain_p2 32.453 36.247 68.701 chain_p1 chain_n2}

test lo-cells-hand-missing {a chain device without its on-resistance fails} -body {
    set devices $cells_devices
    dict unset devices chain_p2 ohm
    cells_hand_ps $devices
} -returnCodes error -result {chain_p2 has no ohm}

test lo-cells-hand-garbled {a charge that is no number fails} -body {
    set devices $cells_devices
    dict set devices gate_nb gate_f 1.5e-15f
    cells_hand_ps $devices
} -returnCodes error -result {gate_nb gate_f is '1.5e-15f', not a positive number}

test lo-cells-hand-load {a load role that is not among the devices fails} -body {
    lo_cells::hand $cells_devices 2 {gate_na gate_pb} 1.2 25e-12
} -returnCodes error -result {gate_pb has no gate_f}

# chain logs
test lo-cells-chain-good {the planted log reads 36 and 37 ps on a rising input, 35 and 43 on a falling one} -body {
    set figures [lo_cells::chain_figures [lo_cells::parse_chain [cells_case chain_good.txt] 2] 2]
    list [cells_ps [dict get $figures delay rise]] [cells_ps [dict get $figures delay fall]] \
        [cells_ps [dict get $figures transition]] [cells_ps [dict filter [dict get $figures gate] key lead trail width]] \
        [dict get $figures gate overlap]
} -result {{1 36.000 2 37.000 chain 73.000} {1 35.000 2 43.000 chain 78.000} {rise 32.000 fall 29.000} {lead 79.000 trail 83.000 width 112.750} 0}

foreach {name from to reason} {
    missing_cross  {cross 1 fall 7.24583E-10\n} {}                      {no crossing of 1 after the input's fall}
    garbled_cross  {cross 2 rise 5.5425E-10}  {cross 2 rise 5.54z5E-10} {line 13: 2 rise holds '5.54z5E-10'}
    twice_cross    {cross 1 rise 5.1725E-10}  "cross 1 rise 5.1725E-10\ncross 1 rise 5.1725E-10" {line 12: 1 rise given twice}
    unknown_node   {cross 2 rise}             {cross 3 rise}            {line 13: unknown node 3}
    unknown_edge   {cross in fall}            {cross in drop}           {line 15: unknown edge drop}
    no_slope       {slope fall 7.82E-10 7.53E-10\n} {}                  {no output slope after the input's fall}
    no_gate        {gate trail 6.63E-10 7.46E-10\n} {}                  {no trail edge of the pulse gate}
    garbled_gate   {gate lead 5.5425E-10 6.3325E-10} {gate lead 5.5425E-10} {line 19: cannot read 'gate lead 5.5425E-10'}
    no_supply      {supply 1.2\n}             {}                        {no supply}
    no_end         {chain end\n}              {}                        {no end line, ngspice stopped early}
    after_end      {chain end\n}              "chain end\ncross in rise 1e-9\n" {line 23: output after the end line}
    failed         {cross 1 rise 5.1725E-10}  {stage1_rise failed}      {line 11: ngspice says 'stage1_rise failed'}
    warning        {No. of Data Rows : 856}   {Warning: singular matrix} {line 6: ngspice says 'Warning: singular matrix'}
    stopped        {supply 1.2}               "supply 1.2\nrun stopped at 6E-10 before 8.33333E-10" {line 22: run stopped at 6E-10 before 8.33333E-10}
    window         {window 4.16667E-10 8.33333E-10 1} {window 8.33333E-10 8.33333E-10 1} {line 7: empty window from 8.33333e-10 to 8.33333e-10}
} {
    test lo-cells-chain-$name "a chain log with $name fails" -body {
        lo_cells::parse_chain [string map [list [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]] [cells_case chain_good.txt]] 2
    } -returnCodes error -result $reason
}

# a stage that reads a crossing before the one it follows, and an output
# slope that runs the wrong way, as when a rising edge is read for a falling one
test lo-cells-chain-negative {a stage that crosses before its input fails} -body {
    set text [string map {{cross 2 rise 5.5425E-10} {cross 2 rise 5.0E-10}} [cells_case chain_good.txt]]
    lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2
} -returnCodes error -result {stage 2 after the input's rise: delay -1.725e-11 s is not positive}

test lo-cells-chain-swapped-slope {an output that falls after a rising input, on a chain that does not invert, fails} -body {
    set text [string map {{slope rise 5.4E-10 5.72E-10} {slope rise 5.72E-10 5.4E-10}} [cells_case chain_good.txt]]
    lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2
} -returnCodes error -result {the output after the input's rise does not rise from 20 to 80%}

test lo-cells-chain-swapped-edges {rising and falling crossings exchanged on stage 1 fail} -body {
    set text [string map {{cross 1 rise 5.1725E-10} {cross 1 rise 7.24583E-10} {cross 1 fall 7.24583E-10} {cross 1 fall 5.1725E-10}} [cells_case chain_good.txt]]
    lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2
} -returnCodes error -result {stage 2 after the input's rise: delay -1.703e-10 s is not positive}

test lo-cells-chain-overlap {an end input that falls before the pulse rises is flagged} -body {
    set text [string map {{gate trail 6.63E-10} {gate trail 6.3E-10}} [cells_case chain_good.txt]]
    dict get [lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2] gate overlap
} -result 1

test lo-cells-chain-gate-early {a pulse gate edge before the input that causes it fails} -body {
    set text [string map {{gate trail 6.63E-10 7.46E-10} {gate trail 6.63E-10 6.6E-10}} [cells_case chain_good.txt]]
    lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2
} -returnCodes error -result {the pulse gate's trail edge comes 3e-12 s before its input}

test lo-cells-chain-gate-reversed {a pulse that ends before it starts fails} -body {
    set text [string map {{gate trail 6.63E-10 7.46E-10} {gate trail 5.6E-10 6.3E-10}} [cells_case chain_good.txt]]
    lo_cells::chain_figures [lo_cells::parse_chain $text 2] 2
} -returnCodes error -result {the pulse ends before it starts}

test lo-cells-chain-stages {a log for two stages read for three fails} -body {
    lo_cells::parse_chain [cells_case chain_good.txt] 3
} -returnCodes error -result {no crossing of 3 after the input's rise}

test lo-cells-chain-missing {a run folder without its log fails} -body {
    lo_cells::read_chain [file join $cells_scratch nokit] 2
} -returnCodes error -match glob -result {no ngspice output *run.log}

# operating point steps
set cells_stepping "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"

proc cells_stepped {folder text} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    lo_cells::read_chain $folder 2
}

test lo-cells-stepping-finished {failed op steps before a transient op that finished are dropped} -body {
    set parsed [cells_stepped [file join $cells_scratch stepped] "${cells_stepping}Note: Transient op finished successfully\n[cells_case chain_good.txt]"]
    dict get $parsed supply
} -result 1.2

test lo-cells-stepping-unfinished {failed op steps without a finished transient op fail} -body {
    cells_stepped [file join $cells_scratch unfinished] "$cells_stepping[cells_case chain_good.txt]"
} -returnCodes error -result {line 2: ngspice says 'Warning: Dynamic gmin stepping failed'}

test lo-cells-stepping-other {a warning of another kind stays an error} -body {
    cells_stepped [file join $cells_scratch other] "${cells_stepping}Warning: singular matrix\nNote: Transient op finished successfully\n[cells_case chain_good.txt]"
} -returnCodes error -result {line 8: ngspice says 'Warning: singular matrix'}

# drive logs
test lo-cells-drive-good {the drive log gives each finger its resistance, threshold and exponent} -body {
    set parsed [lo_cells::parse_drive [cells_case drive_good.txt] {chain_n1 chain_p1 chain_n2 chain_p2}]
    list [dict get $parsed finger chain_p1] [dict get $parsed supply]
} -result {{ohm 4569.8 threshold 0.400838 alpha 1.81144} 1.2}

foreach {name from to reason} {
    missing  {finger chain_n2 2641.66 0.455179 1.7581\n} {}            {no figures of chain_n2}
    garbled  {0.455971}                 {0.45597l}                     {line 4: chain_n1 threshold holds '0.45597l'}
    short    {finger chain_p2 4569.8 0.400838 1.81144} {finger chain_p2 4569.8 0.400838} {line 7: cannot read 'finger chain_p2 4569.8 0.400838'}
    negative {finger chain_p1 4569.8}   {finger chain_p1 -4569.8}      {line 5: chain_p1 ohm reads -4569.8}
    unknown  {finger chain_n1}          {finger chain_n3}              {line 4: unknown role chain_n3}
    twice    {finger chain_p2 4569.8 0.400838 1.81144} "finger chain_p2 4569.8 0.400838 1.81144\nfinger chain_p2 4569.8 0.400838 1.81144" {line 8: chain_p2 given twice}
    no_supply {supply 1.2\n}            {}                             {no supply}
    threshold {supply 1.2}              {supply 0.4}                   {chain_n1 has its threshold at the supply}
    no_end   {drive end\n}              {}                             {no end line, ngspice stopped early}
} {
    test lo-cells-drive-$name "a drive log with $name fails" -body {
        lo_cells::parse_drive [string map [list [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]] [cells_case drive_good.txt]] {chain_n1 chain_p1 chain_n2 chain_p2}
    } -returnCodes error -result $reason
}

# pulse widths against a reference of 100 ps on two phases
test lo-cells-width-inside {9.9% over and 5% under agree, the larger picked} -body {
    set compared [lo_cells::compare_widths {lo_p0 109.9e-12 lo_p1 95e-12} {lo_p0 100e-12 lo_p1 100e-12}]
    list [dict get $compared phase] [format %.4f [dict get $compared difference]] [dict get $compared verdict]
} -result {lo_p0 0.0990 agree}

test lo-cells-width-inside-second {the larger difference is picked when it comes second} -body {
    dict get [lo_cells::compare_widths {lo_p1 95e-12 lo_p0 109.9e-12} {lo_p0 100e-12 lo_p1 100e-12}] phase
} -result lo_p0

test lo-cells-width-under-first {an 8% shortfall beats a 3% excess, given first} -body {
    dict get [lo_cells::compare_widths {lo_p0 92e-12 lo_p1 103e-12} {lo_p0 100e-12 lo_p1 100e-12}] phase
} -result lo_p0

test lo-cells-width-under-second {an 8% shortfall beats a 3% excess, given second} -body {
    dict get [lo_cells::compare_widths {lo_p1 103e-12 lo_p0 92e-12} {lo_p0 100e-12 lo_p1 100e-12}] phase
} -result lo_p0

test lo-cells-width-past-high {10.1% over is apart} -body {
    dict get [lo_cells::compare_widths {lo_p0 110.1e-12 lo_p1 100e-12} {lo_p0 100e-12 lo_p1 100e-12}] verdict
} -result apart

test lo-cells-width-past-low {10.1% under is apart} -body {
    dict get [lo_cells::compare_widths {lo_p0 100e-12 lo_p1 89.9e-12} {lo_p0 100e-12 lo_p1 100e-12}] verdict
} -result apart

test lo-cells-width-missing {a phase the reference lacks fails} -body {
    lo_cells::compare_widths {lo_p0 100e-12 lo_p3 100e-12} {lo_p0 100e-12 lo_p1 100e-12}
} -returnCodes error -result {the reference has no lo_p3}

test lo-cells-width-garbled {a width that is no number fails} -body {
    lo_cells::compare_widths {lo_p0 1OOe-12} {lo_p0 100e-12}
} -returnCodes error -result {the lo_p0 width is '1OOe-12'}

test lo-cells-width-empty {no width fails} -body {
    lo_cells::compare_widths {} {lo_p0 100e-12}
} -returnCodes error -result {no pulse width}

test lo-cells-widths {a duty of 25% of a 400 ps period is 100 ps} -body {
    cells_ps [lo_cells::widths {duty_edge_pct {lo_p0 25 lo_p1 27.5}} 400e-12]
} -result {lo_p0 100.000 lo_p1 110.000}

test lo-cells-least-first {the least of unequal values, given first} -body {
    lo_cells::least {a 1 b 2}
} -result {a 1}

test lo-cells-least-second {the least of unequal values, given second} -body {
    lo_cells::least {b 2 a 1}
} -result {a 1}

# netlist tracing
test lo-cells-trace-rc {an extracted chain traces through its wires to two stages} -body {
    lo_cells::chain_stages [file join $cells_cases chain_rc.spice] inverter_chain_lo
} -result {{1.5 3.0 n1} {4.5 9.0 out}}

test lo-cells-trace-nested {a chain of subcircuit instances from an included file traces through them} -body {
    lo_cells::chain_stages [file join $cells_cases chain_nested.spice] inverter_chain_lo
} -result {{1.5 3.0 mid} {4.5 9.0 out}}

foreach {name reason} {
    split    {stage 1 drives 2 nets}
    off_rail {stage 2: xn2 is a nmos off its rail}
    no_pmos  {stage 2 has no pmos}
    unknown  {inverter_chain_lo: xn1 is a sg13_hv_nmos, neither a subcircuit nor an sg13_lv transistor}
    open     {subcircuit inverter_chain_lo has no .ends}
    width    {'1.5uu' is not a value}
} {
    test lo-cells-trace-$name "the chain_$name netlist fails" -body {
        lo_cells::chain_stages [file join $cells_cases chain_$name.spice] inverter_chain_lo
    } -returnCodes error -result $reason
}

test lo-cells-trace-absent {a netlist that is not there fails} -body {
    lo_cells::chain_stages [file join $cells_cases nokit.spice] inverter_chain_lo
} -returnCodes error -match glob -result {no netlist *nokit.spice}

test lo-cells-trace-no-cell {a netlist without the cell fails} -body {
    lo_cells::chain_stages [file join $cells_cases chain_inverters.spice] inverter_chain_lo
} -returnCodes error -match glob -result {*chain_inverters.spice defines no subcircuit inverter_chain_lo}

test lo-cells-wiring {wiring capacitance sums on each net, named by port or shortest node} -body {
    set wiring [lo_cells::net_capacitance [file join $cells_cases chain_rc.spice] inverter_chain_lo]
    lsort -stride 2 [cells_ps [dict map {net value} $wiring {expr {$value * 1e3}}]]
} -result {in 0.100 n1 1.850 out 2.250 vss 3.500}

# the cells' files: ports in order, and missing files
test lo-cells-file-ports {a pulse gate with its inputs in the wrong order fails} -body {
    set saved $lo_cells::files
    try {
        dict set lo_cells::files schematic pulse_gate tests/cases/lo_cells/pulse_ports.spice
        lo_cells::cell_file schematic pulse_gate
    } finally {
        set lo_cells::files $saved
    }
} -returnCodes error -match glob -result {pulse_gate in *pulse_ports.spice has ports 'end start out vdd vss', not 'start end out vdd vss'}

test lo-cells-file-missing {a view whose netlist is not there fails} -body {
    set saved $lo_cells::files
    try {
        dict set lo_cells::files extracted inverter_chain_lo build/extracted/nokit.spice
        lo_cells::definitions extracted [cells_chosen candidate]
    } finally {
        set lo_cells::files $saved
    }
} -returnCodes error -match glob -result {no netlist *build/extracted/nokit.spice}

test lo-cells-file-view {an unknown view fails} -body {
    lo_cells::cell_file nokit pulse_gate
} -returnCodes error -result {unknown view nokit}

test lo-cells-path-netlist {the path of a view holds four chains and four gates of the cells} -body {
    set text [lo_cells::path_netlist schematic [cells_chosen candidate]]
    list [regexp -all -line {^xchain_\w+ \S+ \S+ VDD VSS inverter_chain_lo$} $text] \
        [regexp -all -line {^xpulse_lo_p\d \S+ \S+ LO_P\d VDD VSS pulse_gate$} $text]
} -result {4 4}
