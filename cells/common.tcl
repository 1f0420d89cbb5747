namespace eval shelf {
    variable grid 0.005
}

# parameter handling

proc shelf::parameters {generator defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$generator: [lindex $arguments end] is missing a value"
    }
    set values $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter $key"
        }
        dict set values $key $value
    }
    dict for {key value} $values {
        if {[string trim $value] eq ""} {
            error "$generator: $key is missing a value"
        }
    }
    return $values
}

proc shelf::need_name {generator key value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$generator: $key '$value' is not a cell name"
    }
}

# returns the value as a decimal, because expr reads 010 as octal
proc shelf::need_number {generator key value} {
    if {![regexp {^[0-9]+(\.[0-9]*)?$|^\.[0-9]+$} $value]} {
        error "$generator: $key '$value' is not a positive number in um"
    }
    return [scan $value %f]
}

proc shelf::need_count {generator key value minimum} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$generator: $key '$value' is not a whole count"
    }
    set value [scan $value %d]
    if {$value < $minimum} {
        error "$generator: $key $value is below $minimum"
    }
}

proc shelf::need_minimum {generator key value minimum} {
    if {$value < $minimum - 1e-9} {
        error "$generator: $key $value um is under the $minimum um minimum"
    }
}

# true when value is a whole multiple of step, to a hundredth of the grid
proc shelf::on_step {value step} {
    set ratio [expr {$value / $step}]
    return [expr {abs($ratio - round($ratio)) < 0.01 * $shelf::grid / $step}]
}

proc shelf::need_step {generator key value step} {
    if {![shelf::on_step $value $step]} {
        error "$generator: $key $value um is no multiple of [expr {round($step * 1000)}] nm"
    }
}

# drawing on the grid, in um

proc shelf::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc shelf::area {x1 y1 x2 y2} {
    magic::box values [shelf::snap $x1]um [shelf::snap $y1]um [shelf::snap $x2]um [shelf::snap $y2]um
}

proc shelf::rect {layer x1 y1 x2 y2} {
    shelf::area $x1 $y1 $x2 $y2
    paint $layer
}

# a square of side 2 half centred on (x, y), such as one via
proc shelf::square {layer x y half} {
    shelf::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc shelf::pin {name layer x1 y1 x2 y2 index} {
    shelf::area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
