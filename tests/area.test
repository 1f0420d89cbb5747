set area_cases [file join $::root tests cases area]
set area_scratch [scratch area_test]
set area_doc [file join $area_scratch area.md]

# a copy of the fixed sizes in the scratch folder with its first line replaced
# by note and each old text of changes replaced once; a change that does not
# apply stops the file
proc area_sizes {name note changes} {
    set handle [open [file join $::area_cases sizes.tcl]]
    set text [read $handle]
    close $handle
    set text "# $note\n[string range $text [expr {[string first \n $text] + 1}] end]"
    foreach {old new} $changes {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {error "$name: '$old' is not in the fixed sizes once"}
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $::area_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set area_divider [area_sizes sizes_divider.tcl \
    "a copy of the fixed sizes with the vb divider (form 3), which has no diode" \
    {"variable vb_form 1\n" "variable vb_form 3\n"}]
set area_broken [area_sizes sizes_broken.tcl "deliberate test bug: an unclosed brace" \
    [list "variable lo_first 1.5\n" "variable lo_first \{1.5\n"]]
set area_garbled [area_sizes sizes_garbled.tcl "deliberate test bug: vb_wd is no number" \
    {"variable vb_wd 200\n" "variable vb_wd 2OO\n"}]
set area_no_taper [area_sizes sizes_no_taper.tcl "deliberate test bug: no lo_taper" \
    {"    variable lo_taper 2.99\n" ""}]
set area_form [area_sizes sizes_form.tcl "deliberate test bug: vb_form 5, which is no form" \
    {"variable vb_form 1\n" "variable vb_form 5\n"}]

# the replica less a mirrored drop (form 4), whose diode and mirror are long-gate
# devices, and a replica with a long diode
set area_mirror_changes {
    "variable vb_form 1\n" "variable vb_form 4\n"
    "variable vb_rl 100\n" "variable vb_rl 12.5\n"
    "variable vb_wd 200\n" "variable vb_wd 1\n    variable vb_ld 0.7\n    variable vb_r2 70\n    variable vb_wm 1.4\n"
    "variable vb_ngd 40\n" "variable vb_ngd 1\n    variable vb_ngm 1\n"
}
set area_mirror [area_sizes sizes_mirror.tcl "a copy of the fixed sizes with the vb replica less a mirrored drop (form 4)" \
    $area_mirror_changes]
set area_long_diode [area_sizes sizes_long_diode.tcl "a copy of the fixed sizes with a 2 um diode at a gate length of 8 um" \
    {"variable vb_wd 200\n" "variable vb_wd 2\n    variable vb_ld 8\n"}]
set area_short_diode [area_sizes sizes_short_diode.tcl "a copy of the fixed sizes with the diode at the switch's gate length" \
    {"variable vb_wd 200\n" "variable vb_wd 200\n    variable vb_ld 0.13\n"}]
set area_no_mirror [area_sizes sizes_no_mirror.tcl "deliberate test bug: form 4 without vb_wm" \
    [lmap change $area_mirror_changes {string map {"    variable vb_wm 1.4\n" ""} $change}]]
set area_no_length [area_sizes sizes_no_length.tcl "deliberate test bug: form 4 without vb_ld" \
    [lmap change $area_mirror_changes {string map {"    variable vb_ld 0.7\n" ""} $change}]]
set area_garbled_mirror [area_sizes sizes_garbled_mirror.tcl "deliberate test bug: vb_wm is no number" \
    [lmap change $area_mirror_changes {string map {"variable vb_wm 1.4" "variable vb_wm 1,4"} $change}]]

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
# vb devices' gate width (200 um of diode) at the quad's area per um of its
# 40 um of switch gate width
proc area_terms {figures {width 200}} {
    set drawn 0.0
    foreach {cell count} {switch_quad_w20 4 inverter_chain_lo 4 pulse_gate 4 rppd_array_rb 1 rppd_array_rif 1
                          rppd_array_vb 1 rppd_array_vbdrop 1 cmim_array_cc 1 cmim_array_dc 1 switch_quad_vb 1} {
        set drawn [expr {$drawn + $count * [dict get $figures $cell]}]
    }
    set quad [dict get $figures switch_quad_w20]
    set diode [expr {$width * $quad / 40.0}]
    set rings [expr {4 * ((sqrt(3 * $quad) + 4) * (sqrt($quad / 3) + 4) - $quad)}]
    set shields [expr {4 * 2 * sqrt($drawn)}]
    expr {1.2 * ($drawn + $diode) + $rings + $shields}
}

proc area_read_doc {} {
    set handle [open $::area_doc]
    set text [read $handle]
    close $handle
    return $text
}

set area_good {switch_quad_w20 179.2584 inverter_chain_lo 53.7472 pulse_gate 69.9776 rppd_array_rb 368.2746
               rppd_array_rif 321.4878 rppd_array_vb 482.4144 rppd_array_vbdrop 342.0144 cmim_array_cc 2379.0096
               cmim_array_dc 3483.3928 switch_quad_vb 203.3442}

# sums
test area-total {the total of the planted report is the estimate summed term by term here, and over the target} -body {
    lassign [area_run report_good] status output
    list $status [expr {abs([area_total $output] - [area_terms $area_good]) < 0.06}] \
        [format %.1f [area_terms $area_good]]
} -result {1 1 12934.6}

test area-rows {each drawn row is its count times the report's area, and the rows add up to the total} -body {
    lassign [area_run report_good] status output
    set rows [area_rows $output]
    set sum 0.0
    set wrong {}
    set drawn 0
    foreach row $rows {
        lassign $row part count unit whole
        set sum [expr {$sum + $whole}]
        if {![dict exists $area_good $part]} continue
        incr drawn
        if {$unit != [format %.1f [dict get $area_good $part]]
                || abs($whole - $count * [dict get $area_good $part]) > 0.06} {
            lappend wrong $row
        }
    }
    list [llength $rows] $drawn $wrong [expr {abs($sum - [area_total $output]) < 0.7}] \
        [lsearch -inline -all -index 0 $rows {LO path*}]
} -result {14 10 {} 1 {}}

test area-order {two cells of unequal area in both orders and swapped give one sum and the larger as largest} -body {
    lassign [area_run report_order_ab] status_ab output_ab
    lassign [area_run report_order_ba] status_ba output_ba
    list $status_ab $status_ba [expr {[area_total $output_ab] == [area_total $output_ba]}] \
        [regexp {largest part is cmim_array_dc at 3483.4 um2} $output_ab] \
        [regexp {largest part is cmim_array_cc at 3483.4 um2} $output_ba]
} -result {1 1 1 1 1}

# target and limit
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

test area-limit {totals just under and just over the block's limit say so, in the verdict and the pending line} -body {
    lmap name {limit_under limit_over} {
        lassign [area_run report_$name] status output
        list $status [area_total $output] [regexp {stays inside the block's 20000 um2 limit} $output] \
            [regexp {also exceeds the block's 20000 um2 limit} $output] \
            [regexp -line {^release:miss:block_area .*: 20000\.4 um2, over the 20000 um2 limit as well \(docs/area.md\);} $output]
    }
} -result {{1 19999.6 1 0 0} {1 20000.4 0 1 1}}

test area-doc {the report names its script and report and holds the table, total and verdict} -body {
    area_run report_good
    set text [area_read_doc]
    set lines [split $text \n]
    list [string match "Generated by `tclsh sizing/area.tcl -report *report_good.json -sizes *sizes.tcl` *from *report_good.json*do not edit." [lindex $lines 0]] \
        [llength [area_rows $text]] \
        [llength [lsearch -all $lines "| 12934.6 | 10000 | 20000 |"]] \
        [regexp {misses the target of 10000 um2 by 2934.6 um2 but stays inside the block's 20000 um2 limit} $text] \
        [regexp {The LO path is drawn as four inverter_chain_lo and four pulse_gate cells\.} $text] \
        [regexp {\| routing \| 1 \| 1937\.6 \| 1937\.6 \| 20% of the 8791\.9 um2 of drawn cells and the 896\.3 um2 of the VB diode,} $text]
} -result {1 14 1 1 1 1}

# the drawn lo cells' area per um of gate width against the quad's 4.48
test area-density {the drawn LO cells' area per um of gate width is printed, and one not under the quad's says the diode may be low} -body {
    set results {}
    foreach name {good lo_pulse_dense lo_pulse_sparse lo_chain_sparse} {
        lassign [area_run report_$name] status output
        set text [area_read_doc]
        regexp {The drawn LO cells take (\S+) um2 per um for inverter_chain_lo and (\S+) um2 per um for pulse_gate \(18\.00 and 39\.00 um of gate width} $text -> chain pulse
        lappend results $name $chain $pulse [regexp {at the area per um of gate width of the drawn switch_quad_w20, 4\.48 um2 per um\.} $text] \
            [regexp {so the diode's figure errs on the large side\.} $text] [regexp {so the diode's figure may be low\.} $text]
    }
    return $results
} -result {good 2.99 1.79 1 1 0 lo_pulse_dense 2.99 4.48 1 1 0 lo_pulse_sparse 2.99 4.48 1 0 1 lo_chain_sparse 4.48 1.79 1 0 1}

test area-divider {a VB divider has no diode row, and routing covers the drawn cells alone} -body {
    lassign [area_run report_good -sizes $area_divider] status output
    set text [area_read_doc]
    list $status [llength [area_rows $output]] [regexp {VB diode \|} $output] \
        [regexp {\| routing \| 1 \| 1758\.4 \| 1758\.4 \| 20% of the 8791\.9 um2 of drawn cells, about} $output] \
        [regexp {Every device of the block is drawn} $text] [regexp {um2 per um} $text]
} -result {1 13 0 1 1 0}

test area-mirror {a replica less a mirrored drop prices diode and mirror together and calls both long-gate} -body {
    lassign [area_run report_good -sizes $area_mirror] status output
    set text [area_read_doc]
    list $status [expr {abs([area_total $output] - [area_terms $area_good 2.4]) < 0.06}] \
        [llength [area_rows $output]] \
        [regexp {\| VB diode and mirror \| 1 \| 10\.8 \| 10\.8 \| 2\.4 um of gate width \(vb_wd 1 and vb_wm 1\.4\) at the 4\.48 um2 per um} $output] \
        [regexp {The VB diode and mirror are the two devices that are not drawn yet\. Both are estimated} $text] \
        [regexp {Both are long-gate devices at vb_ld of 0\.7 um, however, and that price is taken at the 0\.13 um gate length of the switch, so their figure errs on the small side\.} $text] \
        [regexp {errs on the large side|may be low} $text]
} -result {1 1 14 1 1 1 0}

test area-diode-length {a diode longer than the switch's gate is called long-gate, one at its length is not} -body {
    lmap sizes [list $area_long_diode $area_short_diode] {
        lassign [area_run report_good -sizes $sizes] status output
        set text [area_read_doc]
        list $status [regexp {It is a long-gate device at vb_ld of 8 um, however, .* so its figure errs on the small side\.} $text] \
            [regexp {so the diode's figure errs on the large side\.} $text]
    }
} -result {{1 1 0} {1 0 1}}

# inputs that must fail, with no report written
test area-missing-cell {a missing pulse_gate area fails and names its figure, and two missing areas are both named} -body {
    lassign [area_run report_missing_cell] status output
    lassign [area_run report_missing_two] status_two output_two
    list $status [area_reasons $output] $status_two [area_reasons $output_two] [file exists $area_doc]
} -match glob -result {2 {{*report_missing_cell.json has no figure pulse_gate.area_um2}} 2 {{*report_missing_two.json has no figure inverter_chain_lo.area_um2} {*report_missing_two.json has no figure rppd_array_vb.area_um2}} 0}

test area-garbled {an area that is no positive number fails and names its figure} -body {
    lmap name {garbled zero negative null text} {
        lassign [area_run report_$name] status output
        list $name $status [llength [lsearch -all [area_reasons $output] "*inverter_chain_lo.area_um2 is '*', not a positive number"]] \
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
        broken [list -sizes $area_broken] \
        garbled [list -sizes $area_garbled] \
        no_taper [list -sizes $area_no_taper] \
        form [list -sizes $area_form] \
        no_mirror [list -sizes $area_no_mirror] \
        no_length [list -sizes $area_no_length] \
        garbled_mirror [list -sizes $area_garbled_mirror] \
        library [list -library [file join $area_cases library_nokit.tcl]]] {
        lassign [area_run report_good {*}$options] status output
        lappend results $name $status [file exists $area_doc]
    }
    return $results
} -result {missing 2 0 broken 2 0 garbled 2 0 no_taper 2 0 form 2 0 no_mirror 2 0 no_length 2 0 garbled_mirror 2 0 library 2 0}

test area-sizes-reasons {the sizes failures say what is wrong} -body {
    lmap {name pattern} {
        sizes_broken.tcl "cannot read sizes *sizes_broken.tcl: *"
        sizes_garbled.tcl "sizes *sizes_garbled.tcl: sizes::vb_wd is '2OO', not a positive number"
        sizes_no_taper.tcl "sizes *sizes_no_taper.tcl has no sizes::lo_taper"
        sizes_form.tcl "sizes *sizes_form.tcl: sizes::vb_form is '5', not 1, 2, 3 or 4"
        sizes_no_mirror.tcl "sizes *sizes_no_mirror.tcl has no sizes::vb_wm"
        sizes_no_length.tcl "sizes *sizes_no_length.tcl has no sizes::vb_ld"
        sizes_garbled_mirror.tcl "sizes *sizes_garbled_mirror.tcl: sizes::vb_wm is '1,4', not a positive number"
    } {
        lassign [area_run report_good -sizes [file join $area_scratch $name]] status output
        string match $pattern [lindex [area_reasons $output] 0]
    }
} -result {1 1 1 1 1 1 1}

file delete -force $area_scratch
