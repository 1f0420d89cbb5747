source [file join $::root sizing device.tcl]

set device_cases [file join $::root tests cases sizing device]
set device_scratch [scratch device_test]

proc device_case {name} {
    set handle [open [file join $::device_cases $name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

# one characterisation run kept for the tests that read it, or its error
proc device_run {name args} {
    if {[catch {device::characterise [file join $::device_scratch $name] {*}$args} result]} {
        set ::device_errors($name) $result
        return
    }
    set ::device_results($name) $result
}

proc device_result {name} {
    if {[info exists ::device_errors($name)]} {error $::device_errors($name)}
    return $::device_results($name)
}

# figures of the lv nmos model card, first number after each name
proc device_model_card {names} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\.model sg13g2_lv_nmos_psp\s(.*?)\n\.model} $text -> card]} {error "no sg13g2_lv_nmos_psp card in $path"}
    set result {}
    foreach name $names {
        if {![regexp "\\m$name\\s*=\\s*'?(\[-+0-9.eE\]+)" $card -> value]} {error "no $name in the sg13g2_lv_nmos_psp card"}
        dict set result $name $value
    }
    return $result
}

set device_start [clock milliseconds]
device_run wide {tt} {10u} 8
device_run narrow {tt} {5u} 4
device_run levels {tt} {10u} 8 {tt {gate 1.5 low 0.9}}
puts "sizing_device: ngspice runs took [expr {[clock milliseconds] - $device_start}] ms"

# parser
test device-parse-good {a whole run reads as its figures} -body {
    device::parse [device_case good]
} -result [dict create gate_v 1.8 low_v 0.6 high_v 1.8 gds_ron_ohm 39.69763 ron_ohm 39.69776 \
    cgg_avg_f 2.595672e-14 charge_c 3.114624e-14 cgate_f 2.59552e-14]

test device-parse-missing {a run without the gate capacitance fails} -body {
    device::parse [device_case missing]
} -returnCodes error -result {no cgate_f}

test device-parse-garbled {a figure that is no number fails and is named} -body {
    device::parse [device_case garbled]
} -returnCodes error -result {line 34: ron_ohm is '3.9697.76e+01', not a number}

test device-parse-nan {a nan figure fails and is named} -body {
    device::parse [device_case nan]
} -returnCodes error -result {line 90: cgg_avg_f is 'nan', not a number}

test device-parse-twice {a figure printed twice fails} -body {
    device::parse [device_case twice]
} -returnCodes error -result {line 35: ron_ohm given twice}

test device-parse-cut {every figure but no end line fails} -body {
    device::parse [device_case cut]
} -returnCodes error -result {no end line, ngspice stopped early}

test device-parse-empty {an empty output fails} -body {
    device::parse ""
} -returnCodes error -result {no end line, ngspice stopped early}

test device-parse-error {an ngspice error line fails} -body {
    device::parse [device_case error]
} -returnCodes error -result {line 90: ngspice says 'Error: no such vector cgg'}

test device-parse-negative {a gate charge of the wrong sign fails} -body {
    device::parse [device_case negative]
} -returnCodes error -result {charge_c is not positive (-3.114624e-14)}

# agreement
test device-agree-limit {2% of the smaller value agrees, in both orders} -body {
    list [device::agree 50 51 0.02] [device::agree 51 50 0.02]
} -result {1 1}

test device-agree-past {just past 2% of the smaller value does not agree, in both orders} -body {
    list [device::agree 50 51.01 0.02] [device::agree 51.01 50 0.02]
} -result {0 0}

test device-agree-nan {a nan value fails} -body {
    device::agree nan 50 0.02
} -returnCodes error -result {a 'nan' is not a number}

test device-agree-tolerance {a negative tolerance fails} -body {
    device::agree 50 50 -0.02
} -returnCodes error -result {tolerance -0.02 is negative}

test device-disagreements {both cross-checks just past 2% are named, just inside none} -body {
    set inside [dict create ron_ohm 102.0 gds_ron_ohm 100.0 cgate_f 50e-15 cgg_avg_f 51e-15]
    set outside [dict create ron_ohm 100.0 gds_ron_ohm 102.01 cgate_f 51.01e-15 cgg_avg_f 50e-15]
    list [device::disagreements $inside] [device::disagreements $outside]
} -result {{} {{ron 100 ohm against 1/gds 102.01 ohm} {gate charge 5.101e-14 F against ac average 5e-14 F}}}

# decks and levels
test device-deck-header {models and temperature of the corner follow the title} -body {
    lrange [split [device::deck ss_cold 10u 8 1.68 0.6 1.68] \n] 0 3
} -result {{on-resistance and gate capacitance of one mixer switch at vcm} {.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.temp -40}}

test device-deck-parameters {width, fingers and levels reach the deck} -body {
    set deck [device::deck tt 2.5u 8 1.7 0.65 1.75]
    list [regexp -line {^\.param w=2.5u l=0.13u nf=8 vcm=0.6$} $deck] \
        [regexp -line {^\.param gate=1.7 low=0.65 high=1.75$} $deck]
} -result {1 1}

