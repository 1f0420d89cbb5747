# reading and judging the ngspice output of the mixer benches

namespace eval mixer {
    # settling guard of the coupled gates, in V
    variable mean_limit 0.005
    variable peak_limit 0.005
    variable gates {g_p0 g_p1 g_p2 g_p3}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc mixer::is_number {text} {
    variable number
    regexp $number $text
}

# a number of a log, or an error that says where it stood
proc mixer::value {text where} {
    if {![mixer::is_number $text]} {error "$where holds '$text'"}
    return [expr {double($text)}]
}

# the lines of a log before its end line, as line number and trimmed line,
# and whether the end line came: an ngspice error, warning or failed measure
# anywhere, or anything but notes after the end line, is an error
proc mixer::log_lines {text end} {
    set lines {}
    set ended 0
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {[regexp -nocase {\m(error|warning|failed)\M} $line]} {error "line $index: ngspice says '$line'"}
        if {$ended} {
            if {$line ne "" && ![string match Note:* $line]} {error "line $index: output after the end line"}
            continue
        }
        if {$line eq $end} {
            set ended 1
            continue
        }
        lappend lines $index $line
    }
    list $lines $ended
}

proc mixer::read_log {path} {
    if {![file isfile $path]} {error "no ngspice output $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {error "$path is empty"}
    return $text
}

# one fourier table from the line that names it: each row as frequency,
# magnitude and phase (degrees), read strictly; returns the index of the
# table's last line and the table
proc mixer::fourier_table {lines index vector} {
    set header [string trim [lindex $lines [incr index]]]
    if {![regexp {^No\. Harmonics: (\d+),} $header -> harmonics]} {
        error "line [expr {$index + 1}]: no harmonic count for $vector"
    }
    # a blank line, the column names and the rule come before the rows
    incr index 3
    set table {}
    for {set row 0} {$row < $harmonics} {incr row} {
        set fields [regexp -all -inline {\S+} [lindex $lines [incr index]]]
        set where "line [expr {$index + 1}]"
        if {[llength $fields] != 6} {error "$where: $vector row $row is cut or garbled"}
        foreach field $fields {
            if {![mixer::is_number $field]} {error "$where: $vector row $row holds '$field'"}
        }
        lassign $fields harmonic frequency magnitude phase
        if {$harmonic != $row} {error "$where: $vector row $row is harmonic $harmonic"}
        dict set table $row [list [expr {double($frequency)}] [expr {double($magnitude)}] [expr {double($phase)}]]
    }
    list $index $table
}

# the fourier tables, the guard lines, the input level and the end marker,
# each strictly: a table row that does not read as numbers is an error
proc mixer::parse {text} {
    variable gates
    set lines [split $text \n]
    set result [dict create fourier {} guard {} level {} ended 0]
    set count [llength $lines]

    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        set where "line [expr {$index + 1}]"
        if {[regexp -nocase {\m(error|warning)} $line]} {error "$where: ngspice says '$line'"}
        if {[dict get $result ended] && $line ne ""} {
            if {![string match Note:* $line]} {error "$where: output after the end marker"}
        }

        if {[regexp {^Fourier analysis for (\S+):$} $line -> vector]} {
            if {[dict exists $result fourier $vector]} {error "$where: a second table for $vector"}
            lassign [mixer::fourier_table $lines $index $vector] index table
            dict set result fourier $vector $table
            continue
        }

        if {[string match guard* $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 6} {error "$where: cannot read '$line'"}
            set gate [lindex $fields 1]
            if {$gate ni $gates} {error "$where: unknown gate $gate"}
            if {[dict exists $result guard $gate]} {error "$where: $gate given twice"}
            set values {}
            foreach field [lrange $fields 2 end] {
                if {![mixer::is_number $field]} {error "$where: $gate holds '$field'"}
                lappend values [expr {double($field)}]
            }
            dict set result guard $gate $values
            continue
        }

        if {[string match level* $line]} {
            if {![regexp {^level (\S+)$} $line -> level] || ![mixer::is_number $level]} {
                error "$where: cannot read '$line'"
            }
            if {[dict get $result level] ne ""} {error "$where: level given twice"}
            dict set result level [expr {double($level)}]
            continue
        }

        if {$line eq "bench end"} {dict set result ended 1}
    }

    if {![dict get $result ended]} {error "no end marker, ngspice stopped early"}
    if {[dict get $result level] eq ""} {error "no input level"}
    foreach gate $gates {
        if {![dict exists $result guard $gate]} {error "no guard line for $gate"}
    }
    return $result
}

