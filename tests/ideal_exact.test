source [file join $::root benches study ideal_exact.tcl]

proc rc_slope {tau rate time state} {
    list [expr {(1.0 + $rate * $time - [lindex $state 0]) / $tau}]
}

proc rc_observe {time state} {
    lappend ::rc_points $time [lindex $state 0]
}

# largest error of an rc from 0 V, driven by a 1 V step plus a ramp, against
# 1 - exp(-t/tau) + rate (t - tau (1 - exp(-t/tau)))
proc rc_error {step count {rate 0.0}} {
    set tau 1e-9
    set ::rc_points {}
    ideal_exact::rk4 [list rc_slope $tau $rate] {0.0} 0.0 $step $count rc_observe
    if {[llength $::rc_points] != 2 * $count} {error "observed [llength $::rc_points] values"}
    set worst 0.0
    foreach {time value} $::rc_points {
        set decay [expr {1.0 - exp(-$time / $tau)}]
        set exact [expr {$decay + $rate * ($time - $tau * $decay)}]
        set worst [expr {max($worst, abs($value - $exact))}]
    }
    list $worst $time
}

# fourier sum
test ideal-exact-fourier-tones {each tone of the window reads its own amplitude, the bin between reads nothing} -body {
    set step [expr {25e-9 / 6000}]
    set samples {}
    for {set index 0} {$index <= 6000} {incr index} {
        set time [expr {$index * $step}]
        lappend samples [expr {0.6 + 0.025 * sin(2 * acos(-1) * 2.44e9 * $time + 0.7)
            + 0.012 * cos(2 * acos(-1) * 40e6 * $time - 1.1)}]
    }
    set errors {}
    foreach {frequency expected} {2.44e9 0.025 40e6 0.012 2.4e9 0.0 80e6 0.0} {
        set got [ideal_exact::amplitude $samples $step $frequency]
        if {abs($got - $expected) > 1e-12} {lappend errors "$frequency Hz reads $got, not $expected"}
    }
    expr {[llength $errors] ? $errors : "ok"}
} -result ok

test ideal-exact-fourier-short {fewer than three samples fail} -body {
    list [catch {ideal_exact::amplitude {1.0 2.0} 1e-12 1e9} message] $message
} -match glob -result {1 *too few samples*}

# integrator
test ideal-exact-rk4-rc {an rc step response follows the exponential at every step} -body {
    lassign [rc_error 20e-12 250] worst time
    expr {$worst < 1e-9 && abs($time - 5e-9) < 1e-21 ? "ok" : "error $worst, last at $time s"}
} -result ok

test ideal-exact-rk4-ramp {an rc driven by a step and a ramp follows the closed form} -body {
    lassign [rc_error 20e-12 250 2e8] worst time
    expr {$worst < 1e-9 ? "ok" : "error $worst"}
} -result ok

test ideal-exact-rk4-order {halving the step cuts the rc error sixteen times} -body {
    set coarse [lindex [rc_error 50e-12 100] 0]
    set fine [lindex [rc_error 25e-12 200] 0]
    set ratio [expr {$coarse / $fine}]
    expr {$ratio > 14 && $ratio < 18 ? "ok" : "ratio $ratio"}
} -result ok

# lo pulses
test ideal-exact-lo {each phase is halfway up a quarter period after the one before, and halfway down one more later} -body {
    set tlo [expr {1 / 2.4e9}]
    set values {}
    foreach quarters {0 1 2 3 4} {
        set time [expr {$quarters * $tlo / 4 + 12.5e-12}]
        lappend values [lmap value [ideal_exact::lo $time $tlo 25e-12 1.2] {format %.6f $value}]
    }
    lappend values [lmap value [ideal_exact::lo [expr {0.7 * $tlo}] $tlo 25e-12 1.2] {format %.6f $value}]
} -result {{0.600000 0.000000 0.000000 0.000000} {0.600000 0.600000 0.000000 0.000000} {0.000000 0.600000 0.600000 0.000000} {0.000000 0.000000 0.600000 0.600000} {0.600000 0.000000 0.000000 0.600000} {0.000000 0.000000 1.200000 0.000000}}

# parameters
foreach {case parameters reason} {
    unknown     {ron 40 rom 3}  {*unknown parameter rom*}
    missing     {cc 2e-12 ron}  {*parameter ron has no value*}
    garbled     {width 20m}     {*parameter width is not a number*}
    hexadecimal {cg 0x10}       {*parameter cg is not a number*}
    nan         {rb nan}        {*parameter rb is not a number*}
    negative    {rif -20e3}     {*parameter rif must be positive*}
    fraction    {settle 2.5}    {*parameter settle must be a whole number*}
} {
    test ideal-exact-parameter-$case "a $case parameter is refused" -body {
        list [catch {ideal_exact::gain $parameters} message] $message
    } -match glob -result [list 1 $reason]
}

test ideal-exact-script-refuses {the script exits with an error that names the parameter} -body {
    list [catch {exec tclsh [file join $::root benches study ideal_exact.tcl] ron abc} message] $message
} -match glob -result {1 *parameter ron is not a number*}
