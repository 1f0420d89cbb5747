source [file join $::root sizing lo_charge.tcl]

set charge_cases [file join $::root tests cases sizing lo_charge]
set charge_scratch [scratch lo_charge_test]

set charge_candidate {logic nand2_inv stages 3 first 1.5 taper 1.73 ratio 2 gate_n 6 gate_p 8 final_n 8 final_p 12}
set charge_core {w 10u nf 8 cc 1.211e-13 rb 2.312e+04 cdc 5p rdc 3.75 rif 20k cvb 1p vbform 1 rw 0.5u rl 200u wd 100u ngd 20}

proc charge_case {name} {
    set handle [open [file join $::charge_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# planted figures: every gate 1 fF, drain 0.5 fF and source 0.25 fF a finger
proc charge_planted {logic} {
    set fingers {chain_n1 1 chain_p1 2 chain_n2 2 chain_p2 4 gate_na 3 gate_nb 3 gate_pa 4 gate_pb 4}
    if {$logic eq "nand2_inv"} {lappend fingers final_n 5 final_p 6}
    set stack [expr {$logic eq "nand2_inv" ? "gate_na" : "gate_pa"}]
    set devices {}
    foreach {role count} $fingers {
        dict set devices $role [dict create fingers $count gate_f 1e-15 drain_f 0.5e-15]
        if {$role eq $stack} {dict set devices $role source_f 0.25e-15}
    }
    dict create logic $logic stages 2 supply_v 1.2 flo_hz 2.5e9 route_f 15e-15 \
        cc_f 300e-15 cgate_f 100e-15 rb_ohm 20000 feed_a 5e-6 devices $devices
}

proc charge_rounded {estimate} {
    set parts [lmap {name value} [dict get $estimate parts_ma] {list $name [format %.7f $value]}]
    list [format %.7f [dict get $estimate total_ma]] [concat {*}$parts] \
        [format %.4g [dict get $estimate k]] [format %.4g [dict get $estimate inputs_f]]
}

# the comparison runs, and the charge deck of a nor2 candidate beside them
set charge_nor {logic nor2 stages 2 first 1.5 taper 2 ratio 2 gate_n 4 gate_p 10}
set charge_start [clock milliseconds]
set charge_error ""
set charge_nor_error ""
if {[catch {
    set charge_point [lo_charge::point w10u_k0.7_replica ff_cold]
    set charge_runs [lo_charge::runs $charge_scratch $charge_candidate $charge_point ff_cold 8]
    lappend charge_runs [file join $charge_scratch nor] [lo_charge::deck $charge_nor ff_cold $charge_core]
    bench::simulate_all $charge_runs
} charge_message]} {
    set charge_error $charge_message
    set charge_nor_error $charge_message
}
puts "lo_charge: ngspice runs took [expr {[clock milliseconds] - $charge_start}] ms"
if {$charge_error eq "" && [catch {lo_charge::evaluate $charge_scratch $charge_candidate $charge_point ff_cold} charge_result]} {
    set charge_error $charge_result
}
if {$charge_error eq ""} {
    set charge_estimate [dict get $charge_result estimate]
    puts [format "lo_charge: ff_cold idd %.3f mA simulated, %.3f mA estimated (%+.1f%%)" \
        [dict get $charge_result simulated idd_ma] [dict get $charge_estimate total_ma] [dict get $charge_result difference_pct]]
    dict for {name value} [dict get $charge_estimate parts_ma] {puts [format "lo_charge:   %-7s %.4f mA" $name $value]}
}

proc charge_result {} {
    if {$::charge_error ne ""} {error $::charge_error}
    return $::charge_result
}

# estimate arithmetic
test lo_charge-estimate-nand {planted charges give the current of each part from the formula} -body {
    charge_rounded [lo_charge::estimate [charge_planted nand2_inv]]
} -result {1.6953125 {chains 0.1260000 pulse 0.2610000 final 0.1980000 load 1.0800000 bias 0.0253125 feed 0.0050000} 0.75 1.2e-14}

test lo_charge-estimate-nor {a nor2 has no final part and its stack source is on the pmos} -body {
    charge_rounded [lo_charge::estimate [charge_planted nor2]]
} -result {1.5003125 {chains 0.1260000 pulse 0.2640000 final 0.0000000 load 1.0800000 bias 0.0253125 feed 0.0050000} 0.75 1.2e-14}

test lo_charge-estimate-zero {a planted charge of zero fails and is named} -body {
    set figures [charge_planted nand2_inv]
    dict set figures devices gate_pb drain_f 0
    lo_charge::estimate $figures
} -returnCodes error -result {gate_pb drain_f is '0', not a positive capacitance}

test lo_charge-estimate-negative {a negative planted gate charge fails} -body {
    set figures [charge_planted nand2_inv]
    dict set figures devices chain_n2 gate_f -1e-15
    lo_charge::estimate $figures
} -returnCodes error -result {chain_n2 gate_f is '-1e-15', not a positive capacitance}

test lo_charge-estimate-missing {a device without figures fails} -body {
    set figures [charge_planted nand2_inv]
    dict unset figures devices final_p
    lo_charge::estimate $figures
} -returnCodes error -result {no gate_f of final_p}

test lo_charge-estimate-stack {a nand2 without the source charge of its stack fails} -body {
    set figures [charge_planted nand2_inv]
    dict unset figures devices gate_na source_f
    lo_charge::estimate $figures
} -returnCodes error -result {no source_f of gate_na}

test lo_charge-estimate-load {a coupling cap of nan fails} -body {
    set figures [charge_planted nand2_inv]
    dict set figures cc_f nan
    lo_charge::estimate $figures
} -returnCodes error -result {cc_f is 'nan', not a positive number}

# comparison
test lo_charge-compare-edge {25% either side of the simulated figure agrees, just past it does not} -body {
    lmap estimated {5.0 5.0001 3.0 2.9999} {dict get [lo_charge::compare 4.0 $estimated 0.25] verdict}
} -result {agree apart agree apart}

test lo_charge-compare-sign {the difference is the estimate less the simulated figure} -body {
    lmap estimated {5.0 3.0} {dict get [lo_charge::compare 4.0 $estimated 0.25] difference_pct}
} -result {25.0 -25.0}

test lo_charge-compare-nan {a simulated figure that is no number fails} -body {
    lo_charge::compare nan 3.0 0.25
} -returnCodes error -result {simulated 'nan' is not a number}

test lo_charge-compare-zero {a simulated current of zero fails} -body {
    lo_charge::compare 0 3.0 0.25
} -returnCodes error -result {simulated current 0 mA is not positive}

test lo_charge-compare-bound {a negative bound fails} -body {
    lo_charge::compare 4.0 3.0 -0.25
} -returnCodes error -result {bound -0.25 is negative}

# charge deck
test lo_charge-deck-header {models and temperature of the corner follow the title} -body {
    lrange [split [lo_charge::deck $charge_candidate ff_cold $charge_core] \n] 1 4
} -result {{.lib cornerMOSlv.lib mos_ff} {.lib cornerRES.lib res_bcs} {.temp -40} {.param vdd=1.32}}

test lo_charge-deck-order {an nmos gate swings after its drain has fallen, a pmos gate before} -body {
    set deck [lo_charge::deck $charge_candidate ff_cold $charge_core]
    list [regexp -line {^vchain_n1_gate_d \S+ 0 pwl\(0 1.32 2e-11 1.32 1.2e-10 0\)$} $deck] \
        [regexp -line {^vchain_n1_gate_g \S+ 0 pwl\(0 0 1.2e-10 0 2.2e-10 1.32\)$} $deck] \
        [regexp -line {^vchain_p1_gate_g \S+ 0 pwl\(0 0 2e-11 0 1.2e-10 1.32\)$} $deck] \
        [regexp -line {^vchain_p1_gate_d \S+ 0 pwl\(0 1.32 1.2e-10 1.32 2.2e-10 0\)$} $deck]
} -result {1 1 1 1}

test lo_charge-deck-finger {each device is one finger as the lo netlist writes it} -body {
    set deck [lo_charge::deck $charge_candidate ff_cold $charge_core]
    set netlist [lo::netlist $charge_candidate]
    regexp -line {^xchain_p2_gate_1 \S+ \S+ \S+ rail (sg13_lv_pmos .*)$} $deck -> finger
    regexp -line {^xp2_1 \S+ \S+ vdd vdd (sg13_lv_pmos .*)$} $netlist -> drawn
    expr {$finger eq $drawn}
} -result 1

test lo_charge-deck-feed {the replica feed is the study core's network with the point's sizes} -body {
    regexp -inline -line {^xfeed .*$} [lo_charge::deck $charge_candidate ff_cold $charge_core]
} -result {{xfeed feed_vb feed_vcm feed_vdd 0 vb_network form=1 rw=0.5u rl=200u wd=100u ngd=20}}

test lo_charge-deck-ideal {an ideal vb has no feed to measure} -body {
    set core [dict merge $charge_core {vbform 0}]
    list [regexp -line {^xfeed} [lo_charge::deck $charge_candidate ff_cold $core]] \
        [expr {"feed_a" in [lo_charge::names $charge_candidate $core]}]
} -result {0 0}

test lo_charge-route {the route cap and frequency come from the lo deck} -body {
    set parameters [lo_charge::deck_parameters]
    list [format %.4g [dict get $parameters route]] [format %.4g [dict get $parameters flo]]
} -result {1.5e-14 2.4e+09}

test lo_charge-point {the comparison point's core, switch gate charge and vb come from the committed record} -body {
    set point [lo_charge::point w10u_k0.7_replica ff_cold]
    list [expr {[dict get $point core] eq $charge_core}] [format %.4g [dict get $point cgate_f]] \
        [dict get $point vb] [dict get $point ratio]
} -result {1 5.191e-14 0.94721 0.7}

test lo_charge-point-unknown {a point that the record does not hold fails} -body {
    lo_charge::point w10u_k0.5_replica ff_cold
} -returnCodes error -result {the sizing record has no point w10u_k0.5_replica}

# parsing
test lo_charge-parse-good {a whole log reads, every name once} -body {
    set names [lo_charge::names $charge_candidate $charge_core]
    set parsed [lo_charge::parse [charge_case good.txt] $names]
    list [llength $names] [dict size $parsed] [dict get $parsed source_gate_na_f] [dict get $parsed feed_a]
} -result {27 27 7.92206e-16 4.11111e-6}

foreach {case reason} {
    garbled.txt  {line 186: gate_chain_n2_f is '2.04x769E-15', not a number}
    cut.txt      {no end line, ngspice stopped early}
    missing.txt  {no drain_gate_pb_f}
    zero.txt     {gate_gate_pa_f is not positive (0.0)}
    negative.txt {drain_final_n_f is not positive (-7.47163e-16)}
    error.txt    {line 201: ngspice says 'Error: no such vector vgate_na_gate_g#branch'}
} {
    test lo_charge-parse-[file rootname $case] "the $case log fails" -body {
        lo_charge::parse [charge_case $case] [lo_charge::names $charge_candidate $charge_core]
    } -returnCodes error -result $reason
}

test lo_charge-read-missing {a run folder without a log fails} -body {
    file mkdir [file join $charge_scratch empty]
    lo_charge::read_run [file join $charge_scratch empty] [lo_charge::names $charge_candidate $charge_core]
} -returnCodes error -result "no ngspice output [file join $charge_scratch empty run.log]"

test lo_charge-figures-supply {a charge run at another supply than the corner's fails} -body {
    set measured [lo_charge::parse [charge_case good.txt] [lo_charge::names $charge_candidate $charge_core]]
    lo_charge::figures $charge_candidate $measured $charge_core 51.9e-15 tt
} -returnCodes error -result {the charge run is at 1.32 V, not the 1.2 V of tt}

# the comparison of the plan, ff_cold at settle 8
test lo_charge-ff_cold {the estimate is within 25% of the simulated supply current} -body {
    set result [charge_result]
    if {[dict get $result verdict] ne "agree"} {
        return [format "%.3f mA estimated against %.3f mA simulated (%+.1f%%)" \
            [dict get $result estimate total_ma] [dict get $result simulated idd_ma] [dict get $result difference_pct]]
    }
} -result {}

# the first stage inputs are the same charge the lo sources deliver on their
# rising side, so the gate paths of the estimate are checked on their own
test lo_charge-ff_cold-inputs {the first stage gate charge is within 10% of what each lo source delivers} -body {
    set result [charge_result]
    set estimated [expr {[dict get $result estimate inputs_f] / 4 * 1e15}]
    set misses {}
    dict for {source delivered} [dict get $result simulated input_ff] {
        if {[dict get [lo_charge::compare $delivered $estimated 0.1] verdict] ne "agree"} {
            lappend misses [format "%s %.3f fF against %.3f fF" $source $delivered $estimated]
        }
    }
    return $misses
} -result {}

test lo_charge-nor2-run {the charge run of a nor2 candidate reads every figure, and has no final part} -body {
    if {$::charge_nor_error ne ""} {error $::charge_nor_error}
    set measured [lo_charge::read_run [file join $::charge_scratch nor] [lo_charge::names $::charge_nor $::charge_core]]
    set estimate [lo_charge::estimate [lo_charge::figures $::charge_nor $measured $::charge_core 51.9e-15 ff_cold]]
    list [dict size $measured] [dict get $estimate parts_ma final] [expr {[dict get $estimate parts_ma pulse] > 0}]
} -result {19 0.0 1}

file delete -force $charge_scratch
