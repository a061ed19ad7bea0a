source [file join [file dirname [file normalize [info script]]] waves.tcl]

set period 3.90625e-9

# periods of a wake: 4.0 ns is 2.4% above the final value, 3.95 ns 1.1%
set chirp [concat {6e-9 5e-9 4.5e-9 4.2e-9 4.0e-9 3.95e-9} [lrepeat 12 $period]]

test settle-chirp {settled at the end of the last period outside 2%} -body {
    lassign [clock_wave $chirp 0.5] t v
    format %.4f [measure::settle_ns $t $v 0.9 0.0]
} -result 24.7500

test settle-from-t0 {the time counts from t0} -body {
    lassign [clock_wave $chirp 0.5] t v
    format %.4f [measure::settle_ns $t $v 0.9 0.5e-9]
} -result 24.2500

test settle-tolerance {a tighter band also rejects the 3.95 ns period} -body {
    lassign [clock_wave $chirp 0.5] t v
    format %.4f [measure::settle_ns $t $v 0.9 0.0 0.005]
} -result 28.7000

test settle-at-once {no period outside the band gives the first rise} -body {
    lassign [clock_wave [lrepeat 12 $period] 0.5] t v
    format %.4f [measure::settle_ns $t $v 0.9 0.0]
} -result 1.0500

test settle-drifting {a period still moving at the end is not settled} -body {
    set periods [lrepeat 10 $period]
    foreach step {1 2 3 4 5} {
        lappend periods [expr {$period * (1 + 0.05 * $step)}]
    }
    lassign [clock_wave $periods 0.5] t v
    error_of {measure::settle_ns $t $v 0.9 0.0}
} -match glob -result {measure: not settled*}

test settle-too-few {seven periods are too few} -body {
    lassign [clock_wave [lrepeat 8 $period] 0.5] t v
    error_of {measure::settle_ns $t $v 0.9 0.0}
} -match glob -result {measure: 7 periods*}

cleanupTests
