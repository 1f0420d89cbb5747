source [file join $::root sizing size_iq_mixer.tcl]
source [file join $::root sizing lo_spread.tcl]

set spread_cases [file join $::root tests cases sizing lo_spread]
set spread_scratch [scratch lo_spread_test]

proc spread_close {got want} {
    expr {abs($got - $want) <= 1e-9 * abs($want) ? "" : "$got against $want"}
}

# a folder holding a case log as its run.log
proc spread_folder {name case} {
    set folder [file join $::spread_scratch cases $name]
    file mkdir $folder
    file copy -force [file join $::spread_cases $case] [file join $folder run.log]
    return $folder
}

set spread_candidate {logic nand2_inv stages 3 first 1.5 taper 1.73 ratio 2 gate_n 6 gate_p 8 final_n 8 final_p 12}

# the study point of the committed record, read in the first test that needs
# it; every later test gets the same core or error, so a record that does not
# read fails only the tests that use it
proc spread_point {} {
    once spread_point {
        set point [dict get [sizing::derive [sizing::read_records [file join $::root sizing results.txt]]] points w10u_k0.7_replica]

        # the chain settles within one lo period, so one settle period and one
        # measured period give the delays of settle 4 and 10 periods to within
        # 1 fs at a seventh of the time
        list [dict get $point core] [list vb_ic [dict get $point vb tt] k_ic 0.7 settle 1 periods 1]
    }
}

# the candidate on the chosen point at tt, each run once for the file
proc spread_result {name} {
    once spread_$name {
        lassign [spread_point] core deck
        switch -- $name {
            sensitivity {lo_spread::sensitivity [file join $::spread_scratch sensitivity] $::spread_candidate study_core tt $core $deck}
            sampled {lo_spread::sampled [file join $::spread_scratch samples] 12 $::spread_candidate study_core tt $core $deck}
        }
    }
}

# kit parameters
test lo-spread-kit {the kit's threshold and length sigmas read from its mismatch file} -body {
    set kit [lo_spread::kit]
    list [expr {[dict get $kit nmos delvto] == 0.0039}] [expr {[dict get $kit pmos delvto] == 0.0022}] \
        [expr {[dict get $kit nmos dl] == 2e-9}] [expr {[dict get $kit pmos dl] == 2e-9}]
} -result {1 1 1 1}

test lo-spread-kit-planted {a changed pmos sigma in the file is the one used} -body {
    dict get [lo_spread::kit [file join $spread_cases kit_planted.txt]] pmos delvto
} -result 0.0044

foreach {case reason} {
    kit_missing.txt {*kit_missing.txt sets no sg13g2_lv_pmos_delvto_mm}
    kit_garbled.txt {*kit_garbled.txt: sg13g2_lv_nmos_delvto_mm is '0.00x39', not a sigma}
    kit_twice.txt   {*kit_twice.txt sets sg13g2_lv_nmos_delvto_mm twice}
    nokit.lib       {no mismatch parameters at *nokit.lib}
} {
    test lo-spread-[string map {_ -} [file rootname $case]] "$case fails" -body {
        lo_spread::kit [file join $spread_cases $case]
    } -returnCodes error -match glob -result $reason
}

# fingers and threshold sigmas
test lo-spread-fingers {the chain's fingers per stage and device, as count and width} -body {
    set result {}
    dict for {stage devices} [lo_spread::fingers [lo::netlist $spread_candidate]] {
        dict for {kind fingers} $devices {
            lappend result $stage $kind [llength $fingers] [lsort -unique $fingers]
        }
    }
    set result
} -result {1 nmos 2 {{0.75 0.13}} 1 pmos 3 {{1.0 0.13}} 2 nmos 3 {{0.86 0.13}} 2 pmos 6 {{0.86 0.13}} 3 nmos 5 {{0.9 0.13}} 3 pmos 9 {{1.0 0.13}}}

test lo-spread-fingers-none {a netlist without the chain subcircuit fails} -body {
    lo_spread::fingers [string map {".subckt lo_chain " ".subckt nokit_chain "} [lo::netlist $spread_candidate]]
} -returnCodes error -result {the netlist has no lo_chain subcircuit}

