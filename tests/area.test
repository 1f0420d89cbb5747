set area_cases [file join $::root tests cases area]
file mkdir [file join $::root build]
set area_scratch [exec mktemp -d [file join $::root build area.XXXXXX]]
set area_doc [file join $area_scratch area.md]

# exit status and output of area.tcl on a planted report and the fixed sizes
proc area_run {report args} {
    file delete $::area_doc
    set options [dict create -report [file join $::area_cases $report.json] \
        -sizes [file join $::area_cases sizes.tcl] -output $::area_doc]
    foreach {key value} $args {dict set options $key $value}
    set status [catch {exec tclsh [file join $::root sizing area.tcl] {*}$options 2>@1} output details]
    if {$status} {
        lassign [dict get $details -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {error "area.tcl did not run: $output"}
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc area_total {output} {
    if {![regexp -line {^total (\S+) um2, target 10000 um2$} $output -> total]} {error "no total in: $output"}
    return $total
}

# part, count, unit area and area of every table row
proc area_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\| ([^|]+) \| (\d+) \| ([-0-9.]+) \| ([-0-9.]+) \| [^|]+ \|$} $line -> part count unit whole]} {
            lappend rows [list $part $count $unit $whole]
        }
    }
    return $rows
}

proc area_reasons {output} {
    lmap line [split $output \n] {
        if {![regexp {^cannot estimate: (.*)$} $line -> reason]} continue
        set reason
    }
}

# the estimate of the fixed sizes from the planted figures, term by term; the
# lo path fingers are at most 1 um, each rounded to 10 nm as sizing/lo.tcl writes them
proc area_hand {figures} {
    set drawn 0.0
    foreach {cell count} {switch_quad_w20 4 rppd_array_rb 1 rppd_array_rif 1 rppd_array_vb 1
                          cmim_array_cc 1 cmim_array_dc 1 switch_quad_vb 1} {
        set drawn [expr {$drawn + $count * [dict get $figures $cell]}]
    }
    set quad [dict get $figures switch_quad_w20]
    set per_um [expr {$quad / 40.0}]
    set chain [expr {1.5 + 2.37 + 3.76 + 3.0 + 4.75 + 7.52}]
    set pulse [expr {2 * 5 + 1 + 5 + 7 + 10.45}]
    set devices [expr {(4 * ($chain + $pulse) + 100) * $per_um}]
    set rings [expr {4 * ((sqrt(3 * $quad) + 4) * (sqrt($quad / 3) + 4) - $quad)}]
    set shields [expr {4 * 2 * sqrt($drawn)}]
    expr {1.2 * ($drawn + $devices) + $rings + $shields}
}

set area_good {switch_quad_w20 179.2584 rppd_array_rb 368.2746 rppd_array_rif 321.4878 rppd_array_vb 950.4144
               cmim_array_cc 2868.4976 cmim_array_dc 11318.4688 switch_quad_vb 952.4669}

# sums
test area-total {the total of the planted report is the hand estimate, and over the target} -body {
    lassign [area_run report_good] status output
    list $status [expr {abs([area_total $output] - [area_hand $area_good]) < 0.06}] \
        [format %.1f [area_hand $area_good]]
} -result {1 1 24362.8}

test area-rows {each drawn row is its count times the report's area, and the rows add up to the total} -body {
    lassign [area_run report_good] status output
    set rows [area_rows $output]
    set sum 0.0
    set wrong {}
    foreach row $rows {
        lassign $row part count unit whole
        set sum [expr {$sum + $whole}]
        if {[dict exists $area_good $part] && ($unit != [format %.1f [dict get $area_good $part]]
                || abs($whole - $count * [dict get $area_good $part]) > 0.06)} {
            lappend wrong $row
        }
    }
    list [llength $rows] $wrong [expr {abs($sum - [area_total $output]) < 0.7}]
} -result {12 {} 1}

test area-order {two cells of unequal area in both orders and swapped give one sum and the larger as largest} -body {
    lassign [area_run report_order_ab] status_ab output_ab
    lassign [area_run report_order_ba] status_ba output_ba
    list $status_ab $status_ba [expr {[area_total $output_ab] == [area_total $output_ba]}] \
        [regexp {largest part is cmim_array_dc at 11318.5 um2} $output_ab] \
        [regexp {largest part is cmim_array_cc at 11318.5 um2} $output_ba]
} -result {1 1 1 1 1}

