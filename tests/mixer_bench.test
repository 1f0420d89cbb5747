source [file join $::root benches study bench.tcl]

set bench_scratch [scratch bench_test]
set level [bench::study_level]
set bench_runs [bench::study_runs]

set pairs {}
dict for {name deck} $bench_runs {lappend pairs [file join $bench_scratch $name] $deck}
set bench_error ""
if {[catch {bench::simulate_all $pairs} message]} {set bench_error $message}

proc bench_parsed {name} {
    if {$::bench_error ne ""} {error $::bench_error}
    mixer::parse [mixer::read_log [file join $::bench_scratch $name run.log]]
}

proc bench_figures {name post} {
    if {$::bench_error ne ""} {error $::bench_error}
    bench::figures [bench::post $post [file join $::bench_scratch $name]]
}

test bench-deck-parameter {a deck parameter that the deck lacks is refused} -body {
    bench::deck benches/gain.sp study_core tt {} {nokit_level 3}
} -returnCodes error -result {the deck has no parameter nokit_level}

test bench-unknown-core {a core that no netlist defines is refused} -body {
    bench::deck benches/gain.sp nokit_core tt
} -returnCodes error -result {unknown core nokit_core}

test bench-pool-failure {a run whose ngspice fails is named once every run has ended} -body {
    set good [file join $bench_scratch pool_good]
    set bad [file join $bench_scratch pool_bad]
    set runs [list $good "pool good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho pool end\n.endc\n.end\n" \
        $bad "pool bad\nx1 a 0 nokit_cell\n.end\n"]
    catch {bench::simulate_all $runs 2} message
    set handle [open [file join $good run.log]]
    set log [read $handle]
    close $handle
    list [string match "ngspice failed in $bad:*" $message] [string match "*pool end*" $log]
} -result {1 1}

# review case S2
test bench-gain-leak {a 2.4 GHz tone at the rf pins leaves the gain within 0.05 dB at two end times a quarter lo period apart} -body {
    set clean [dict get [bench_figures gain_tt benches/post/gain.tcl] cg_db]
    set errors {}
    foreach name {gain_leak gain_leak_quarter} {
        set parsed [bench_parsed $name]
        set leak [mixer::magnitude $parsed rf_diff 60 2.4e9]
        set tone [mixer::magnitude $parsed rf_diff 61 2.44e9]
        if {$leak < 0.05 * $tone} {lappend errors "$name: no 2.4 GHz tone at the pins ($leak V)"}
        foreach expected $clean got [dict get [bench_figures $name benches/post/gain.tcl] cg_db] {
            if {abs($got - $expected) > 0.05} {lappend errors "$name: $got dB against $expected dB"}
        }
    }
    join $errors \n
} -result {}

test bench-ss-cold {both benches give an I and a Q figure at ss_cold} -body {
    list [llength [dict get [bench_figures gain_ss_cold benches/post/gain.tcl] cg_db]] \
        [llength [dict get [bench_figures iip3_ss_cold benches/post/iip3.tcl] iip3_dbm]]
} -result {2 2}

# review finding R4
test bench-guard-settled {the guard passes on a run started from the settled gate levels} -body {
    llength [dict get [bench_figures gain_tt benches/post/gain.tcl] cg_db]
} -result 2

test bench-guard-trips {the guard fails a run started with every gate at vb, and prints no figure} -body {
    set reasons [mixer::unsettled [bench_parsed gain_start_vb]]
    if {![llength $reasons]} {return "the guard passed"}
    catch {bench::post benches/post/gain.tcl [file join $::bench_scratch gain_start_vb]} output
    if {[regexp {= [-+0-9.]} $output]} {return "a figure was printed: $output"}
    regexp -line {^cg_db: gates not settled} $output
} -result 1

# review finding R8
test bench-ideal-closed-form {ideal switches read 20 log10(2 sqrt 2 / pi) = -0.91 dB within 0.05 dB} -body {
    set closed [expr {20 * log10(2 * sqrt(2) / acos(-1))}]
    set errors {}
    foreach got [dict get [bench_figures gain_ideal benches/post/gain.tcl] cg_db] {
        if {abs($got - $closed) > 0.05} {lappend errors [format "%.3f dB against %.3f dB" $got $closed]}
    }
    join $errors \n
} -result {}

test bench-ideal-exact {ideal switches read the gain of a direct integration of the same circuit within 0.05 dB} -body {
    source [file join $::root benches study ideal_exact.tcl]
    set exact [ideal_exact::gain {}]
    set errors {}
    foreach got [dict get [bench_figures gain_ideal benches/post/gain.tcl] cg_db] key {cg_i_db cg_q_db} {
        set expected [dict get $exact $key]
        if {abs($got - $expected) > 0.05} {lappend errors [format "%s %.4f dB against %.4f dB" $key $got $expected]}
    }
    join $errors \n
} -result {}

# review finding R3
test bench-cubic {a cubic with a +10 dBm intercept reads +10 dBm within 0.5 dB} -body {
    set errors {}
    foreach got [dict get [bench_figures iip3_cubic benches/post/iip3.tcl] iip3_dbm] {
        if {abs($got - 10) > 0.5} {lappend errors "$got dBm"}
    }
    join $errors \n
} -result {}

foreach corner {tt ss_cold} {
    test bench-slope-$corner "im3 grows 3 +- 0.3 dB per dB between $level - 5 and $level dBm at $corner" -body {
        set errors {}
        dict for {product slope} [bench::im3_slopes [bench_parsed iip3_$corner] [bench_parsed iip3_${corner}_low]] {
            if {abs($slope - 3) > 0.3} {lappend errors [format "%s slope %.3f" $product $slope]}
        }
        join $errors \n
    } -result {}
}

test bench-step {halving the time step moves the intercept at tt by less than 0.05 dB} -body {
    set errors {}
    foreach coarse [dict get [bench_figures iip3_tt benches/post/iip3.tcl] iip3_dbm] \
            fine [dict get [bench_figures iip3_tt_fine benches/post/iip3.tcl] iip3_dbm] {
        if {abs($coarse - $fine) >= 0.05} {lappend errors "$coarse dBm against $fine dBm"}
    }
    join $errors \n
} -result {}

test bench-floor {im3 of the linear switch core lies at least 30 dB under the transistor core's at tt} -body {
    set real [bench::im3_dbc [bench_parsed iip3_tt]]
    set errors {}
    dict for {product floor} [bench::im3_dbc [bench_parsed iip3_linear]] {
        set margin [expr {[dict get $real $product] - $floor}]
        if {$margin < 30} {lappend errors [format "%s only %.1f dB" $product $margin]}
    }
    join $errors \n
} -result {}

file delete -force $bench_scratch