test lo-spread-fingers-garbled {a finger without its width in um fails} -body {
    lo_spread::fingers [string map {" w=0.75u " " w=0.75 "} [lo::netlist $spread_candidate]]
} -returnCodes error -match glob -result {chain line 'xn1_1 * w=0.75 *' has no w and l in um}

test lo-spread-sigma-equal {four equal fingers of 0.25 um2 give half the 7.8 mV of one} -body {
    spread_close [lo_spread::device_sigma {{1 0.25} {1 0.25} {1 0.25} {1 0.25}} 0.0039] 0.0039
} -result {}

test lo-spread-sigma-unequal {unequal fingers give the sigma of their total area} -body {
    spread_close [lo_spread::device_sigma {{1 0.25} {3 0.25}} 0.0039] [expr {0.0039 / sqrt(4 * 0.25)}]
} -result {}

test lo-spread-driver {the device that drives each edge alternates back from the output} -body {
    set result {}
    foreach stages {3 2} {
        foreach edge {rise fall} {
            for {set stage 1} {$stage <= $stages} {incr stage} {lappend result [lo_spread::driver $stages $stage $edge]}
        }
    }
    set result
} -result {pmos nmos pmos nmos pmos nmos nmos pmos pmos nmos}

# hand figure on planted sensitivities: two stages with device sigmas of
# 3.9, 2.2, 7.8 and 2.2 mV, driving terms of 4 and 3 (rise) and 5 and 12
# (fall) times 1e-13 s, and a large term on every device that turns off
set spread_planted_fingers {
    1 {nmos {{1 0.25} {1 0.25} {1 0.25} {1 0.25}} pmos {{1 0.25} {1 0.25} {1 0.25} {1 0.25}}}
    2 {nmos {{1 0.25}} pmos {{4 0.25}}}
}
set spread_planted_kit {nmos {delvto 0.0039} pmos {delvto 0.0022}}
set spread_planted [dict create \
    1 [dict create nmos [dict create rise [expr {4e-13 / 0.0039}] fall 1e-10] pmos [dict create rise 1e-10 fall [expr {5e-13 / 0.0022}]]] \
    2 [dict create nmos [dict create rise 1e-10 fall [expr {12e-13 / 0.0078}]] pmos [dict create rise [expr {3e-13 / 0.0022}] fall 1e-10]]]

test lo-spread-hand-planted {driving devices only: 5e-13 s on rise and 13e-13 s on fall} -body {
    set hand [lo_spread::hand $spread_planted $spread_planted_fingers $spread_planted_kit]
    list [spread_close [dict get $hand rise] 5e-13] [spread_close [dict get $hand fall] 13e-13]
} -result {{} {}}

test lo-spread-hand-all {with every device the turning-off terms add in quadrature} -body {
    set hand [lo_spread::hand $spread_planted $spread_planted_fingers $spread_planted_kit all]
    list [spread_close [dict get $hand rise] [expr {sqrt(25e-26 + (1e-10 * 0.0078) ** 2 + (1e-10 * 0.0022) ** 2)}]] \
        [spread_close [dict get $hand fall] [expr {sqrt(169e-26 + (1e-10 * 0.0039) ** 2 + (1e-10 * 0.0022) ** 2)}]]
} -result {{} {}}

test lo-spread-hand-stages {sensitivities of three stages against fingers of two fail} -body {
    set planted $spread_planted
    dict set planted 3 [dict get $planted 2]
    lo_spread::hand $planted $spread_planted_fingers $spread_planted_kit
} -returnCodes error -result {3 stages of sensitivity against 2 of fingers}

test lo-spread-hand-missing {a driving device without its sensitivity fails} -body {
    set planted $spread_planted
    dict unset planted 2 pmos rise
    lo_spread::hand $planted $spread_planted_fingers $spread_planted_kit
} -returnCodes error -result {no rise sensitivity to the stage 2 pmos}

test lo-spread-hand-kit {a kit without the threshold sigma of a kind fails} -body {
    lo_spread::hand $spread_planted $spread_planted_fingers {nmos {delvto 0.0039}}
} -returnCodes error -result {no delvto for pmos}

