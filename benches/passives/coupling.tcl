namespace eval coupling {
    # names magic, signoff and spice give the substrate
    variable substrates {untied_substrate sub sub! vsubs substrate 0 gnd gnd!}

    # spice scale suffixes, as powers of ten over the femtofarad
    variable scales {t 27 g 24 meg 21 k 18 m 12 u 9 n 6 p 3 f 0 a -3}
}

# a capacitance in fF, from plain farads (2.37484e-15) or with a spice scale
# and an optional farad unit (2.4f, 2.4fF, 0.0024pF)
# an exponent together with a scale is refused, because spice would read
# 2.4e-15f as 2.4e-30 F
proc coupling::femtofarads {text} {
    variable scales
    set number {[0-9]+(?:\.[0-9]*)?|\.[0-9]+}
    set power ""
    if {[regexp "^($number)(?:\[eE\](\[-+\]?\[0-9\]+))?\$" $text -> mantissa exponent]} {
        set power [expr {($exponent eq "" ? 0 : [scan $exponent %d]) + 15}]
    } elseif {[regexp "^($number)(\[A-Za-z\]+)\$" $text -> mantissa suffix]} {
        set suffix [string tolower $suffix]
        if {![dict exists $scales $suffix] && [string index $suffix end] eq "f"} {
            set suffix [string range $suffix 0 end-1]
        }
        if {[dict exists $scales $suffix]} {set power [dict get $scales $suffix]}
    }
    if {$power eq ""} {error "'$text' is not a capacitance"}

    # the decimal text is shifted before it is read, so 2.37484e-15 reads as
    # the double nearest 2.37484 fF
    set value [expr {double("${mantissa}e$power")}]
    if {$value > 1e30} {error "'$text' is not a capacitance"}
    return $value
}

# lines of a spice file with continuations joined, each with the number of
# its first line, and inline comments ($ or ;) cut off
proc coupling::lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {error "line $number: continuation with no line before it"}
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc coupling::is_substrate {name} {
    variable substrates
    expr {[string tolower $name] in $substrates}
}

# the nodes of an element line: two for C and R, and for X every field up to
# the subckt name, which is the last one before the parameters
proc coupling::nodes {kind fields} {
    if {$kind ne "x"} {return [lrange $fields 1 2]}
    set last [expr {[llength $fields] - 1}]
    while {$last > 0 && [string first = [lindex $fields $last]] >= 0} {incr last -1}
    lrange $fields 1 $last-1
}

# coupling between the groups of an extracted cap array, in fF
# returns a dict of the subckt's name, its ports and, for every pair "i j" of
# groups (i < j), the total and its four net-pair parts
proc coupling::read_netlist {path groups} {
    if {![file isfile $path]} {error "no netlist $path"}
    if {![string is integer -strict $groups] || $groups < 1} {error "group count '$groups' is not a whole count"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    # group of each group port
    set owner {}
    for {set group 1} {$group <= $groups} {incr group} {
        dict set owner PLUS$group $group
        dict set owner MINUS$group $group
    }

    set ports {}
    set state before
    set touched {}
    set capacitors 0
    set parts {}
    if {[catch {coupling::lines $text} entries]} {error "$path $entries"}
    foreach entry $entries {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $fields 0]]
        set kind [string index $card 0]

        switch -glob -- $card {
            .subckt {
                if {$state ne "before"} {error "$path line $number: a second .subckt"}
                if {[llength $fields] < 3} {error "$path line $number: .subckt without ports"}
                set ports [lrange $fields 2 end]
                set cell [lindex $fields 1]
                set state inside
                continue
            }
            .ends {
                if {$state ne "inside"} {error "$path line $number: .ends outside a subckt"}
                set state after
                continue
            }
            .end {
                if {$state eq "inside"} {error "$path line $number: .end before the .ends of $cell"}
                set state end
                continue
            }
            [cxr]* {}
            default {error "$path line $number: cannot read '$line'"}
        }
        if {$state eq "before"} {error "$path line $number: element before the .subckt line"}
        if {$state ne "inside"} {error "$path line $number: element after the .ends line"}

        # every node must lie on a port or on the substrate
        if {[llength $fields] < ($kind eq "x" ? 3 : 4)} {error "$path line $number: too few fields in '$line'"}
        set nets {}
        foreach node [coupling::nodes $kind $fields] {
            set separator [string first __ $node]
            set net [expr {$separator < 0 ? $node : [string range $node 0 $separator-1]}]
            if {$net in $ports} {
                dict set touched $net 1
                lappend nets $net
            } elseif {![coupling::is_substrate $net]} {
                error "$path line $number: node $node lies on no port of $cell"
            }
        }

        switch $kind {
            x {
                # a unit across two groups is refused, because its capacitance
                # would couple them without a C line to show it
                set unit_groups [lsort -unique [lmap net $nets {
                    if {![dict exists $owner $net]} continue
                    dict get $owner $net
                }]]
                if {[llength $unit_groups] > 1} {
                    error "$path line $number: [lindex $fields 0] joins groups [join $unit_groups { and }]"
                }
            }
            c {
                if {[llength $fields] != 4} {error "$path line $number: a capacitor takes two nodes and a value: '$line'"}
                if {[catch {coupling::femtofarads [lindex $fields 3]} value]} {error "$path line $number: $value"}
                incr capacitors
                if {[llength $nets] != 2} continue
                lassign $nets first second
                if {![dict exists $owner $first] || ![dict exists $owner $second]} continue
                if {[dict get $owner $first] > [dict get $owner $second]} {
                    lassign [list $second $first] first second
                }
                set one [dict get $owner $first]
                set other [dict get $owner $second]
                if {$one == $other} continue
                set key [list $one $other $first-$second]
                set sum [expr {[dict exists $parts {*}$key] ? [dict get $parts {*}$key] : 0.0}]
                dict set parts {*}$key [expr {$sum + $value}]
            }
        }
    }

    # what the netlist must hold
    if {$state eq "before"} {error "$path has no .subckt line"}
    if {$state eq "inside"} {error "$path: subckt $cell has no .ends line"}
    dict for {port -} $owner {
        if {$port ni $ports} {error "$path: group port $port is not a port of $cell"}
        if {![dict exists $touched $port]} {error "$path: port $port of $cell carries no node"}
    }
    if {!$capacitors} {error "$path holds no capacitor"}

    # every pair of groups, with its four net pairs in a fixed order
    set pairs {}
    for {set one 1} {$one < $groups} {incr one} {
        for {set other [expr {$one + 1}]} {$other <= $groups} {incr other} {
            set split {}
            set total 0.0
            foreach first [list PLUS$one MINUS$one] {
                foreach second [list PLUS$other MINUS$other] {
                    set key [list $one $other $first-$second]
                    set value [expr {[dict exists $parts {*}$key] ? [dict get $parts {*}$key] : 0.0}]
                    dict set split $first-$second $value
                    set total [expr {$total + $value}]
                }
            }
            dict set pairs [list $one $other] [dict create total $total parts $split]
        }
    }
    dict create cell $cell ports $ports pairs $pairs
}

# the net pair that carries most of one pair's coupling; a tie goes to the
# first in PLUS-PLUS, PLUS-MINUS, MINUS-PLUS, MINUS-MINUS order
proc coupling::largest {parts} {
    set best {}
    set most -1.0
    dict for {name value} $parts {
        if {$value > $most} {
            set best $name
            set most $value
        }
    }
    list $best $most
}
