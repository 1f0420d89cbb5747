namespace eval ideal_exact {
    # defaults of ideal_core.spice, study_core.spice and gain.sp, vdd of tt
    variable defaults {
        ron 40 width 20e-3 cg 33e-15 cc 2e-12 rb 2e3 cdc 5e-12 rif 20e3 vb 0.9
        vdd 1.2 prf_dbm -30 settle 24 vb_ic 0.9 k_ic 0.98
    }
    variable positive {ron width cg cc rb cdc rif}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # fixed in gain.sp and mixer_drive.inc
    variable flo 2.4e9
    variable frf 2.44e9
    variable fif 40e6
    variable tedge 25e-12
    variable vcm 0.6
    variable rsource 50.0
    variable cif 1e-12
    variable periods 60

    # steps per lo period, a multiple of 100 so that every pulse corner
    # (tlo/4 and tedge, 25 and 6 hundredths of tlo) falls on a step
    variable resolution 1700

    variable samples
}

proc ideal_exact::settings {parameters} {
    variable defaults
    variable positive
    variable number
    if {[catch {llength $parameters} count]} {error "parameters are not a list: $parameters"}
    if {$count % 2} {error "parameter [lindex $parameters end] has no value"}

    set settings $defaults
    foreach {name value} $parameters {
        if {![dict exists $defaults $name]} {error "unknown parameter $name"}
        if {![regexp $number $value] || abs(double($value)) > 1e300} {
            error "parameter $name is not a number: '$value'"
        }
        if {$name in $positive && $value <= 0} {error "parameter $name must be positive, not $value"}
        dict set settings $name [expr {double($value)}]
    }

    set settle [dict get $settings settle]
    if {$settle < 0 || $settle != floor($settle)} {
        error "parameter settle must be a whole number of lo periods, not $settle"
    }
    return $settings
}

# the four lo phases, each pulse(0 vdd delay tedge tedge tlo/4-tedge tlo)
# with delays of 0, 1, 2 and 3 quarters of tlo
proc ideal_exact::lo {time tlo tedge vdd} {
    set quarter [expr {0.25 * $tlo}]
    set pulses {}
    foreach delay [list 0.0 $quarter [expr {0.5 * $tlo}] [expr {0.75 * $tlo}]] {
        set phase [expr {$time - $delay}]
        if {$phase > 0} {set phase [expr {$phase - $tlo * floor($phase / $tlo)}]}
        if {$phase <= 0 || $phase >= $quarter + $tedge} {
            lappend pulses 0.0
        } elseif {$phase < $tedge} {
            lappend pulses [expr {$vdd * $phase / $tedge}]
        } elseif {$phase <= $quarter} {
            lappend pulses $vdd
        } else {
            lappend pulses [expr {$vdd * ($quarter + $tedge - $phase) / $tedge}]
        }
    }
    return $pulses
}

# fixed-step fourth order runge-kutta
# slope is called with the time and the state and returns the derivatives,
# observe with the time and the state after each step
proc ideal_exact::rk4 {slope state start step count {observe {}}} {
    set half [expr {0.5 * $step}]
    set sixth [expr {$step / 6.0}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $step}]
        set middle [expr {$time + $half}]
        set k1 [{*}$slope $time $state]
        set k2 [{*}$slope $middle [lmap y $state d $k1 {expr {$y + $half * $d}}]]
        set k3 [{*}$slope $middle [lmap y $state d $k2 {expr {$y + $half * $d}}]]
        set k4 [{*}$slope [expr {$time + $step}] [lmap y $state d $k3 {expr {$y + $step * $d}}]]
        set state [lmap y $state a $k1 b $k2 c $k3 d $k4 {
            expr {$y + $sixth * ($a + 2.0 * ($b + $c) + $d)}
        }]
        if {[llength $observe]} {{*}$observe [expr {$start + ($index + 1) * $step}] $state}
    }
    return $state
}

# amplitude of one tone by the trapezoid rule, from uniform samples whose
# first and last lie on the two ends of the window
proc ideal_exact::amplitude {samples step frequency} {
    set count [llength $samples]
    if {$count < 3} {error "too few samples ($count) for a fourier sum"}
    set omega [expr {2.0 * acos(-1.0) * $frequency * $step}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set real [expr {$real + $value * cos($omega * $index)}]
        set imaginary [expr {$imaginary + $value * sin($omega * $index)}]
        incr index
    }

    # end points at half weight
    set end [expr {$count - 1}]
    set first [lindex $samples 0]
    set last [lindex $samples end]
    set real [expr {$real - 0.5 * ($first + $last * cos($omega * $end))}]
    set imaginary [expr {$imaginary - 0.5 * $last * sin($omega * $end)}]
    expr {2.0 * hypot($real, $imaginary) / $end}
}