# gate shift
test lo-spread-shift {a pmos shift moves the fingers of that stage in the chain on LOIN only} -body {
    set lines [split [lo_spread::shifted_netlist [lo::netlist $spread_candidate] 2 pmos 0.01] \n]
    list [lsearch -all -inline $lines vshift*] [llength [lsearch -all $lines {xp2_* n2 shifted vdd vdd *}]] \
        [llength [lsearch -all $lines {xp2_* n2 n1 vdd vdd *}]] [lsearch -all -inline $lines {xchain_* lo_chain_shifted}]
} -result {{{vshift shifted n1 dc 0.01}} 6 6 {{xchain_in LOIN chain_in VDD VSS lo_chain_shifted}}}

test lo-spread-shift-sign {a threshold rise lowers the nmos gate and raises the pmos gate} -body {
    list [lo_spread::gate_offset nmos 0.01] [lo_spread::gate_offset pmos 0.01]
} -result {-0.01 0.01}

test lo-spread-shift-stage {a stage the chain does not have fails} -body {
    lo_spread::shifted_netlist [lo::netlist $spread_candidate] 4 nmos 0.01
} -returnCodes error -result {the chain has no stage 4 nmos}

test lo-spread-sensitivity-missing {a sensitivity run without its log fails} -body {
    lo_spread::read_sensitivities [file join $spread_scratch nokit_sensitivity] 1
} -returnCodes error -match glob -result {*stage1_nmos_up: no ngspice output *run.log}

# spread arithmetic and reading
test lo-spread-deviation {the sample deviation of 1 2 3 4 is sqrt(5/3)} -body {
    spread_close [lo_spread::deviation {1 2 3 4}] [expr {sqrt(5 / 3.0)}]
} -result {}

foreach {name values reason} {
    one     {1e-10}         {1 values, a spread needs at least 2}
    garbled {1e-10 1.0x-10} {'1.0x-10' is not a number}
} {
    test lo-spread-deviation-$name "a deviation of $name fails" -body {
        lo_spread::deviation $values
    } -returnCodes error -result $reason
}

test lo-spread-spread-cases {two sample logs give the deviation of their two chain delays} -body {
    set spread [lo_spread::spread [list [spread_folder a good.txt] [spread_folder b good_other.txt]]]
    list [spread_close [dict get $spread rise] [expr {abs(9.96903e-11 - 9.92075e-11) / sqrt(2)}]] \
        [spread_close [dict get $spread fall] [expr {abs(9.98997e-11 - 1.0072e-10) / sqrt(2)}]] [dict get $spread count]
} -result {{} {} 2}

foreach {case reason} {
    garbled.txt {*garbled: line *: chain fall holds '9.98x97E-11'}
    cut.txt     {*cut: no end line, ngspice stopped early}
} {
    test lo-spread-spread-[file rootname $case] "a $case sample fails the estimate" -body {
        lo_spread::spread [list [spread_folder good good.txt] [spread_folder [file rootname $case] $case]]
    } -returnCodes error -match glob -result $reason
}

test lo-spread-spread-missing {a sample folder without its log fails the estimate} -body {
    lo_spread::spread [list [spread_folder good good.txt] [file join $spread_scratch cases nokit_sample]]
} -returnCodes error -match glob -result {*nokit_sample: no ngspice output *run.log}

test lo-spread-spread-one {one sample gives no spread} -body {
    lo_spread::spread [list [spread_folder good good.txt]]
} -returnCodes error -result {1 samples, a spread needs at least 2}

foreach {name count} {one 1 none 0 word two} {
    test lo-spread-sampled-$name "$count samples fail before any run" -body {
        lassign [spread_point] core deck
        lo_spread::sampled [file join $spread_scratch sampled_$name] $count $spread_candidate study_core tt $core $deck
    } -returnCodes error -result "$count samples, a spread needs at least 2"
}

# a zero step count stops ngspice at once, so the failed samples cost no time
test lo-spread-sampled-failed {samples that fail to simulate fail the estimate, also beside a good one} -body {
    lassign [spread_point] core deck
    set folder [file join $spread_scratch failed]
    set errors {}
    catch {lo_spread::sampled $folder 2 $spread_candidate study_core tt $core [dict merge $deck {steps 0}]} message
    lappend errors [string match "ngspice failed in *" $message] [string match "*$folder/seed_1: *" $message] \
        [string match "*$folder/seed_2: *" $message]
    catch {lo_spread::spread [list [spread_folder good good.txt] [file join $folder seed_2]]} message
    lappend errors [string match "$folder/seed_2: *" $message]
} -result {1 1 1 1}