# the reasons why the gates are not settled, none when they are
proc mixer::unsettled {parsed} {
    variable gates
    variable mean_limit
    variable peak_limit
    set reasons {}
    foreach gate $gates {
        lassign [dict get $parsed guard $gate] mean vb peak before
        set offset [expr {$mean - $vb}]
        if {abs($offset) > $mean_limit} {
            lappend reasons [format "%s mean %.4f V is %+.1f mV from vb" $gate $mean [expr {1e3 * $offset}]]
        }
        set moved [expr {$peak - $before}]
        if {abs($moved) >= $peak_limit} {
            lappend reasons [format "%s peak moved %+.1f mV in the last period" $gate [expr {1e3 * $moved}]]
        }
    }
    return $reasons
}

# magnitude of one harmonic, which must sit at the frequency expected
proc mixer::magnitude {parsed vector harmonic frequency} {
    if {![dict exists $parsed fourier $vector]} {error "no fourier table for $vector"}
    if {![dict exists $parsed fourier $vector $harmonic]} {error "$vector has no harmonic $harmonic"}
    lassign [dict get $parsed fourier $vector $harmonic] found magnitude
    if {abs($found / $frequency - 1) > 1e-6} {
        error "$vector harmonic $harmonic is at $found Hz, not $frequency Hz"
    }
    if {$magnitude <= 0} {error "$vector harmonic $harmonic has no magnitude ($magnitude)"}
    return $magnitude
}

# IF at 40 MHz over RF at 2.44 GHz, both from one 25 ns window
proc mixer::gain_db {parsed path} {
    set rf [mixer::magnitude $parsed rf_diff 61 2.44e9]
    set if [mixer::magnitude $parsed if_$path 1 40e6]
    expr {20 * log10($if / $rf)}
}

# IIP3 = Pin + (Pfund - PIM3) / 2 for each product, with the tone next to it
proc mixer::intercepts {parsed path} {
    set level [dict get $parsed level]
    set vector if_$path
    set low [mixer::magnitude $parsed $vector 1 20e6]
    set first [mixer::magnitude $parsed $vector 2 40e6]
    set second [mixer::magnitude $parsed $vector 3 60e6]
    set high [mixer::magnitude $parsed $vector 4 80e6]
    list [expr {$level + 10 * log10($first / $low)}] [expr {$level + 10 * log10($second / $high)}]
}

proc mixer::worse {values} {
    if {[llength $values] != 2} {error "two intercepts expected, got '$values'"}
    tcl::mathfunc::min {*}$values
}

# figures for I then Q under one name, or failed figures and the reason
proc mixer::report {figure compute} {
    set paths {i q}
    try {
        if {![info exists ::env(SIGNOFF_DIR)]} {error "SIGNOFF_DIR is not set"}
        set parsed [mixer::parse [mixer::read_log [file join $::env(SIGNOFF_DIR) run.log]]]
        set reasons [mixer::unsettled $parsed]
        if {[llength $reasons]} {error "gates not settled: [join $reasons {; }]"}
        set values [lmap path $paths {{*}$compute $parsed $path}]
    } on error message {
        foreach path $paths {puts "$figure = failed"}
        puts "$figure: $message"
        exit 1
    }
    foreach value $values {puts [format "%s = %.4f" $figure $value]}
}
