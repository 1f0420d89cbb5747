source [file join $::root sizing size_iq_mixer.tcl]

set pulse_scratch [scratch pulse_gate_test]
set pulse_checker [file join $::root tests pulse_gate_readback.py]
set pulse_results [file join $::root sizing results.txt]

proc pulse_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the lo path candidate that the sizing record chooses, and its pulse gate widths
proc pulse_chosen {path} {
    set records [sizing::read_records $path]
    set derived [sizing::derive $records]
    set pick [sizing::chosen_lo [sizing::derive_lo $derived $records]]
    set candidate [lindex [split [dict get $pick id] /] 1]
    set parameters [dict get $sizing::lo_candidates $candidate]
    if {[dict get $parameters logic] ne "nand2_inv"} {error "the record chooses $candidate, a [dict get $parameters logic]"}
    list $candidate [lmap key {gate_n gate_p hold final_n final_p} {dict get $parameters $key}]
}

# a width or length as um, from the forms 1u, 1.00u and 0.13u
proc pulse_um {line value} {
    if {![regexp {^([0-9]*\.?[0-9]+)u$} $value -> number]} {error "unparsed size '$value' in: $line"}
    format %.3f $number
}

# the instances of one subcircuit, each as name, four nodes in lower case,
# model, w, l and ng, sorted
proc pulse_devices {text subckt} {
    set inside 0
    set found 0
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            if {$inside} {incr found}
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![string match x* $first] || [llength $words] < 7 || [string match *=* [lrange $words 1 5]]} {
            error "unparsed line in $subckt: $line"
        }
        set parameters {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} [string tolower $word] -> key value]} {error "unparsed parameter '$word' in: $line"}
            dict set parameters $key $value
        }
        foreach key {w l ng} {
            if {![dict exists $parameters $key]} {error "no $key in: $line"}
        }
        lappend devices [list [lindex $words 0] {*}[string tolower [lrange $words 1 4]] [lindex $words 5] \
            [pulse_um $line [dict get $parameters w]] [pulse_um $line [dict get $parameters l]] [dict get $parameters ng]]
    }
    if {$found != 1} {error "$found subcircuits $subckt, not one"}
    if {![llength $devices]} {error "subcircuit $subckt holds no device"}
    lsort $devices
}

# "same", or the devices that only one side holds
proc pulse_compare {schematic sizing} {
    set cell [pulse_devices $schematic pulse_gate]
    set study [pulse_devices $sizing lo_pulse]
    set only_cell [lmap device $cell {expr {$device in $study ? [continue] : $device}}]
    set only_study [lmap device $study {expr {$device in $cell ? [continue] : $device}}]
    if {![llength $only_cell] && ![llength $only_study] && [llength $cell] == [llength $study]} {return same}
    set out {}
    if {[llength $only_cell]} {lappend out "only in pulse_gate: [join $only_cell {; }]"}
    if {[llength $only_study]} {lappend out "only in lo_pulse: [join $only_study {; }]"}
    if {![llength $out]} {lappend out "[llength $cell] devices in pulse_gate, [llength $study] in lo_pulse"}
    join $out "\n"
}

