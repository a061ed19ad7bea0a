source [file join [file dirname [file normalize [info script]]] waves.tcl]

set period 3.90625e-9

test frequency-known {a 3.90625 ns clock is 256 MHz} -body {
    lassign [clock_wave [lrepeat 20 $period] 0.5] t v
    set f [measure::frequency_mhz $t $v 0.9 0.0]
    list [near $f 256.0 1e-9] [format %.6f $f]
} -result {1 256.000000}

test frequency-from {only crossings after from count} -body {
    set periods [concat [lrepeat 5 [expr {2 * $period}]] [lrepeat 10 $period]]
    lassign [clock_wave $periods 0.5] t v
    set from [expr {1e-9 + 5 * 2 * $period}]
    list [format %.6f [measure::frequency_mhz $t $v 0.9 $from]] \
        [expr {[measure::frequency_mhz $t $v 0.9 0.0] < 200.0}]
} -result {256.000000 1}

test frequency-periods {rise-to-rise periods after from} -body {
    lassign [clock_wave [lrepeat 6 $period] 0.3] t v
    set periods [measure::periods $t $v 0.9 0.0]
    list [llength $periods] [near [lindex $periods 0] $period] [near [lindex $periods end] $period]
} -result {5 1 1}

test frequency-periods-after {a rise at exactly from is not after it} -body {
    lassign [clock_wave [lrepeat 6 $period] 0.5] t v
    llength [measure::periods $t $v 0.9 1.05e-9]
} -result 4

test frequency-inverted {an inverted clock has the same frequency} -body {
    lassign [clock_wave [lrepeat 20 $period] 0.3 100e-12 1e-9 1.8 0.0] t v
    format %.6f [measure::frequency_mhz $t $v 0.9 0.0]
} -result 256.000000

test frequency-too-few {two rising crossings give no frequency} -body {
    lassign [clock_wave [list $period $period] 0.5] t v
    error_of {measure::frequency_mhz $t $v 0.9 0.0}
} -match glob -result {measure: 2 rising crossings*}

test frequency-flat {a flat line gives no frequency} -body {
    error_of {measure::frequency_mhz {0 1e-9 2e-9} {0 0 0} 0.9 0.0}
} -match glob -result {measure: *}

cleanupTests
