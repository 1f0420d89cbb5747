namespace eval shelf {}
source [file join $::root cells library.tcl]
source [file join $::root cells inverter_chain.tcl]
source [file join $::root sizing lo.tcl]
source [file join $::root mixer sizes.tcl]
set chain_checker [file join $::root tests chain_readback.py]
set chain_scratch [scratch chain_readback_test]

# run the checker and return its exit code and output
proc chain_readback {path plan} {
    set status 0
    if {[catch {exec $::python -B $::chain_checker $path $plan 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

proc chain_parameters {call} {
    dict merge [dict get $shelf::defaults inverter_chain] [lrange $call 1 end]
}

proc chain_plan {call} {
    set parameters [chain_parameters $call]
    shelf::chain_plan {*}[lmap key {stages first taper ratio finger} {dict get $parameters $key}]
}

# one word a stage, as the checker reads it
proc chain_plan_text {plan} {
    join [lmap row $plan {format %dx%s/%dx%s {*}$row}] " "
}

# devices of one subcircuit as {model drain gate source body width}, sorted,
# with net names in lower case
proc chain_devices {text subckt} {
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set words [split [regsub -all {\s+} [string tolower $line] " "]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
            if {$inside} {
                incr found
                if {[lrange $words 2 end] ne {in out vdd vss}} {
                    error "$subckt has ports [lrange $words 2 end], not in out vdd vss"
                }
            }
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {![regexp {^x\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)((?: \S+=\S+)+)$} [join $words] -> drain gate source body model settings]} {
            error "unparsed line in $subckt: $line"
        }
        set values {}
        foreach setting $settings {
            lassign [split $setting =] key value
            dict set values $key $value
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![regexp {^([0-9.]+)u$} [dict get $values $key] -> number] || ![string is double -strict $number]} {
                error "$subckt line '$line' has no $key in um"
            }
            set $key [format %.3f $number]
        }
        if {$l != 0.130} {error "$subckt line '$line' has l $l um, not 0.13 um"}
        lappend devices [list $model $drain $gate $source $body $w]
    }
    if {$found != 1} {error "[expr {$found ? "$found subcircuits" : "no subcircuit"}] $subckt"}
    return [lsort $devices]
}

# the devices that a plan asks for, in the form of chain_devices
proc chain_expected {plan} {
    set devices {}
    set last [llength $plan]
    set stage 0
    foreach row $plan {
        incr stage
        lassign $row fingers_n width_n fingers_p width_p
        set in [expr {$stage == 1 ? "in" : "n[expr {$stage - 1}]"}]
        set out [expr {$stage == $last ? "out" : "n$stage"}]
        foreach model {sg13_lv_nmos sg13_lv_pmos} fingers [list $fingers_n $fingers_p] width [list $width_n $width_p] rail {vss vdd} {
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend devices [list $model $out $in $rail $rail [format %.3f $width]]
            }
        }
    }
    return [lsort $devices]
}

proc chain_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# built cells and their subcircuits
set chains {}
dict for {cell call} $shelf::library {
    if {[lindex $call 0] ne "inverter_chain"} continue
    lappend chains $cell
    set plan [chain_plan $call]
    test chain-readback-$cell "$cell read back from its GDS" -body {
        chain_readback [file join $::root build gds $cell.gds] [chain_plan_text $plan]
    } -result {0 ok}

    test chain-spice-$cell "cells/$cell.spice holds the devices of the generator call, finger by finger" -body {
        set got [chain_devices [chain_read [file join $::root cells $cell.spice]] $cell]
        expr {$got eq [chain_expected $plan] ? "same" : "differs: $got"}
    } -result same
}

test chain-readback-count {every inverter chain of the library is read back} -body {
    lsort $chains
} -result {inverter_chain inverter_chain_lo inverter_chain_min}

# the block's chain against the sizing
test chain-lo-sizes {inverter_chain_lo has the lo chain of mixer/sizes.tcl} -body {
    set parameters [chain_parameters [dict get $shelf::library inverter_chain_lo]]
    set differ {}
    foreach key {stages first taper ratio finger} {
        if {[dict get $parameters $key] != [set sizes::lo_$key]} {
            lappend differ "$key [dict get $parameters $key] against [set sizes::lo_$key]"
        }
    }
    if {$lo::finger != $sizes::lo_finger} {lappend differ "lo::finger $lo::finger against $sizes::lo_finger"}
    join $differ "; "
} -result {}

test chain-lo-devices {inverter_chain_lo splits its devices as the sizing's lo_chain does} -body {
    set candidate [dict create logic $sizes::lo_logic hold $sizes::lo_hold]
    foreach key [dict get $lo::keys $sizes::lo_logic] {dict set candidate $key [set sizes::lo_$key]}
    set sizing [chain_devices [lo::netlist $candidate] lo_chain]
    set plan [chain_plan [dict get $shelf::library inverter_chain_lo]]
    expr {$sizing eq [chain_expected $plan] ? "same" : "differs: $sizing"}
} -result same

# the subcircuit reader on damaged text
set chain_good ".subckt c IN OUT VDD VSS\nxn1 OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u\nxp1 OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u\n.ends\n"

test chain-spice-check-good {the reader gives the devices of a good subcircuit} -body {
    expr {[chain_devices $chain_good c] eq [chain_expected {{1 0.15 1 0.15}}]}
} -result 1

test chain-spice-check-finger-missing {a subcircuit with a finger less differs} -body {
    expr {[chain_devices [string map {"xp1 OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u\n" ""} $chain_good] c] eq [chain_expected {{1 0.15 1 0.15}}]}
} -result 0

test chain-spice-check-width {a subcircuit with another width differs} -body {
    expr {[chain_devices [string map {w=0.15u w=0.16u} $chain_good] c] eq [chain_expected {{1 0.15 1 0.15}}]}
} -result 0

test chain-spice-check-garbled {a device line that does not parse fails} -body {
    chain_devices [string map {sg13_lv_pmos sg13_lv_pfet} $chain_good] c
} -returnCodes error -match glob -result "unparsed line in c: *"

test chain-spice-check-length {a device of another length fails} -body {
    chain_devices [string map {"w=0.15u l=0.13u\nxp1" "w=0.15u l=0.14u\nxp1"} $chain_good] c
} -returnCodes error -match glob -result "*has l 0.140 um, not 0.13 um"

test chain-spice-check-no-width {a device without a width fails} -body {
    chain_devices [string map {"w=0.15u l=0.13u\nxp1" "l=0.13u\nxp1"} $chain_good] c
} -returnCodes error -match glob -result "*has no w in um"

test chain-spice-check-ports {a subcircuit with other ports fails} -body {
    chain_devices [string map {"IN OUT VDD VSS" "OUT IN VDD VSS"} $chain_good] c
} -returnCodes error -result "c has ports out in vdd vss, not in out vdd vss"

test chain-spice-check-absent {a text without the subcircuit fails} -body {
    chain_devices $chain_good other
} -returnCodes error -result "no subcircuit other"

test chain-spice-check-twice {a subcircuit written twice fails} -body {
    chain_devices $chain_good$chain_good c
} -returnCodes error -result "2 subcircuits c"

test chain-spice-check-missing-file {a missing subcircuit file fails} -body {
    chain_read [file join $chain_scratch absent.spice]
} -returnCodes error -match glob -result "couldn't open *"

# damaged copies of the default cell
set chain_folder [file join $chain_scratch chain_mutants]
exec $::python -B [file join $::root tests chain_mutants.py] [file join $::root build gds inverter_chain.gds] $chain_folder
set chain_default [chain_plan_text [chain_plan [dict get $shelf::library inverter_chain]]]

foreach {mutant status says} {
    finger_missing          1 {stage 2 nmos has 1 finger, not 2}
    finger_narrower         1 {stage 2 nmos has fingers of 0.700 and 0.750 um, not 0.750 um}
    finger_narrower_by_grid 1 {stage 2 nmos has fingers of 0.745 and 0.750 um, not 0.750 um}
    substrate_tap_deleted   1 {stage 2 has no substrate tap}
    well_tap_deleted        1 {stage 1 has no well tap}
    tap_contacts_deleted    1 {the substrate tap of stage 3 is not contacted to VSS}
    stage_link_cut          1 {the output of stage 1 does not reach the gates of stage 2}
    out_label_inner         1 {OUT lies on the drains of stages [1], not of stage 3}
    out_label_along_riser   0 ok
    in_label_third_stage    1 {IN reaches the gates of stages [3], not of stage 1}
    vss_label_deleted       1 {port VSS has no label}
} {
    test chain-readback-$mutant "damaged chain $mutant" -body {
        lassign [chain_readback [file join $chain_folder $mutant.gds] $chain_default] got output
        expr {$got == $status && [string first $says $output] >= 0 ? "ok" : "$got: $output"}
    } -result ok
}

test chain-readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $chain_folder *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {11 11}

test chain-readback-wrong-plan {a chain read with another stage's fingers fails} -body {
    chain_readback [file join $::root build gds inverter_chain.gds] [string map {5x0.9/ 4x0.9/} $chain_default]
} -result {1 {stage 3 nmos has 5 fingers, not 4}}

test chain-readback-wrong-stages {a chain read with a stage more fails} -body {
    lindex [chain_readback [file join $::root build gds inverter_chain.gds] "$chain_default 1x1.0/1x1.0"] 0
} -result 1

test chain-readback-garbled-plan {a plan that does not parse cannot pass} -body {
    lindex [chain_readback [file join $::root build gds inverter_chain.gds] "1x0.5"] 0
} -result 2

test chain-readback-missing-file {a missing GDS cannot pass} -body {
    lindex [chain_readback [file join $chain_folder nofile.gds] $chain_default] 0
} -result 2

test chain-readback-garbled-file {a garbled GDS cannot pass} -body {
    lindex [chain_readback [file join $::root tests cases garbled.gds] $chain_default] 0
} -result 2

file delete -force $chain_scratch
