source [file join [file dirname [info script]] mixer.tcl]
mixer::report cg_db mixer::gain_db
