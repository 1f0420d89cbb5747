set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells common.tcl]

# one line per case, so messages lose their line breaks
proc report {args} {
    puts [string map {\n " "} [list {*}$args]]
}

foreach generator $generators {
    if {[catch {
        # the block's own cells are drawn from mixer/
        set path [file join $root cells $generator.tcl]
        if {![file exists $path]} {set path [file join $root mixer $generator.tcl]}
        source $path
        set file [open [file join $root tests cases ${generator}_parameters.txt]]
        set lines [split [read $file] \n]
        close $file
    } message]} {
        report failed $generator $message
        continue
    }

    set index 0
    foreach line $lines {
        if {[string match #* [string trim $line]] || [string trim $line] eq ""} continue
        if {![string is list $line] || [llength $line] < 3} {
            report failed $generator "unparsed case line: $line"
            continue
        }
        set arguments [lassign $line case expect named]
        set arguments [list name ${generator}_case[incr index] {*}$arguments]
        if {[catch {shelf::$generator {*}$arguments} message]} {
            report result $generator $case refused $message
        } else {
            select top cell
            report result $generator $case drawn [box values]
        }
    }
}