# the state is {u0 u1 u2 u3 vcp vcn vip vin vqp vqn}, where each u is a gate
# voltage less k times its lo pulse, which keeps it smooth across the lo edges,
# vcp and vcn are the dc-block voltages (RFP - rf_p, RFN - rf_n) and the rest
# are the if pins
proc ideal_exact::nodes {model time state} {
    lassign $model tlo tedge vdd k vb threshold width ron amplitude omega rsource
    lassign $state u0 u1 u2 u3 vcp vcn vip vin vqp vqn
    lassign [lo $time $tlo $tedge $vdd] lo0 lo1 lo2 lo3

    # switch conductances
    set g0 [expr {1e-9 + 1.0 / $ron / (1.0 + exp(-($u0 + $k * $lo0 - $threshold) / $width))}]
    set g1 [expr {1e-9 + 1.0 / $ron / (1.0 + exp(-($u1 + $k * $lo1 - $threshold) / $width))}]
    set g2 [expr {1e-9 + 1.0 / $ron / (1.0 + exp(-($u2 + $k * $lo2 - $threshold) / $width))}]
    set g3 [expr {1e-9 + 1.0 / $ron / (1.0 + exp(-($u3 + $k * $lo3 - $threshold) / $width))}]

    # rf_p and rf_n have no capacitance, so they are solved from kcl
    set source [expr {$amplitude * sin($omega * $time)}]
    set total [expr {1.0 / $rsource + $g0 + $g1 + $g2 + $g3}]
    set rfp [expr {(($source - $vcp) / $rsource + $g0 * $vip + $g1 * $vqp + $g2 * $vin + $g3 * $vqn) / $total}]
    set rfn [expr {((-$source - $vcn) / $rsource + $g0 * $vin + $g1 * $vqn + $g2 * $vip + $g3 * $vqp) / $total}]
    list $lo0 $lo1 $lo2 $lo3 $g0 $g1 $g2 $g3 $source $rfp $rfn
}

proc ideal_exact::slope {model time state} {
    lassign $model tlo tedge vdd k vb threshold width ron amplitude omega rsource cdc cif rif vcm tau
    lassign $state u0 u1 u2 u3 vcp vcn vip vin vqp vqn
    lassign [nodes $model $time $state] lo0 lo1 lo2 lo3 g0 g1 g2 g3 source rfp rfn
    list \
        [expr {($vb - $k * $lo0 - $u0) / $tau}] \
        [expr {($vb - $k * $lo1 - $u1) / $tau}] \
        [expr {($vb - $k * $lo2 - $u2) / $tau}] \
        [expr {($vb - $k * $lo3 - $u3) / $tau}] \
        [expr {($source - $vcp - $rfp) / ($rsource * $cdc)}] \
        [expr {(-$source - $vcn - $rfn) / ($rsource * $cdc)}] \
        [expr {(($vcm - $vip) / $rif + $g0 * ($rfp - $vip) + $g2 * ($rfn - $vip)) / $cif}] \
        [expr {(($vcm - $vin) / $rif + $g0 * ($rfn - $vin) + $g2 * ($rfp - $vin)) / $cif}] \
        [expr {(($vcm - $vqp) / $rif + $g1 * ($rfp - $vqp) + $g3 * ($rfn - $vqp)) / $cif}] \
        [expr {(($vcm - $vqn) / $rif + $g1 * ($rfn - $vqn) + $g3 * ($rfp - $vqn)) / $cif}]
}

# rf pins and if outputs, differential
proc ideal_exact::record {model time state} {
    variable samples
    lassign $state u0 u1 u2 u3 vcp vcn vip vin vqp vqn
    lassign [nodes $model $time $state] - - - - - - - - - rfp rfn
    lappend samples(rf) [expr {$rfp + $vcp - $rfn - $vcn}]
    lappend samples(i) [expr {$vip - $vin}]
    lappend samples(q) [expr {$vqp - $vqn}]
}

proc ideal_exact::gain {{parameters {}} {steps {}}} {
    variable flo
    variable frf
    variable fif
    variable tedge
    variable vcm
    variable rsource
    variable cif
    variable periods
    variable resolution
    variable samples
    if {$steps eq ""} {set steps $resolution}
    if {![string is integer -strict $steps] || $steps <= 0 || $steps % 100} {
        error "steps per lo period must be a positive multiple of 100, not $steps"
    }

    set settings [settings $parameters]
    dict with settings {}
    set tlo [expr {1.0 / $flo}]
    set k [expr {$cc / ($cc + $cg)}]
    set amplitude [expr {0.5 * sqrt(800e-3 * 10.0 ** ($prf_dbm / 10.0))}]
    set model [list $tlo $tedge $vdd $k $vb [expr {$vb + 0.25 * $k * $vdd}] $width $ron \
        $amplitude [expr {2.0 * acos(-1.0) * $frf}] $rsource $cdc $cif $rif $vcm \
        [expr {$rb * ($cc + $cg)}]]
    set slope [list [namespace current]::slope $model]

    # start state of the deck's .ic lines and operating point, every lo low
    set gate [expr {$vb_ic - 0.25 * $k_ic * $vdd}]
    set state [list $gate $gate $gate $gate [expr {-$vcm}] [expr {-$vcm}] $vcm $vcm $vcm $vcm]

    # settling, then the window
    set step [expr {$tlo / $steps}]
    set start [expr {$settle * $tlo}]
    set state [rk4 $slope $state 0.0 $step [expr {int($settle) * $steps}]]
    array unset samples
    record $model $start $state
    rk4 $slope $state $start $step [expr {$periods * $steps}] [list [namespace current]::record $model]

    set result {}
    set rf [amplitude $samples(rf) $step $frf]
    foreach path {i q} {
        set if [amplitude $samples($path) $step $fif]
        if {!($rf > 0 && $if > 0 && $rf < 1e300 && $if < 1e300)} {
            error "no gain on $path: rf amplitude $rf, if amplitude $if"
        }
        dict set result cg_${path}_db [expr {20.0 * log10($if / $rf)}]
    }
    array unset samples
    return $result
}

if {[info script] eq $::argv0} {
    if {[catch {ideal_exact::gain $argv} result]} {
        puts stderr "ideal_exact: $result"
        exit 1
    }
    dict for {name value} $result {puts [format "%s = %.4f" $name $value]}
}