# run the checker and return its exit code and output
proc pulse_readback {path widths} {
    set status 0
    if {[catch {exec $::python -B $::pulse_checker $path {*}$widths $lo::finger 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# the record's choice, its widths and its study netlist, worked out in the first
# test that needs them; every later test gets the same or the same error, so a
# record that does not read fails only the tests that use it
proc pulse_choice {} {
    once pulse_choice {
        lassign [pulse_chosen $::pulse_results] candidate widths
        list $candidate $widths [lo::netlist [dict get $sizing::lo_candidates $candidate]]
    }
}

proc pulse_widths {} {lindex [pulse_choice] 1}
proc pulse_study {} {lindex [pulse_choice] 2}
proc pulse_schematic {} {pulse_read [file join $::root mixer pulse_gate.spice]}

# the schematic against the sizing
test pulse-gate-chosen {the sizing record chooses nand_medium, whose widths the cell carries} -body {
    lrange [pulse_choice] 0 1
} -result {nand_medium {6 6 1 8 12}}

test pulse-gate-schematic {mixer/pulse_gate.spice holds the chosen lo_pulse finger for finger} -body {
    pulse_compare [pulse_schematic] [pulse_study]
} -result same

test pulse-gate-defaults {the generator's defaults are the chosen widths and finger} -body {
    set sandbox [interp create]
    try {
        $sandbox eval [list source [file join $::root mixer pulse_gate.tcl]]
        set defaults [$sandbox eval {dict get $shelf::defaults pulse_gate}]
    } finally {
        interp delete $sandbox
    }
    expr {[lmap key {gate_n gate_p hold final_n final_p finger} {dict get $defaults $key}] == [list {*}[pulse_widths] $lo::finger]
          ? "chosen" : $defaults}
} -result chosen

# the comparison on damaged inputs
test pulse-gate-compare-finger {a finger missing on either side is named} -body {
    set short [string map {"xnf_8 " "* xnf_8 "} [pulse_schematic]]
    list [pulse_compare $short [pulse_study]] [pulse_compare [pulse_schematic] [string map {"xpf_12 " "* xpf_12 "} [pulse_study]]]
} -result {{only in lo_pulse: xnf_8 out bar vss vss sg13_lv_nmos 1.000 0.130 1} {only in pulse_gate: xpf_12 out bar vdd vdd sg13_lv_pmos 1.000 0.130 1}}

test pulse-gate-compare-stack {a stack with its inputs swapped differs} -body {
    set swapped [string map {"bar START stack" "bar END stack" "stack END VSS" "stack START VSS"} [pulse_schematic]]
    lindex [split [pulse_compare $swapped [pulse_study]] \n] 0
} -match glob -result "only in pulse_gate: xna_1 bar end stack vss sg13_lv_nmos 1.000 0.130 1; *"

test pulse-gate-compare-width {a finger 10 nm wider differs, and 1u equals 1.00u} -body {
    set wide [string map {"xpa_1 bar START VDD VDD sg13_lv_pmos w=1u" "xpa_1 bar START VDD VDD sg13_lv_pmos w=1.01u"} [pulse_schematic]]
    list [pulse_compare $wide [pulse_study]] [string match *w=1.00u* [pulse_study]]
} -result {{only in pulse_gate: xpa_1 bar start vdd vdd sg13_lv_pmos 1.010 0.130 1
only in lo_pulse: xpa_1 bar start vdd vdd sg13_lv_pmos 1.000 0.130 1} 1}

test pulse-gate-compare-garbled {a garbled instance line fails} -body {
    pulse_compare [string map {"xnb_3 stack END VSS VSS" "xnb_3 stack END"} [pulse_schematic]] [pulse_study]
} -returnCodes error -match glob -result "unparsed *xnb_3*"

test pulse-gate-compare-unit {a width in metres fails rather than reading as um} -body {
    pulse_compare [string map {"xna_2 bar START stack VSS sg13_lv_nmos w=1u" "xna_2 bar START stack VSS sg13_lv_nmos w=1e-6"} [pulse_schematic]] [pulse_study]
} -returnCodes error -match glob -result "unparsed size '1e-6'*"

test pulse-gate-compare-missing {a schematic without the subcircuit fails} -body {
    pulse_compare [string map {".subckt pulse_gate" ".subckt other_gate"} [pulse_schematic]] [pulse_study]
} -returnCodes error -result "0 subcircuits pulse_gate, not one"

test pulse-gate-compare-empty {an empty subcircuit fails} -body {
    pulse_compare ".subckt pulse_gate START END OUT VDD VSS\n.ends\n" [pulse_study]
} -returnCodes error -result "subcircuit pulse_gate holds no device"

test pulse-gate-chosen-missing {a missing sizing record fails} -body {
    pulse_chosen [file join $pulse_scratch absent.txt]
} -returnCodes error -match glob -result "no results at *absent.txt"

# the built cell read back from its GDS
set pulse_gds [file join $::root build gds pulse_gate.gds]

test pulse-gate-readback {the built cell holds the chosen devices, START next to the output} -body {
    pulse_readback $pulse_gds [pulse_widths]
} -result {0 ok}

test pulse-gate-readback-wrong-width {the built cell read against a narrower inverter pmos fails} -body {
    pulse_readback $pulse_gds [lreplace [pulse_widths] 4 4 11]
} -result {1 {12 fingers of pmos on bar between OUT and VDD, not 11 (final_p)}}

test pulse-gate-readback-missing-file {a missing GDS cannot pass} -body {
    lindex [pulse_readback [file join $pulse_scratch nofile.gds] [pulse_widths]] 0
} -result 2

test pulse-gate-readback-garbled-file {a garbled GDS cannot pass} -body {
    lindex [pulse_readback [file join $::root tests cases garbled.gds] [pulse_widths]] 0
} -result 2

# deliberate test bug: a copy drawn with the nmos stack the other way up,
# START below END, under a cell name that says so
set pulse_swapped [file join $pulse_scratch stack_swapped.gds]
set pulse_swap_script [string map [list @root@ $::root @gds@ $pulse_swapped] {
    namespace eval shelf {}
    source @root@/mixer/pulse_gate.tcl
    set body [info body shelf::pulse_gate]
    set map {
        "xnb nmos gate_n END   VSS   stack" "xnb nmos gate_n END   stack bar"
        "xna nmos gate_n START stack bar" "xna nmos gate_n START VSS   stack"}
    set found [lmap {old new} $map {expr {[string first $old $body] >= 0}}]
    if {$found ne {1 1}} {
        puts "stack lines not found"
    } else {
        set swapped [string map $map $body]
        proc shelf::pulse_gate {args} $swapped
        shelf::pulse_gate name deliberate_test_bug_stack_swapped
        gds write @gds@
        puts "stack swapped"
    }
}]
set pulse_swap_output ""
catch {magic_script $pulse_swap_script} pulse_swap_output

test pulse-gate-readback-stack-swapped {a cell drawn with START at the bottom of the stack fails} -body {
    if {![string match "*stack swapped*" $pulse_swap_output]} {return "no mutant: [lindex [split [string trim $pulse_swap_output] \n] end]"}
    lassign [pulse_readback $pulse_swapped [pulse_widths]] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {the START nmos is not next to the output node: its channel joins #* and VSS}}

# damaged copies of the built cell
set pulse_mutants [file join $pulse_scratch mutants]
exec $::python -B [file join $::root tests pulse_gate_mutants.py] $pulse_gds $pulse_mutants

foreach {mutant says} {
    inverter_nmos_finger_deleted {7 fingers of nmos on bar between OUT and VSS, not 8 (final_n)}
    inverter_pmos_finger_deleted {11 fingers of pmos on bar between OUT and VDD, not 12 (final_p)}
    well_tap_deleted             {6 pmos on END have their body on #*, not on VDD}
    substrate_tap_deleted        {6 nmos on START have their body on substrate, not on VSS}
    inputs_swapped               {the START nmos is not next to the output node*}
    out_label_deleted            {port OUT has no label}
    start_label_off_metal        {label START at (*) is not on metal}
    vdd_label_on_vss             {8 nmos on bar have their body on VDD, not on VSS}
} {
    test pulse-gate-readback-$mutant "damaged cell $mutant" -body {
        lassign [pulse_readback [file join $pulse_mutants $mutant.gds] [pulse_widths]] status output
        expr {$status == 1 && [llength [lsearch -all -glob [split $output \n] $says]] == 1 ? "caught" : "$status: $output"}
    } -result caught
}

test pulse-gate-readback-mutants-written {every mutant file is written and marked as a test bug} -body {
    set files [glob -nocomplain -directory $pulse_mutants *.gds]
    list [llength $files] [llength [split [exec grep -l {DELIBERATE TEST BUG} {*}$files < /dev/null] \n]]
} -result {8 8}

file delete -force $pulse_scratch
