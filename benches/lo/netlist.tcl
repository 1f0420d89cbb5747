namespace eval lo_cells {
    variable devices {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable deepest 8
}

proc lo_cells::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|f|p|n|u|m|k)?$} $text -> mantissa suffix]} {
        error "'$text' is not a value"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# the statements of a spice file, continuations joined, comments dropped,
# lower case as ngspice reads them, and every .include read in place from
# the folder of the file that names it
proc lo_cells::statements {path {depth 0}} {
    variable deepest
    if {$depth > $deepest} {error "$path: includes nest deeper than $deepest"}
    if {![file isfile $path] || [file size $path] == 0} {error "no netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    lo_cells::text_statements $text $path $depth
}

proc lo_cells::text_statements {text path {depth 0}} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s;.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {error "$path: a continuation before any statement"}
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }

    set result {}
    foreach line $joined {
        if {[regexp -nocase {^\.include\s+"?([^"]+?)"?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {set name [file join [file dirname $path] $name]}
            lappend result {*}[lo_cells::statements $name [expr {$depth + 1}]]
            continue
        }
        lappend result [string tolower $line]
    }
    return $result
}

# every subcircuit of the statements: its ports and body
proc lo_cells::subcircuits {statements} {
    set result {}
    set current ""
    foreach line $statements {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {error "subcircuit [lindex $words 1] opens inside $current"}
                set current [lindex $words 1]
                if {$current eq ""} {error "a .subckt without a name"}
                if {[dict exists $result $current]} {error "subcircuit $current is defined twice"}
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} break
                    set word
                }]
                dict set result $current [dict create ports $ports body {}]
            }
            .ends {
                if {$current eq ""} {error "an .ends outside any subcircuit"}
                set current ""
            }
            default {
                if {$current ne ""} {dict with result $current {lappend body $line}}
            }
        }
    }
    if {$current ne ""} {error "subcircuit $current has no .ends"}
    return $result
}

# instance parameters as a dict, and the words before them
proc lo_cells::split_parameters {words} {
    set plain {}
    set parameters {}
    foreach word $words {
        if {[regexp {^([^=]+)=(.+)$} $word -> name value]} {
            dict set parameters $name $value
        } elseif {$word ne "params:"} {
            lappend plain $word
        }
    }
    list $plain $parameters
}

# the wiring resistors and transistors of a subcircuit, flattened: nodes
# inside are named by their instance path, ports by what they join
proc lo_cells::flatten {subcircuits name {map {}} {prefix ""} {depth 0}} {
    variable devices
    variable deepest
    if {$depth > $deepest} {error "subcircuit $name nests deeper than $deepest"}
    if {![dict exists $subcircuits $name]} {error "no subcircuit $name"}
    set ports [dict get $subcircuits $name ports]
    if {![dict size $map]} {
        foreach port $ports {dict set map $port $port}
    }
    set node_name [list apply {{map prefix node} {
        if {[dict exists $map $node]} {return [dict get $map $node]}
        if {$node in {0 gnd}} {return 0}
        return $prefix$node
    }} $map $prefix]

    set elements {}
    foreach line [dict get $subcircuits $name body] {
        set words [regexp -all -inline {\S+} $line]
        set instance [lindex $words 0]
        switch -glob -- $instance {
            r* {
                if {[llength $words] < 3} {error "$name: cannot read '$line'"}
                lappend elements [list wire [{*}$node_name [lindex $words 1]] [{*}$node_name [lindex $words 2]]]
            }
            x* - m* {
                lassign [lo_cells::split_parameters [lrange $words 1 end]] plain parameters
                set model [lindex $plain end]
                set nodes [lrange $plain 0 end-1]
                if {[dict exists $subcircuits $model]} {
                    set inner [dict get $subcircuits $model ports]
                    if {[llength $inner] != [llength $nodes]} {
                        error "$name: $instance joins [llength $nodes] nodes to the [llength $inner] ports of $model"
                    }
                    set below {}
                    foreach port $inner node $nodes {dict set below $port [{*}$node_name $node]}
                    lappend elements {*}[lo_cells::flatten $subcircuits $model $below $prefix$instance. [expr {$depth + 1}]]
                } elseif {[dict exists $devices $model]} {
                    if {[llength $nodes] != 4} {error "$name: $instance has [llength $nodes] nodes, not drain, gate, source and body"}
                    if {![dict exists $parameters w]} {error "$name: $instance has no width"}
                    set width [expr {[lo_cells::si [dict get $parameters w]] * 1e6}]
                    if {[dict exists $parameters m]} {set width [expr {$width * [lo_cells::si [dict get $parameters m]]}]}
                    lappend elements [list [dict get $devices $model] $prefix$instance \
                        {*}[lmap node $nodes {{*}$node_name $node}] $width]
                } else {
                    error "$name: $instance is a $model, neither a subcircuit nor an sg13_lv transistor"
                }
            }
            c* - .* {}
            default {error "$name: no use for '$line'"}
        }
    }
    return $elements
}