# target
test area-target-under {a total just under the target holds and prints no pending line} -body {
    lassign [area_run report_under] status output
    list $status [area_total $output] [regexp {release:miss} $output] [regexp {holds the target of 10000 um2} $output]
} -result {0 9999.6 0 1}

test area-target-over {a total just over the target prints the pending line with its figure} -body {
    lassign [area_run report_over] status output
    set lines [lsearch -all -inline [split $output \n] release:miss:*]
    list $status [area_total $output] [llength $lines] \
        [string match "release:miss:block_area *: 10000.4 um2 (docs/area.md)*" [lindex $lines 0]] \
        [regexp {limit as well} $output]
} -result {1 10000.4 1 1 0}

test area-doc {the report names its script and report and holds the table, total and verdict} -body {
    area_run report_good
    set handle [open $area_doc]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    list [string match "Generated by `tclsh sizing/area.tcl -report *report_good.json -sizes *sizes.tcl` *from *report_good.json*do not edit." [lindex $lines 0]] \
        [llength [area_rows $text]] \
        [llength [lsearch -all $lines "| 24362.8 | 10000 | 20000 |"]] \
        [regexp {misses the target of 10000 um2 by 14362.8 um2 and also exceeds the block's 20000 um2 limit} $text]
} -result {1 12 1 1}

# inputs that must fail, with no report written
test area-missing-cell {a cell missing from the report fails and names its figure} -body {
    lassign [area_run report_missing_cell] status output
    list $status [area_reasons $output] [file exists $area_doc]
} -match glob -result {2 {{*report_missing_cell.json has no figure rppd_array_vb.area_um2}} 0}

test area-garbled {an area that is no positive number fails and names its figure} -body {
    lmap name {garbled zero negative null text} {
        lassign [area_run report_$name] status output
        list $name $status [llength [lsearch -all [area_reasons $output] "*switch_quad_vb.area_um2 is '*', not a positive number"]] \
            [file exists $area_doc]
    }
} -result {{garbled 2 1 0} {zero 2 1 0} {negative 2 1 0} {null 2 1 0} {text 2 1 0}}

test area-no-figures {a report without a figures section fails} -body {
    lassign [area_run report_no_figures] status output
    list $status [area_reasons $output] [file exists $area_doc]
} -match glob -result {2 {{*report_no_figures.json has no figures section}} 0}

test area-truncated {a report that is no JSON fails} -body {
    lassign [area_run report_truncated] status output
    list $status [string match "*report_truncated.json is not JSON*" [lindex [area_reasons $output] 0]] [file exists $area_doc]
} -result {2 1 0}

test area-missing-report {a missing report fails and asks for make signoff} -body {
    lassign [area_run report_nokit] status output
    list $status [area_reasons $output] [file exists $area_doc]
} -match glob -result {2 {{no signoff report *report_nokit.json: run `make signoff` first}} 0}

test area-sizes {a missing, broken or garbled sizes file fails, and so does a missing cell library} -body {
    set results {}
    foreach {name options} [list \
        missing [list -sizes [file join $area_cases sizes_nokit.tcl]] \
        broken [list -sizes [file join $area_cases sizes_broken.tcl]] \
        garbled [list -sizes [file join $area_cases sizes_garbled.tcl]] \
        no_taper [list -sizes [file join $area_cases sizes_no_taper.tcl]] \
        library [list -library [file join $area_cases library_nokit.tcl]]] {
        lassign [area_run report_good {*}$options] status output
        lappend results $name $status [file exists $area_doc]
    }
    return $results
} -result {missing 2 0 broken 2 0 garbled 2 0 no_taper 2 0 library 2 0}

test area-sizes-reasons {the sizes failures say what is wrong} -body {
    lmap {name pattern} {
        sizes_broken.tcl "cannot read sizes *sizes_broken.tcl: *"
        sizes_garbled.tcl "sizes *sizes_garbled.tcl: sizes::vb_wd is '1OO', not a positive number"
        sizes_no_taper.tcl "sizes *sizes_no_taper.tcl has no sizes::lo_taper"
    } {
        lassign [area_run report_good -sizes [file join $area_cases $name]] status output
        string match $pattern [lindex [area_reasons $output] 0]
    }
} -result {1 1 1}

file delete -force $area_scratch