# comparison
foreach {name sampled hand outcome} {
    above-inside {rise 1.99e-12 fall 1.99e-12} {rise 1e-12 fall 1e-12} 0
    above-past   {rise 2.01e-12 fall 2.01e-12} {rise 1e-12 fall 1e-12} 1
    below-inside {rise 1e-12 fall 1e-12} {rise 1.99e-12 fall 1.99e-12} 0
    below-past   {rise 1e-12 fall 1e-12} {rise 2.01e-12 fall 2.01e-12} 1
    rise-past    {rise 2.01e-12 fall 1.99e-12} {rise 1e-12 fall 1e-12} 1
    fall-past    {rise 1.99e-12 fall 2.01e-12} {rise 1e-12 fall 1e-12} 1
    rise-below   {rise 1e-12 fall 1e-12} {rise 2.01e-12 fall 1.99e-12} 1
    fall-below   {rise 1e-12 fall 1e-12} {rise 1.99e-12 fall 2.01e-12} 1
} {
    set pattern [lindex {{rise * fall *} {*beyond a factor of 2.0}} $outcome]
    test lo-spread-compare-$name "sampled $sampled against hand $hand" -body {
        list [catch {lo_spread::compare $sampled $hand} message] [string match $pattern $message]
    } -result [list $outcome 1]
}

test lo-spread-compare-edge {only the edge beyond the bound is named, in either place} -body {
    catch {lo_spread::compare {rise 2.01e-12 fall 1e-12} {rise 1e-12 fall 1e-12}} rise
    catch {lo_spread::compare {rise 1e-12 fall 1e-12} {rise 1e-12 fall 2.01e-12}} fall
    list [string match "rise: *" $rise] [string match "*fall:*" $rise] [string match "fall: *" $fall] [string match "*rise:*" $fall]
} -result {1 0 1 0}

foreach {name sampled hand reason} {
    zero    {rise 1e-12 fall 1e-12} {rise 0 fall 1e-12}   {hand rise sigma is '0', not a positive number}
    missing {rise 1e-12}            {rise 1e-12 fall 1e-12} {no sampled fall sigma}
    garbled {rise 1e-12 fall 1e-12} {rise 1e-12 fall 1x-12} {hand fall sigma is '1x-12', not a positive number}
    nan     {rise 1e-12 fall nan}   {rise 1e-12 fall 1e-12} {sampled fall sigma is 'nan', not a positive number}
} {
    test lo-spread-compare-$name "a $name sigma fails" -body {
        lo_spread::compare $sampled $hand
    } -returnCodes error -result $reason
}

# ngspice: sensitivities and the comparison
test lo-spread-sensitivity-driving {every driving device slows its edge by 0.02 to 0.2 ps per mV of threshold} -body {
    set sensitivity [spread_result sensitivity]
    set errors {}
    foreach edge {rise fall} {
        for {set stage 1} {$stage <= 3} {incr stage} {
            set value [dict get $sensitivity $stage [lo_spread::driver 3 $stage $edge] $edge]
            if {$value < 2e-11 || $value > 2e-10} {lappend errors "stage $stage $edge $value s/V"}
        }
    }
    join $errors \n
} -result {}

test lo-spread-sensitivity-off {the device that turns off moves each edge by under a tenth of the driving one} -body {
    set sensitivity [spread_result sensitivity]
    set errors {}
    foreach edge {rise fall} {
        for {set stage 1} {$stage <= 3} {incr stage} {
            set driving [lo_spread::driver 3 $stage $edge]
            set off [expr {$driving eq "nmos" ? "pmos" : "nmos"}]
            set ratio [expr {abs([dict get $sensitivity $stage $off $edge] / [dict get $sensitivity $stage $driving $edge])}]
            if {$ratio >= 0.1} {lappend errors "stage $stage $edge $ratio"}
        }
    }
    join $errors \n
} -result {}

test lo-spread-compare-ngspice {12 mismatch samples of the chain delay lie within a factor of 2 of the threshold hand figure} -body {
    set hand [lo_spread::hand [spread_result sensitivity] [lo_spread::fingers [lo::netlist $spread_candidate]] [lo_spread::kit]]
    set ratios [lo_spread::compare [spread_result sampled] $hand]
    dict size $ratios
} -result 2

file delete -force $spread_scratch
