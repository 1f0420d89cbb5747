namespace eval shelf {}
source [file join $::root cells library.tcl]
set notch_checker [file join $::root tests wide_notch.py]
set notch_cases [file join $::root tests cases wide_notch]
set notch_scratch [scratch wide_notch_test]

proc wide_notch {args} {
    set status 0
    if {[catch {exec $::python -B $::notch_checker {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status crash}
    }
    return [list $status [string trim [string map {"child process exited abnormally" ""} $output]]]
}

# built cells
dict for {cell call} $shelf::library {
    test wide-notch-$cell "$cell has no Metal1 notch under the M1.e space" -body {
        wide_notch [file join $::root build gds $cell.gds]
    } -result {0 ok}
}

test wide-notch-library-count {every cell of the library is read} -body {
    dict size $shelf::library
} -result 24

# drawn notches; the place is the middle of the notch, from the case table
set drawn [file join $notch_scratch drawn]
exec $::python -B [file join $::root tests wide_notch_cases.py] [file join $notch_cases cases.txt] $drawn
set past {M1.e: notch of 0.215 um beside a line wider than 0.3 um, over a run of 1.005 um, under 0.22 um at (1.1075, 0.5025)}
foreach {case result} [list \
    past       [list 1 $past] \
    past_right [list 1 $past] \
    both_wide  [list 1 $past] \
    space_at   {0 ok} \
    width_at   {0 ok} \
    run_at     {0 ok} \
    wide_floor [list 1 $past] \
    apart      {0 ok} \
] {
    test wide-notch-case-$case "drawn notch $case" -body {
        wide_notch [file join $drawn $case.gds]
    } -result $result
}

# planted: the quad's fences centred between dummy and unit
test wide-notch-planted-fence {a quad with its dummy fences centred fails beside each dummy} -body {
    set tree [file join $notch_scratch planted]
    file mkdir $tree
    file copy [file join $::root cells] [file join $::root mixer] $tree
    exec patch -s -p1 -d $tree -i [file join $notch_cases fence_centred.patch]
    set build [file join $tree build]
    magic_script "source [list [file join $tree cells build.tcl]]\nshelf::build switch_quad [list $build]"
    wide_notch [file join $build gds switch_quad.gds]
} -result [list 1 [join {
    {M1.e: notch of 0.200 um beside a line wider than 0.3 um, over a run of 6.710 um, under 0.22 um at (1.4, -2.145)}
    {M1.e: notch of 0.200 um beside a line wider than 0.3 um, over a run of 6.710 um, under 0.22 um at (13.6, -2.145)}
} \n]]

# inputs that cannot be read
test wide-notch-missing-file {a missing GDS cannot pass} -body {
    lindex [wide_notch [file join $notch_scratch nofile.gds]] 0
} -result 2

test wide-notch-garbled-file {a garbled GDS cannot pass} -body {
    lindex [wide_notch [file join $::root tests cases garbled.gds]] 0
} -result 2

test wide-notch-no-kit {without the kit's rule values the check cannot pass} -body {
    set kit $::env(PDK)
    set ::env(PDK) nokit
    try {
        lindex [wide_notch [file join $::root build gds switch_quad.gds]] 0
    } finally {
        set ::env(PDK) $kit
    }
} -result 2

test wide-notch-no-argument {the check refuses to run on nothing} -body {
    lindex [wide_notch] 0
} -result 2
