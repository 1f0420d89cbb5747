source [file join $::root benches study bench.tcl]

set pool_cases [file join $::root tests cases pool]
set pool_scratch [scratch pool_test]

proc pool_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc pool_deck {name} {pool_read [file join $::pool_cases $name]}
proc pool_log {folder} {pool_read [file join $folder run.log]}

# the bound set to a fixed count for the script
proc pool_with_bound {factor extra script} {
    set saved [list $bench::bound_factor $bench::bound_extra]
    set bench::bound_factor $factor
    set bench::bound_extra $extra
    try {
        uplevel 1 $script
    } finally {
        lassign $saved bench::bound_factor bench::bound_extra
    }
}

# the rc deck's rows with the usual bound, run once
proc pool_rows {} {
    once pool_rows {
        bench::simulate_all [list [file join $::pool_scratch rc] [pool_deck rc.sp]] 1
        if {![regexp -line {^rows = (\d+)$} [pool_log [file join $::pool_scratch rc]] -> rows]} {error "the rc deck printed no rows"}
        set rows
    }
}

test pool-bound-lines {the bound goes right before the transient, from its step, stop, start and largest step} -body {
    set deck [bench::bounded "title\n.control\nop\ntran 1p 2n 1n 0.5p uic\necho end\n.endc\n.end\n"]
    lrange [split $deck \n] 3 end-4
} -result {{let bound_step = 1p} {if 0.5p lt bound_step} {  let bound_step = 0.5p} end {let bound_points = ceil(4 * ((2n) - (1n)) / bound_step) + 10000} {if bound_points ge 1000000} {  echo "bound of $&bound_points time points is over what stop after reads"} {  quit} end {stop after $&bound_points} status {tran 1p 2n 1n 0.5p uic}}

test pool-bound-outside-control {a deck without a transient in its control section is left as it is} -body {
    set deck "title\n.tran 1n 1u\n.control\nop\nmeas tran peak max v(a)\n.endc\n.end\n"
    string equal [bench::bounded $deck] $deck
} -result 1

test pool-bound-two {a deck with two transients is refused} -body {
    bench::bounded "two runs\n.control\ntran 1n 1u\ntran 1n 2u\n.endc\n.end\n"
} -returnCodes error -result {the deck 'two runs' runs more than one transient, and a run is bounded for one}

test pool-bound-garbled {a tran line with one argument is refused} -body {
    bench::bounded "one argument\n.control\ntran 1n\n.endc\n.end\n"
} -returnCodes error -result {the deck 'one argument' has a tran line that does not read: 'tran 1n'}

test pool-bound-stalled {a deck whose step collapses stops at its bound and is named, and the run beside it ends} -body {
    set stalled [file join $pool_scratch stalled]
    set good [file join $pool_scratch good]
    catch {bench::simulate_all [list $stalled [pool_deck stalled.sp] $good [pool_deck rc.sp]] 2} message
    list $message [regexp -line {^rc end$} [pool_log $good]]
} -match glob -result [list "ngspice failed in $pool_scratch/stalled: the deck 'planted deck whose time step collapses, a ring of three inverters with a 1 fs time constant' reached its bound of 10040 accepted time points before the end of its transient" 1]

test pool-bound-rows {the rc deck at a fixed step takes its span over its step and a few start points} -body {
    expr {[pool_rows] >= 10001 && [pool_rows] <= 10020}
} -result 1

test pool-bound-above {a run whose rows lie one under its bound passes} -body {
    set rows [pool_rows]
    pool_with_bound 0 [expr {$rows + 1}] {
        bench::simulate_all [list [file join $pool_scratch above] [pool_deck rc.sp]] 1
    }
} -result {}

test pool-bound-at {a run whose rows reach its bound fails} -body {
    set rows [pool_rows]
    pool_with_bound 0 $rows {
        catch {bench::simulate_all [list [file join $pool_scratch at] [pool_deck rc.sp]] 1} message
    }
    string equal $message "ngspice failed in [file join $pool_scratch at]: the deck 'planted deck of one rc low pass at a fixed step of 1 ns for 10 us' reached its bound of $rows accepted time points before the end of its transient"
} -result 1

test pool-bound-million {a bound of a million points, which ngspice cannot set, fails before the transient} -body {
    pool_with_bound 0 1000000 {
        catch {bench::simulate_all [list [file join $pool_scratch million] [pool_deck rc.sp]] 1} message
    }
    list $message [regexp -line {^rows = } [pool_log [file join $pool_scratch million]]]
} -result [list "ngspice failed in [file join $pool_scratch million]: the deck 'planted deck of one rc low pass at a fixed step of 1 ns for 10 us' needs a bound of 1E+06 accepted time points, over the 999999 that ngspice can set" 0]

test pool-bound-under-million {a bound of 999999 points is set} -body {
    pool_with_bound 0 999999 {
        bench::simulate_all [list [file join $pool_scratch under_million] [pool_deck rc.sp]] 1
    }
    regexp -line {^\s*\d+\s+stop after 999999$} [pool_log [file join $pool_scratch under_million]]
} -result 1

test pool-itl5-unused {ngspice runs the rc deck to its end past an itl5 of 50 iterations} -body {
    set deck [string map {".param tstep=1n" ".option itl5=50\n.param tstep=1n"} [pool_deck rc.sp]]
    bench::simulate_all [list [file join $pool_scratch itl5] $deck] 1
    regexp -line {^rows = (\d+)$} [pool_log [file join $pool_scratch itl5]] -> rows
    list [regexp -line {^\.option itl5=50$} $deck] [expr {$rows > 10000}]
} -result {1 1}

test pool-bound-unloaded {a deck that ngspice cannot load fails as ngspice failed, not on its bound} -body {
    set folder [file join $pool_scratch unloaded]
    catch {bench::simulate_all [list $folder "unloaded\nx1 a 0 nokit_cell\n.control\ntran 1n 1u\n.endc\n.end\n"] 1} message
    list [string match "ngspice failed in $folder: *" $message] [string match "*bound*" $message]
} -result {1 0}

test pool-bound-unset {a log without the set bound fails the run} -body {
    bench::bound_fault {rc} "rows = 10008\nrc end\n"
} -result {the deck 'rc' ran without its bound of accepted time points}

test pool-bound-set {a log with the set bound and no stop is no fault} -body {
    bench::bound_fault {rc} "1    stop after 50000\nrows = 10008\nrc end\n"
} -result {}

test pool-bound-no-log {a bounded run that leaves no log fails} -body {
    set folder [file join $pool_scratch no_log]
    file mkdir $folder
    set ::bench::titles [dict create $folder {no log}]
    set ::bench::ended {}
    set channel [open "|true" r]
    bench::finished $channel $folder
    lindex $::bench::ended 1
} -match glob -result {no log of the deck 'no log': *}

file delete -force $pool_scratch
