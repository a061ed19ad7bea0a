source [file join [file dirname [file normalize [info script]]] waves.tcl]

test crossings-rise-interpolated {a rise between samples is interpolated} -body {
    measure::crossings {0.0 1e-9 2e-9} {0.0 1.0 1.0} 0.25 rise
} -result 2.5e-10

test crossings-fall-interpolated {a fall between samples is interpolated} -body {
    near [measure::crossings {0.0 1e-9 2e-9} {1.0 1.0 0.2} 0.6 fall] 1.5e-9
} -result 1

test crossings-edges {rise, fall and both on a clock} -body {
    lassign [clock_wave {4e-9 4e-9 4e-9} 0.5] t v
    set rises [measure::crossings $t $v 0.9 rise]
    set falls [measure::crossings $t $v 0.9 fall]
    set both [measure::crossings $t $v 0.9 both]
    list [llength $rises] [llength $falls] [llength $both] \
        [near [lindex $rises 1] 5.05e-9] [near [lindex $falls 0] 3.05e-9] \
        [expr {$both eq [lsort -real $both]}]
} -result {3 3 6 1 1 1}

test crossings-at-threshold {a sample exactly at the threshold counts once} -body {
    set t {0.0 1e-9 2e-9 3e-9 4e-9}
    set v {0.0 0.9 1.8 0.9 0.0}
    list [measure::crossings $t $v 0.9 rise] [measure::crossings $t $v 0.9 fall]
} -result {1e-9 3e-9}

test crossings-touch {touching the threshold from below and leaving gives one rise and one fall} -body {
    set t {0.0 1e-9 2e-9}
    set v {0.0 0.9 0.0}
    list [measure::crossings $t $v 0.9 rise] [measure::crossings $t $v 0.9 fall]
} -result {1e-9 1e-9}

test crossings-negative {a signal below zero crosses a negative threshold} -body {
    lassign [clock_wave {2e-9 2e-9 2e-9} 0.5 100e-12 1e-9 -1.0 0.0] t v
    list [llength [measure::crossings $t $v -0.5 rise]] [llength [measure::crossings $t $v 0.5 rise]]
} -result {3 0}

test crossings-bad-edge {an unknown edge is an error} -body {
    error_of {measure::crossings {0 1} {0 1} 0.5 up}
} -match glob -result {measure: edge must be*}

test crossings-length {time and signal of different lengths} -body {
    error_of {measure::crossings {0 1 2} {0 1} 0.5 rise}
} -match glob -result {measure: *}

cleanupTests
