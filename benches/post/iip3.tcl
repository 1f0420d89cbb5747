source [file join [file dirname [info script]] mixer.tcl]

proc worse_intercept {parsed path} {
    mixer::worse [mixer::intercepts $parsed $path]
}

mixer::report iip3_dbm worse_intercept
