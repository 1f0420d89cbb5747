set record_scratch [scratch record_test]
set record_files {sizing.test lo.test lo_spread.test sizing_forms.test scratch.test}

# the tests that read the sizing record, by file
set record_readers {
    sizing.test {sizing-outputs-match sizing-record-missing-run sizing-record-failed-run sizing-record-other-choice
        sizing-off-level sizing-lo-load}
    lo.test {lo-ideal-skew lo-ideal-aligned lo-ideal-duty lo-ideal-opening lo-ideal-chain lo-real-duty-agree}
    lo_spread.test {lo-spread-sampled-one lo-spread-sampled-none lo-spread-sampled-word lo-spread-sampled-failed
        lo-spread-sensitivity-driving lo-spread-sensitivity-off lo-spread-compare-ngspice}
    sizing_forms.test {forms-record-hand forms-record-stress-hand forms-record-chosen}
    scratch.test {}
}

# a copy of the project without .git and build, to run the test files in
proc record_copy {folder} {
    file mkdir $folder
    foreach name {benches cells docs mixer sizing} {file copy [file join $::root $name] $folder}
    file mkdir [file join $folder tests cases]
    foreach name [list run.tcl misses {*}$::record_files] {file copy [file join $::root tests $name] [file join $folder tests]}
    file copy [file join $::root tests cases sizing] [file join $folder tests cases]
}

# ngspice behind a script that writes down the folder of every call
proc record_ngspice {bin log} {
    set real [lindex [auto_execok ngspice] 0]
    if {$real eq ""} {error "no ngspice on the path"}
    file mkdir $bin
    set path [file join $bin ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\necho \"\$PWD\" >> '$log'\nexec '$real' \"\$@\""
    close $handle
    file attributes $path -permissions 0755
}

# the tests of each file of a run as passed, or failed with the first line of
# their error or result
proc record_outcomes {output} {
    set outcomes {}
    set file ""
    set failing ""
    foreach line [split $output \n] {
        if {$failing ne ""} {
            if {$line eq "==== $failing FAILED"} {
                dict set outcomes $file $failing [list failed $message]
                set failing ""
            } elseif {$message ne ""} {
                continue
            } elseif {$result} {
                set message $line
            } elseif {$line eq "---- Result was:"} {
                set result 1
            } else {
                regexp {^---- errorInfo: (.*)$} $line -> message
            }
        } elseif {[regexp {^== (\S+\.test)$} $line -> file]} {
            dict set outcomes $file {}
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict set outcomes $file $name passed
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> failing]} {
            set message ""
            set result 0
        }
    }
    return $outcomes
}

# run the files in the copy with every pass printed, and ngspice written down
proc record_run {copy bin} {
    set status 0
    if {[catch {
        exec env PATH=$bin:$::env(PATH) "TCLTEST_OPTIONS=-verbose {body pass error}" \
            sh -c {cd "$0" && exec tclsh tests/run.tcl sizing lo lo_spread sizing_forms scratch} $copy 2>@1
    } output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# what the run did other than fail exactly the tests that read the record
# with the reading's error
proc record_problems {status output reading calls} {
    set problems {}
    if {$status != 1} {lappend problems "exit status '$status', not 1"}
    set outcomes [record_outcomes $output]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        lappend problems "no final line, the run stopped in '[lindex [dict keys $outcomes] end]'"
    }
    if {[dict keys $outcomes] ne $::record_files} {lappend problems "the run went through [dict keys $outcomes]"}
    set counts {passed 0 failed 0}
    dict for {file readers} $::record_readers {
        if {![dict exists $outcomes $file]} continue
        set others 0
        dict for {name outcome} [dict get $outcomes $file] {
            dict incr counts [lindex $outcome 0]
            if {$name in $readers} {
                if {$outcome ne [list failed $reading]} {lappend problems "$name: $outcome"}
            } elseif {$outcome eq "passed"} {
                incr others
            } else {
                lappend problems "$name: $outcome"
            }
        }
        foreach name $readers {
            if {![dict exists $outcomes $file $name]} {lappend problems "$name did not run"}
        }
        if {!$others} {lappend problems "no other test of $file passed"}
    }
    if {[info exists passed] && $counts ne [list passed $passed failed $failed]} {
        lappend problems "final line $passed passed, $failed failed against $counts"
    }

    # the simulations of lo and lo_spread start only after the record reads;
    # the failing vb run of sizing.test shows that the calls are written down
    set folders {}
    if {[file exists $calls]} {
        set handle [open $calls]
        set folders [split [string trim [read $handle]] \n]
        close $handle
    }
    if {![llength [lsearch -all -regexp $folders {/build/sizing_test\.}]]} {lappend problems "no ngspice call written down for sizing.test"}
    set started [lsearch -all -regexp $folders {/build/lo(_spread)?_test\.}]
    if {[llength $started]} {lappend problems "[llength $started] ngspice runs in lo or lo_spread"}
    join $problems \n
}

test record-unreadable {a record that does not read fails the tests that read it with its error, and only those, in sizing, lo and lo_spread, and scratch.test still runs} -body {
    set copy [file normalize [file join $record_scratch copy]]
    set bin [file join $record_scratch bin]
    set calls [file join $record_scratch ngspice_calls.txt]
    record_copy $copy
    record_ngspice $bin $calls

    # deliberate test bug: the planted record is cut inside a brace on its third line
    file copy -force [file join $::root tests cases sizing records_garbled.txt] [file join $copy sizing results.txt]

    lassign [record_run $copy $bin] status output
    record_problems $status $output "[file join $copy sizing results.txt] line 3 does not read as a record" $calls
} -result {}

file delete -force $record_scratch
