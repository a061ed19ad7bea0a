source [file join [file dirname [file normalize [info script]]] waves.tcl]

set period 3.90625e-9
set vdd 1.8

test pulses-list {start, width and peak of each pulse} -body {
    lassign [pulse_wave {{2e-9 1.95e-9 1.8} {6e-9 1.95e-9 1.4}}] t v
    set result {}
    foreach pulse [measure::pulses $t $v 0.9] {
        lassign $pulse start width peak
        lappend result [format "%.4f %.4f %.2f" [expr {$start * 1e9}] [expr {$width * 1e9}] $peak]
    }
    set result
} -result {{2.0500 1.9500 1.80} {6.0643 1.9214 1.40}}

test pulses-record-ends {pulses cut by the start or end of the record are left out} -body {
    list [llength [measure::pulses {0 1e-9 2e-9 3e-9} {1.8 1.8 0 0} 0.9]] \
        [llength [measure::pulses {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} 0.9]]
} -result {0 0}

test runts-short-and-low {one short pulse and one low pulse among whole ones} -body {
    lassign [pulse_wave {
        {2e-9 1.95e-9 1.8} {6e-9 1.95e-9 1.8} {10e-9 0.5e-9 1.8}
        {14e-9 1.95e-9 1.4} {18e-9 1.95e-9 1.8}}] t v
    set pulses [measure::pulses $t $v 0.9]
    list [llength $pulses] [measure::runts $pulses $period $vdd]
} -result {5 2}

test runts-none {whole pulses are no runts} -body {
    lassign [clock_wave [lrepeat 8 $period] 0.5] t v
    measure::runts [measure::pulses $t $v 0.9] $period $vdd
} -result 0

test runts-limits {width 0.4 of the period and peak 0.9 vdd pass} -body {
    set width [expr {0.4 * $period}]
    measure::runts [list [list 0 $width 1.62] [list 0 [expr {$width * 0.99}] 1.8] [list 0 $width 1.6]] $period $vdd
} -result 2

test bumps-glitch {a glitch below the threshold is a bump, not a pulse} -body {
    lassign [pulse_wave {{2e-9 1.95e-9 1.8} {6e-9 0.5e-9 0.4} {10e-9 1.95e-9 1.8}}] t v
    list [llength [measure::pulses $t $v 0.9]] [measure::bumps $t $v $vdd 0.9]
} -result {2 1}

test bumps-edges {an excursion at the start or still under way at the end is not counted} -body {
    set t {0 1e-9 2e-9 3e-9 4e-9}
    set v {0.4 0.0 0.0 0.4 0.4}
    measure::bumps $t $v $vdd 0.9
} -result 0

test bumps-between-pulses {a dip between pulses that stays above 0.1 vdd is no bump} -body {
    set t {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
    set v {0.0 1.8 0.5 1.8 0.0 0.0 0.0}
    list [measure::bumps $t $v $vdd 0.9] [llength [measure::pulses $t $v 0.9]]
} -result {0 2}

cleanupTests
