source [file join [file dirname [file normalize [info script]]] waves.tcl]

set period 3.90625e-9

test duty-30 {a 30% clock reads 30, not 70} -body {
    lassign [clock_wave [lrepeat 10 $period] 0.3] t v
    format %.6f [measure::duty_pct $t $v 0.9 0.0]
} -result 30.000000

test duty-inverted {the same clock inverted reads 70} -body {
    lassign [clock_wave [lrepeat 10 $period] 0.3 100e-12 1e-9 1.8 0.0] t v
    format %.4f [measure::duty_pct $t $v 0.9 0.0]
} -result 70.0000

test duty-50 {a 50% clock with unequal edges at mid-swing} -body {
    lassign [clock_wave [lrepeat 10 $period] 0.5 200e-12] t v
    format %.6f [measure::duty_pct $t $v 0.9 0.0]
} -result 50.000000

test duty-from {periods before from are left out} -body {
    set start [expr {1e-9 + 5 * $period}]
    lassign [clock_wave [lrepeat 5 $period] 0.2] t1 v1
    lassign [clock_wave [lrepeat 5 $period] 0.6 100e-12 $start] t2 v2
    set t [concat $t1 [lrange $t2 2 end]]
    set v [concat $v1 [lrange $v2 2 end]]
    list [format %.4f [measure::duty_pct $t $v 0.9 [expr {$start - 0.1e-9}]]] \
        [format %.4f [measure::duty_pct $t $v 0.9 0.0]]
} -result {60.0000 37.7778}

test duty-too-few {one rise gives no duty cycle} -body {
    error_of {measure::duty_pct {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} 0.9 0.0}
} -match glob -result {measure: too few edges*}

cleanupTests
