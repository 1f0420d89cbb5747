source [file join $::root benches post mixer.tcl]

set post_cases [file join $::root tests cases post]
set post_folder [scratch post_test]
set post_scratch [file join $post_folder run]
set post_figures {gain cg_db iip3 iip3_dbm}

# exit status and output of a post script run from the repository root
proc post_exec {script} {
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh [file join benches post $script.tcl] 2>@1} output options]
    cd $here
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {error "$script.tcl did not run: $output"}
        set status $code
        # exec adds its own line after the output of a failed child
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# the same on a case copied to run.log, or on an empty run folder when no case is given
proc post_run {script case} {
    file delete -force $::post_scratch
    file mkdir $::post_scratch
    if {$case ne ""} {file copy [file join $::post_cases $case] [file join $::post_scratch run.log]}
    set ::env(SIGNOFF_DIR) $::post_scratch
    try {
        post_exec $script
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

# the reason line of a failed run, once the run has exited non-zero with both
# figures printed as failed and no number
proc post_failed {script result} {
    lassign $result status output
    set figure [dict get $::post_figures $script]
    if {$status == 0} {error "exit status 0: $output"}
    if {[regexp -line {^\S+ = [-+]?[.0-9]} $output]} {error "a number was printed: $output"}
    set lines [split $output \n]
    if {[llength $lines] != 3 || [lrange $lines 0 1] ne [list "$figure = failed" "$figure = failed"]} {
        error "not the failure output: $output"
    }
    lindex $lines 2
}

# good logs against the table magnitudes
test post-gain-good {gain of I then Q is 20 log10 of if h1 over rf_diff h61} -body {
    post_run gain gain_good.txt
} -result [list 0 [format "cg_db = %.4f\ncg_db = %.4f" \
    [expr {20 * log10(0.0251845 / 0.0259543)}] \
    [expr {20 * log10(0.0251843 / 0.0259543)}]]]

test post-iip3-good {upper product at 80 MHz is the worse one and is reported} -body {
    post_run iip3 iip3_good.txt
} -result [list 0 [format "iip3_dbm = %.4f\niip3_dbm = %.4f" \
    [expr {-20 + 10 * log10(0.0792643 / 2.13826e-05)}] \
    [expr {-20 + 10 * log10(0.0792643 / 2.1548e-05)}]]]

test post-iip3-lower-worse {lower product at 20 MHz is the worse one and is reported} -body {
    post_run iip3 iip3_lower_worse.txt
} -result [list 0 [format "iip3_dbm = %.4f\niip3_dbm = %.4f" \
    [expr {-20 + 10 * log10(0.0795937 / 1.77779e-05)}] \
    [expr {-20 + 10 * log10(0.0795942 / 1.789e-05)}]]]

# 10.25 sorts before 9.5 as a string, so a text comparison would pick it
test post-worse-order {the lower intercept wins in either order} -body {
    list [mixer::worse {9.5 10.25}] [mixer::worse {10.25 9.5}] [mixer::worse {-3.5 2.0}]
} -result {9.5 9.5 -3.5}

# settling guard
set post_parsed [mixer::parse [mixer::read_log [file join $post_cases iip3_good.txt]]]

foreach {name gate guard reasons} {
    mean-inside-positive g_p0 {0.9049 0.9 1.78589 1.78589} {}
    mean-past-positive   g_p0 {0.9051 0.9 1.78589 1.78589} {{g_p0 mean 0.9051 V is +5.1 mV from vb}}
    mean-inside-negative g_p0 {0.8951 0.9 1.78589 1.78589} {}
    mean-past-negative   g_p0 {0.8949 0.9 1.78589 1.78589} {{g_p0 mean 0.8949 V is -5.1 mV from vb}}
    peak-inside-rising   g_p0 {0.9 0.9 1.7849 1.78} {}
    peak-past-rising     g_p0 {0.9 0.9 1.7851 1.78} {{g_p0 peak moved +5.1 mV in the last period}}
    peak-inside-falling  g_p0 {0.9 0.9 1.78 1.7849} {}
    peak-past-falling    g_p0 {0.9 0.9 1.78 1.7851} {{g_p0 peak moved -5.1 mV in the last period}}
    one-gate             g_p3 {0.9051 0.9 1.78589 1.78589} {{g_p3 mean 0.9051 V is +5.1 mV from vb}}
} {
    test post-guard-$name "$gate mean, vb, peak and peak before of $guard" -body {
        set parsed $post_parsed
        dict set parsed guard $gate $guard
        mixer::unsettled $parsed
    } -result $reasons
}

test post-guard-script {g_p3 off by 5.1 mV alone fails the two-tone script} -body {
    post_failed iip3 [post_run iip3 iip3_unsettled_g_p3.txt]
} -result {iip3_dbm: gates not settled: g_p3 mean 0.9051 V is +5.1 mV from vb}

# broken logs
foreach {case script reason} {
    iip3_no_if_q.txt           iip3 {*: no fourier table for if_q}
    iip3_cut.txt               iip3 {*: if_q row 4 is cut or garbled}
    gain_garbled.txt           gain {*: if_i row 1 holds '0.02518x5'}
    iip3_short_row.txt         iip3 {*: if_i row 4 is cut or garbled}
    gain_no_h61.txt            gain {*: rf_diff has no harmonic 61}
    gain_wrong_fundamental.txt gain {*: rf_diff harmonic 61 is at 1220000000.0 Hz, not 2.44e9 Hz}
    iip3_twice.txt             iip3 {*: a second table for if_i}
    iip3_no_level.txt          iip3 {*: no input level}
    iip3_no_guard.txt          iip3 {*: no guard line for g_p1}
    iip3_no_end.txt            iip3 {*: no end marker, ngspice stopped early}
    iip3_error.txt             iip3 {*: ngspice says 'Error opening osdi lib *}
    gain_zero.txt              gain {*: rf_diff harmonic 61 has no magnitude (0.0)}
    iip3_negative.txt          iip3 {*: if_q harmonic 4 has no magnitude (-2.1548e-5)}
} {
    test post-fail-[file rootname $case] "$script on $case fails" -body {
        post_failed $script [post_run $script $case]
    } -match glob -result $reason
}

foreach script {gain iip3} {
    set figure [dict get $post_figures $script]

    test post-fail-empty-$script "$script on an empty run.log fails" -body {
        post_failed $script [post_run $script empty.txt]
    } -match glob -result "$figure: *run.log is empty"

    test post-fail-missing-$script "$script without run.log fails" -body {
        post_failed $script [post_run $script ""]
    } -match glob -result "$figure: no ngspice output *run.log"

    test post-fail-unset-$script "$script without SIGNOFF_DIR fails" -setup {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } -body {
        post_failed $script [post_exec $script]
    } -result "$figure: SIGNOFF_DIR is not set"
}

file delete -force $post_folder