test device-deck-corner {a corner that is not in the list fails} -body {
    device::deck nokit 10u 8 1.8 0.6 1.8
} -returnCodes error -result {unknown corner nokit}

test device-deck-width {a width that is no size fails} -body {
    device::deck tt 10x 8 1.8 0.6 1.8
} -returnCodes error -result {unit width '10x' is not a width}

test device-deck-swing {a gate swing that does not rise fails} -body {
    device::deck tt 10u 8 1.8 1.8 1.8
} -returnCodes error -result {the gate swing from 1.8 V to 1.8 V does not rise}

test device-levels-default {the gate sits at vcm + vdd and swings up from vcm} -body {
    set levels [device::levels ss_cold {}]
    format "%.4f %.4f %.4f" {*}[dict values $levels]
} -result {1.6800 0.6000 1.6800}

test device-levels-gate {a given gate level is also the top of the swing} -body {
    device::levels tt {gate 1.5}
} -result {gate 1.5 low 0.6 high 1.5}

test device-levels-unknown {a level name that is not gate, low or high fails} -body {
    device::levels tt {hi 1.5}
} -returnCodes error -result {tt: unknown level hi}

test device-characterise-levels-corner {levels for a corner that is not run fail} -body {
    device::characterise [file join $device_scratch unused] {tt} {10u} 8 {ss_cold {gate 1.5}}
} -returnCodes error -result {levels given for ss_cold, which is not run}

# cross-checks on real runs
test device-ron-gds {ron from a 1 mV step within 2% of 1/gds of the two units, w 10u nf 8 at tt} -body {
    set figures [dict get [device_result wide] tt 10u]
    dict with figures {
        if {![device::agree $ron_ohm $gds_ron_ohm 0.02]} {return "ron $ron_ohm ohm against 1/gds $gds_ron_ohm ohm"}
    }
} -result {}

test device-charge-ac {gate charge over the ramp within 2% of the ac cgg average, w 10u nf 8 at tt} -body {
    set figures [dict get [device_result wide] tt 10u]
    dict with figures {
        if {![device::agree $cgate_f $cgg_avg_f 0.02]} {return "charge $cgate_f F against ac $cgg_avg_f F"}
    }
} -result {}

# halving the fingers keeps each finger 1.25 um wide, so only the width changes
test device-ron-width {ron of a 5u nf 4 switch is twice that of 10u nf 8 within 3%} -body {
    set ratio [expr {[dict get [device_result narrow] tt 5u ron_ohm] / [dict get [device_result wide] tt 10u ron_ohm]}]
    if {![device::agree $ratio 2.0 0.03]} {return "ratio $ratio"}
} -result {}

# the full oxide capacitance above a 0.5 V threshold (body effect at vsb = 0.6 V
# included) plus the overlap on both sides; poly depletion and the inversion
# layer lower the simulated figure, so the hand figure reads high
test device-cgate-hand {gate capacitance of 2 x 10u within 30% of toxo, lap and lov from the model card} -body {
    set card [device_model_card {toxo toxovo epsroxo lap lov}]
    dict with card {
        set oxide [expr {$epsroxo * 8.854e-12 / $toxo}]
        set overlap_oxide [expr {$epsroxo * 8.854e-12 / $toxovo}]
    }
    set width 20e-6
    set length 0.13e-6
    set overlap [expr {2 * $overlap_oxide * $width * [dict get $card lov]}]
    set channel [expr {$oxide * $width * ($length - 2 * [dict get $card lap])}]
    set figures [dict get [device_result wide] tt 10u]
    dict with figures {
        set hand [expr {$overlap + $channel * ($high_v - $low_v - 0.5) / ($high_v - $low_v)}]
        if {![device::agree $cgate_f $hand 0.3]} {return [format "%.3g F against %.3g F from the model card" $cgate_f $hand]}
    }
} -result {}

test device-levels-run {a run at given levels reports them, and less overdrive gives more ron} -body {
    set given [dict get [device_result levels] tt 10u]
    set default [dict get [device_result wide] tt 10u]
    list {*}[lmap name {gate_v low_v high_v} {dict get $given $name}] \
        [expr {[dict get $given ron_ohm] > [dict get $default ron_ohm]}]
} -result {1.5 0.9 1.5 1}

# failures
test device-characterise-unknown {a corner that is not in the list fails before any run} -body {
    device::characterise [file join $device_scratch unknown] {nokit} {10u} 8
} -returnCodes error -result {unknown corner nokit}

test device-characterise-ngspice {a model section that the kit lacks fails the run and returns no figures} -setup {
    set saved_table $corners::table
    set saved_resistors $corners::resistors
    lappend corners::table nokit mos_nokit 1.2 27
    lappend corners::resistors nokit res_typ
} -body {
    device::characterise [file join $device_scratch nokit] {nokit} {10u} 8
} -cleanup {
    set corners::table $saved_table
    set corners::resistors $saved_resistors
} -returnCodes error -match glob -result "ngspice failed in [file join $device_scratch nokit nokit_w10u]: *"

file delete -force $device_scratch
