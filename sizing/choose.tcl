source [file join [file dirname [file dirname [file normalize [info script]]]] benches post mixer.tcl]

namespace eval choose {
    # figure, sense, limit, margin the chosen point must keep, unit
    variable limits {
        gain_db      min -4   1.0  dB
        iip3_dbm     min 3    3.0  dBm
        vgs_max_v    max 1.65 0.05 V
        off_margin_v min 0    0.1  V
        lo_est_ma    max 3    0.5  mA
    }

    # the same with the lo path simulated: gain and iip3 through the lo path,
    # the duty of every phase at 1.2 V by both measures as its distance to the
    # nearer bound of 20 to 30%, the phase error at the corners and under
    # mismatch (mean and 3 sigma), and the simulated supply current
    variable lo_limits {
        gain_db        min -4   1.0  dB
        iip3_dbm       min 3    3.0  dBm
        vgs_max_v      max 1.65 0.05 V
        off_margin_v   min 0    0.1  V
        duty_margin    min 0    1.5  points
        phase_deg      max 2    0.5  deg
        phase_3sigma   max 2    0.5  deg
        idd_ma         max 3    0.5  mA
    }

    # scores closer than this to a whole number are that number
    variable resolution 1e-9
}

proc choose::names {{table limits}} {
    set names {}
    foreach {name sense limit margin unit} [set ::choose::$table] {lappend names $name}
    return $names
}

proc choose::limit {name {table limits}} {
    foreach {figure sense limit margin unit} [set ::choose::$table] {
        if {$figure eq $name} {return [dict create sense $sense limit $limit margin $margin unit $unit]}
    }
    error "no limit for $name"
}

proc choose::number {name value} {
    if {![mixer::is_number $value]} {
        error "$name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# margin of a figure over its limit in units of the margin it must keep,
# so 1 is just enough and below 0 fails the limit
# (1.65 - 1.60) / 0.05 reads 0.9999999999999964, so a score within the
# resolution of a whole number is taken as that number: a figure exactly at
# its limit or its kept margin then scores exactly 0 or 1
proc choose::score {name value {table limits}} {
    variable resolution
    set value [choose::number $name $value]
    set row [choose::limit $name $table]
    set limit [dict get $row limit]
    set margin [dict get $row margin]
    if {[dict get $row sense] eq "min"} {
        set score [expr {($value - $limit) / $margin}]
    } else {
        set score [expr {($limit - $value) / $margin}]
    }
    set whole [expr {double(round($score))}]
    expr {abs($score - $whole) <= $resolution ? $whole : $score}
}

proc choose::scores {figures {table limits}} {
    set result {}
    foreach name [choose::names $table] {
        if {![dict exists $figures $name]} {error "no $name"}
        dict set result $name [choose::score $name [dict get $figures $name] $table]
    }
    return $result
}

# the figure with the least score, the first in the limit table on a tie
proc choose::least {scores} {
    set least {}
    dict for {name score} $scores {
        if {$least eq "" || $score < [lindex $least 1]} {set least [list $name $score]}
    }
    return $least
}

# the candidate whose least score is greatest; on a tie the smaller lo current,
# then the name that sorts first, so the order of the candidates never matters
proc choose::pick {candidates {table limits}} {
    if {![dict size $candidates]} {error "no candidate"}
    set tiebreak [expr {$table eq "limits" ? "lo_est_ma" : "idd_ma"}]
    set best {}
    foreach id [lsort [dict keys $candidates]] {
        set figures [dict get $candidates $id]
        if {[catch {choose::scores $figures $table} scores]} {error "$id: $scores"}
        lassign [choose::least $scores] name score
        set current [dict get $figures $tiebreak]
        if {$best eq ""
                || $score > [dict get $best score]
                || ($score == [dict get $best score] && $current < [dict get $best current])} {
            set best [dict create id $id least $name score $score current $current]
        }
    }
    dict set best holds [expr {[dict get $best score] >= 1.0}]
    return $best
}
