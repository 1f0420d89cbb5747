test once-runs-once {a script runs on the first call for its name and its result comes back on every call} -body {
    set ::once_count 0
    list [once once_good {incr ::once_count; expr {6 * 7}}] [once once_good {incr ::once_count; expr {6 * 7}}] $::once_count
} -result {42 42 1}

test once-error-again {a script that fails gives the same error on every call without running again} -body {
    set ::once_count 0
    set messages {}
    foreach call {1 2} {
        catch {once once_bad {incr ::once_count; error "no record at nokit"}} message
        lappend messages $message
    }
    list $messages $::once_count
} -result {{{no record at nokit} {no record at nokit}} 1}

test once-names-apart {two names keep their own results} -body {
    list [once once_first {string cat first}] [once once_second {string cat second}] [once once_first {string cat again}]
} -result {first second first}

test once-return {a script that returns its result gives that result} -body {
    once once_return {return 5}
} -result 5
