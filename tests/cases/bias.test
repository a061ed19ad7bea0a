source [file join [file dirname [file normalize [info script]]] waves.tcl]

proc well_wave {supply nwell pwell} {
    set t {}
    for {set i 0} {$i < [llength $supply]} {incr i} {
        lappend t [expr {$i * 1e-9}]
    }
    return [dict create time $t v(vdd) $supply v(vnw) $nwell v(vpw) $pwell]
}

test forward-bias-nwell {the n-well's bias below VDD, and its largest sample} -body {
    set wave [well_wave {1.8 1.8 1.8 1.8} {1.40 1.22 1.30 1.35} {0.10 0.20 0.30 0.20}]
    format %.3f [measure::forward_bias $wave v(vdd) v(vnw) v(vpw)]
} -result 0.580

test forward-bias-pwell {the p-well above VSS when it is the larger} -body {
    set wave [well_wave {1.8 1.8 1.8 1.8} {1.40 1.40 1.40 1.40} {0.10 0.61 0.30 0.20}]
    format %.3f [measure::forward_bias $wave v(vdd) v(vnw) v(vpw)]
} -result 0.610

test forward-bias-supply {a supply step counts, not only the well} -body {
    set wave [well_wave {1.62 1.62 1.98 1.98} {1.30 1.30 1.30 1.60} {0.0 0.0 0.0 0.0}]
    format %.3f [measure::forward_bias $wave v(vdd) v(vnw) v(vpw)]
} -result 0.680

test forward-bias-orders {the same answer with the samples reversed and the wells swapped} -body {
    set supply {1.8 1.8 1.8 1.8}
    set nwell {1.35 1.25 1.40 1.50}
    set pwell {0.10 0.20 0.52 0.30}
    set forward [measure::forward_bias [well_wave $supply $nwell $pwell] v(vdd) v(vnw) v(vpw)]
    set backward [measure::forward_bias [well_wave $supply [lreverse $nwell] [lreverse $pwell]] v(vdd) v(vnw) v(vpw)]
    set swapped [measure::forward_bias [well_wave $supply [lmap p $pwell {expr {1.8 - $p}}] \
        [lmap n $nwell {expr {1.8 - $n}}]] v(vdd) v(vnw) v(vpw)]
    list [format %.3f $forward] [format %.3f $backward] [format %.3f $swapped]
} -result {0.550 0.550 0.550}

test forward-bias-reverse {wells biased in reverse give a negative figure} -body {
    set wave [well_wave {1.8 1.8} {1.9 1.85} {-0.1 -0.2}]
    format %.3f [measure::forward_bias $wave v(vdd) v(vnw) v(vpw)]
} -result -0.050

test forward-bias-missing {a wave without a well column fails} -body {
    set wave [dict create time {0 1e-9} v(vdd) {1.8 1.8} v(vnw) {1.4 1.4}]
    error_of {measure::forward_bias $wave v(vdd) v(vnw) v(vpw)}
} -match glob -result {*no column v(vpw)*}

test forward-bias-short {a well column shorter than the time fails} -body {
    set wave [dict create time {0 1e-9 2e-9} v(vdd) {1.8 1.8 1.8} v(vnw) {1.4 1.4} v(vpw) {0.1 0.1 0.1}]
    error_of {measure::forward_bias $wave v(vdd) v(vnw) v(vpw)}
} -match glob -result {*3 samples and the signal 2*}

test forward-bias-truncated {a truncated wrdata file fails before a figure is taken} -setup {
    set path [makeFile " time v(vdd) v(vnw) v(vpw)\n 0.0 1.8 1.4 0.1\n 1e-9 1.8 1.3\n 2e-9 1.8 1.4 0.1" wells.txt]
} -body {
    error_of {measure::forward_bias [measure::read_wrdata $path] v(vdd) v(vnw) v(vpw)}
} -cleanup {
    removeFile wells.txt
} -match glob -result {*row 2 has 3 fields*}

cleanupTests
