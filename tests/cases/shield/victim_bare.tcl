# the same route and victim with no shield
source [file join $root cells build.tcl]
load victim_bare
shelf::rect metal2 0 -0.25 50 0.25
shelf::pin LO metal2 0 -0.25 0.5 0.25 1
shelf::rect metal2 0 2.25 50 2.75
shelf::pin VICTIM metal2 0 2.25 0.5 2.75 2
