# a victim wire 2 um beside a shielded 50 um LO route, both on Metal2
source [file join $root cells build.tcl]
shelf::lo_shield name victim_shielded points {0 0 50 0}
shelf::rect metal2 0 2.25 50 2.75
shelf::pin VICTIM metal2 0 2.25 0.5 2.75 3
