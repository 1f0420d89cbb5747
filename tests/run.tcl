# tcltest reads argv as its own options, so take the file names first
set names $argv
set argv {}
package require tcltest

# remember which tests failed, so that listed misses can be told apart
rename ::tcltest::test ::tcltest::test_plain
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_plain $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {lappend ::failed $name}
}
namespace import ::tcltest::*

set ::failed {}
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}
set ::magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set ::python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# run a tcl script in magic without graphics and return what it printed
proc magic_script {script} {
    exec magic -dnull -noconsole -rcfile $::magicrc << "$script\nquit -noprompt\n" 2>@1
}

# the result of a script, run on the first call for its name in a test file;
# a later call gets the same result, or the same error again, so a setup that
# fails fails every test that needs it and no other
proc once {name script} {
    if {![dict exists $::once_results $name]} {
        set code [catch {uplevel 1 $script} result]
        if {$code == 2} {set code 0}
        dict set ::once_results $name [list $code $result]
    }
    lassign [dict get $::once_results $name] code result
    if {$code} {error $result}
    return $result
}

# a fresh folder build/NAME.XXXXXX for one test run
proc scratch {name} {
    set build [file join $::root build]
    file mkdir $build
    if {[catch {exec mktemp -d [file join $build $name.XXXXXX]} folder]} {
        error "no scratch folder $name under $build: $folder"
    }
    lappend ::scratch_made $folder
    return $folder
}

set files [lsort [glob -directory [file join $::root tests] *.test]]
if {[llength $names]} {set files [lmap name $names {file join $::root tests $name.test}]}
foreach file $files {
    puts "== [file tail $file]"
    set ::scratch_made {}
    set ::once_results {}

    # a file that stops on an error still leaves no scratch folder behind
    try {
        source $file
    } finally {
        file delete -force {*}$::scratch_made
    }
}

# misses that are written down stay in, but do not fail the run
set misses {}
set listed [file join $::root tests misses]
if {[file exists $listed]} {
    set handle [open $listed]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {lappend misses $name}
    }
    close $handle
}
set unlisted 0
foreach name $::failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        incr unlisted
    }
}
if {$::tcltest::numTests(Total) == 0} {
    puts "no test ran"
    set unlisted 1
}
puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
exit [expr {$unlisted > 0}]
