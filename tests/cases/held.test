source [file join [file dirname [file normalize [info script]]] waves.tcl]

test last-above-pulses {the end of the last pulse, not of the first} -body {
    lassign [pulse_wave {{2e-9 1.95e-9 1.8} {6e-9 1.95e-9 1.8}}] t v
    format %.2f [expr {[measure::last_above $t $v 0.18] * 1e9}]
} -result 7.95

test last-above-level {a level over every sample gives no time} -body {
    lassign [pulse_wave {{2e-9 1.95e-9 1.8}}] t v
    measure::last_above $t $v 1.9
} -result {}

test last-above-garbled {unequal lengths fail} -body {
    error_of {measure::last_above {0 1e-9 2e-9} {0 1.8} 0.9}
} -match glob -result {*time has 3 samples and the signal 2*}

test nearest-sides {the nearer entry on either side} -body {
    list [measure::nearest {1e-9 4e-9 9e-9} 5e-9] [measure::nearest {1e-9 4e-9 9e-9} 7e-9]
} -result {4e-9 9e-9}

test nearest-orders {the same answers with the entries reversed, the earlier one on a tie} -body {
    list [measure::nearest {9e-9 4e-9 1e-9} 5e-9] [measure::nearest {9e-9 4e-9 1e-9} 7e-9] \
        [measure::nearest {4e-9 1e-9} 2.5e-9] [measure::nearest {1e-9 4e-9} 2.5e-9]
} -result {4e-9 9e-9 1e-9 1e-9}

test nearest-empty {no entries fail} -body {
    error_of {measure::nearest {} 1e-9}
} -match glob -result {*no times*}

test nearest-garbled {a word among the entries fails} -body {
    error_of {measure::nearest {1e-9 late 4e-9} 2e-9}
} -match glob -result {*"late" is not a number*}

test last-row-values {the last sample of each column, without the time} -body {
    set wave [dict create time {0 1e-9 2e-9} v(a) {0.0 0.9 1.8} v(b) {1.8 0.9 0.2}]
    measure::last_row $wave
} -result {v(a) 1.8 v(b) 0.2}

test last-row-file {the last row of a written file} -setup {
    set path [makeFile " time v(x) v(y)\n 0.0 0.1 1.7\n 1e-9 0.2 1.6\n 2e-9 0.3 1.5" last_row.txt]
} -body {
    measure::last_row [measure::read_wrdata $path]
} -cleanup {
    removeFile last_row.txt
} -result {v(x) 0.3 v(y) 1.5}

test last-row-no-time {a wave without its time column fails} -body {
    error_of {measure::last_row [dict create v(a) {0.0 1.8}]}
} -match glob -result {*no time column*}

test last-row-empty {an empty column fails} -body {
    error_of {measure::last_row [dict create time {0 1e-9} v(a) {}]}
} -match glob -result {*column v(a) is empty*}

cleanupTests
