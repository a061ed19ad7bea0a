source [file join [file dirname [file normalize [info script]]] waves.tcl]

test mean-ramp {interpolated ends on a ramp} -body {
    list [format %.6f [measure::mean_between {0 1 2} {0 1 2} 0.5 1.5]] \
        [format %.6f [measure::mean_between {0 1 2} {0 1 2} 0.2 0.4]]
} -result {1.000000 0.300000}

test mean-whole {the whole record} -body {
    format %.6f [measure::mean_between {0 1 3} {0 2 2} 0 3]
} -result 1.666667

test mean-sign {a supply current read as negative keeps its sign} -body {
    set t {0 1e-9 2e-9 3e-9}
    set current {-2e-3 -2e-3 -2e-3 -2e-3}
    set drawn [lmap value $current {expr {-$value}}]
    list [format %.3e [measure::mean_between $t $current 0.5e-9 2.5e-9]] \
        [format %.3e [measure::mean_between $t $drawn 0.5e-9 2.5e-9]]
} -result {-2.000e-03 2.000e-03}

test mean-order {t1 must be before t2} -body {
    error_of {measure::mean_between {0 1 2} {0 1 2} 1.5 0.5}
} -match glob -result {measure: *}

test mean-outside {a window beyond the record is an error} -body {
    join [list [error_of {measure::mean_between {0 1 2} {0 1 2} 0.5 2.5}] \
        [error_of {measure::mean_between {0 1 2} {0 1 2} -0.5 1.5}]] " | "
} -match glob -result {measure: *outside* | measure: *outside*}

cleanupTests