# the net that each node lies on, joined through the wiring resistors
proc lo_cells::nets {elements} {
    set parent {}
    set find [list apply {{parent node} {
        while {[dict exists $parent $node] && [dict get $parent $node] ne $node} {set node [dict get $parent $node]}
        return $node
    }}]
    foreach element $elements {
        if {[lindex $element 0] eq "wire"} {
            set nodes [lrange $element 1 2]
        } else {
            set nodes [lrange $element 2 5]
        }
        foreach node $nodes {
            if {![dict exists $parent $node]} {dict set parent $node $node}
        }
        if {[lindex $element 0] eq "wire"} {
            set a [{*}$find $parent [lindex $element 1]]
            set b [{*}$find $parent [lindex $element 2]]
            if {$a ne $b} {dict set parent [lindex [lsort [list $a $b]] 1] [lindex [lsort [list $a $b]] 0]}
        }
    }
    set result {}
    foreach node [dict keys $parent] {dict set result $node [{*}$find $parent $node]}
    return $result
}

# the stages of an inverter chain from its input to its output: each
# stage's nmos and pmos widths in um and the node where the next stage
# receives its output (the output port for the last)
proc lo_cells::stages {elements input output supply ground} {
    set nets [lo_cells::nets $elements]
    foreach port [list $input $output $supply $ground] {
        if {![dict exists $nets $port]} {error "the chain has no port $port on any device"}
    }
    set rails [list [dict get $nets $supply] [dict get $nets $ground]]
    set net [dict get $nets $input]
    set last [dict get $nets $output]
    set result {}
    while {$net ne $last} {
        if {[llength $result] >= 16} {error "more than 16 stages before the output"}
        set stage [expr {[llength $result] + 1}]
        set widths {nmos 0.0 pmos 0.0}
        set drives {}
        set gates {}
        foreach element $elements {
            lassign $element kind name drain gate source body width
            if {$kind eq "wire" || [dict get $nets $gate] ne $net} continue
            lappend gates $gate
            dict set widths $kind [expr {[dict get $widths $kind] + $width}]
            set rail [dict get $nets [dict get [list nmos $ground pmos $supply] $kind]]
            set ends [lsort [list [dict get $nets $drain] [dict get $nets $source]]]
            if {$rail ni $ends} {error "stage $stage: $name is a $kind off its rail"}
            foreach end $ends {
                if {$end ni $rails} {lappend drives $end}
            }
        }
        if {![llength $gates]} {error "stage $stage: nothing takes its input"}
        foreach kind {nmos pmos} {
            if {[dict get $widths $kind] <= 0} {error "stage $stage has no $kind"}
        }
        set drives [lsort -unique $drives]
        if {[llength $drives] != 1} {error "stage $stage drives [llength $drives] nets"}
        if {[llength $result]} {lset result end 2 [lindex [lsort $gates] 0]}
        lappend result [list [dict get $widths nmos] [dict get $widths pmos] $output]
        set net [lindex $drives 0]
    }
    if {![llength $result]} {error "the input is the output"}
    return $result
}

# stages of one inverter chain subcircuit of a file
proc lo_cells::chain_stages {path cell} {
    set subcircuits [lo_cells::subcircuits [lo_cells::statements $path]]
    if {![dict exists $subcircuits $cell]} {error "$path defines no subcircuit $cell"}
    set ports [dict get $subcircuits $cell ports]
    if {[llength $ports] != 4} {error "$cell has ports '$ports', not in out vdd vss"}
    lo_cells::stages [lo_cells::flatten $subcircuits $cell] {*}$ports
}

# wiring capacitance on each net of a cell's extracted netlist, in F: every
# capacitor counts once on each net it touches. A net is named by its port,
# else by its shortest node name, which is the generator's label when it
# drew one.
proc lo_cells::net_capacitance {path cell} {
    set statements [lo_cells::statements $path]
    set subcircuits [lo_cells::subcircuits $statements]
    if {![dict exists $subcircuits $cell]} {error "$path defines no subcircuit $cell"}
    set ports [dict get $subcircuits $cell ports]
    set elements [lo_cells::flatten $subcircuits $cell]
    set capacitors {}
    foreach line [dict get $subcircuits $cell body] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {error "$cell: cannot read '$line'"}
        lassign $words name a b value
        lappend capacitors $a $b [lo_cells::si $value]
        lappend elements [list wire $a $a] [list wire $b $b]
    }
    set nets [lo_cells::nets $elements]
    set names {}
    dict for {node net} $nets {
        set label $node
        if {$node eq "0"} {set label vss}
        if {![dict exists $names $net]} {
            dict set names $net $label
            continue
        }
        set held [dict get $names $net]
        if {$held in $ports} continue
        if {$label in $ports || [string length $label] < [string length $held]
                || ([string length $label] == [string length $held] && $label < $held)} {
            dict set names $net $label
        }
    }
    set result {}
    foreach {a b value} $capacitors {
        foreach net [lsort -unique [list [dict get $nets $a] [dict get $nets $b]]] {
            set name [dict get $names $net]
            dict set result $name [expr {([dict exists $result $name] ? [dict get $result $name] : 0.0) + $value}]
        }
    }
    return $result
}
