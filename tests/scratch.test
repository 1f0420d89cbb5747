set scratch_own [scratch scratch_test]

test scratch-fresh {two calls give two different empty folders under build} -body {
    set first [scratch scratch_test]
    set second [scratch scratch_test]
    set pattern [file join $::root build scratch_test.??????]
    list [expr {$first ne $second}] \
        [file isdirectory $first] [file isdirectory $second] \
        [string match $pattern $first] [string match $pattern $second] \
        [llength [glob -nocomplain -directory $first *]] [llength [glob -nocomplain -directory $second *]]
} -cleanup {
    file delete -force $first $second
} -result {1 1 1 1 1 0 0}

# mktemp cannot make a folder below a plain file
test scratch-under-file {a name below a plain file fails and names mktemp's reason} -setup {
    close [open [file join $scratch_own plain] w]
} -body {
    scratch [file join [file tail $scratch_own] plain inner]
} -returnCodes error -match glob -result "no scratch folder [file join [file tail $scratch_own] plain inner] under [file join $::root build]: mktemp: *Not a directory"

file delete -force $scratch_own
