source [file join [file dirname [file normalize [info script]]] waves.tcl]

foreach {mode values expected} {
    max {1.0 3.0 2.0} 3.0
    min {1.0 3.0 2.0} 1.0
    farthest:50 {45.0 57.0} 57.0
    farthest:50 {44.0 55.0} 44.0
    farthest:0 {-5.0 3.0} -5.0
} {
    test worst-$mode-forward "worst $mode of $values" -body {
        measure::worst $mode $values
    } -result $expected
    test worst-$mode-reverse "worst $mode of [lreverse $values]" -body {
        measure::worst $mode [lreverse $values]
    } -result $expected
}

test worst-empty {an empty list is an error} -body {
    error_of {measure::worst max {}}
} -match glob -result {measure: *empty*}

test worst-unknown {an unknown mode is an error} -body {
    error_of {measure::worst median {1 2}}
} -match glob -result {measure: worst: unknown mode*}

test worst-bad-centre {farthest needs a numeric centre} -body {
    error_of {measure::worst farthest:x {1 2}}
} -match glob -result {measure: *}

set vcs {0.2 0.5 0.8 1.1 1.4}

test vc-rising {VC on a rising curve} -body {
    format %.6f [measure::vc_for_frequency $vcs {200 230 256 280 300} 243]
} -result 0.650000

test vc-falling {VC on a falling curve} -body {
    format %.6f [measure::vc_for_frequency $vcs {300 280 256 230 200} 268]
} -result 0.650000

test vc-ends {the ends of the curve are inside it} -body {
    list [measure::vc_for_frequency $vcs {200 230 256 280 300} 200] \
        [measure::vc_for_frequency $vcs {300 280 256 230 200} 200]
} -result {0.2 1.4}

test vc-not-monotonic {a curve that turns back is an error} -body {
    error_of {measure::vc_for_frequency $vcs {200 230 220 280 300} 250}
} -match glob -result {measure: *not monotonic*}

test vc-flat {a flat step is not monotonic} -body {
    error_of {measure::vc_for_frequency $vcs {200 230 230 280 300} 250}
} -match glob -result {measure: *not monotonic*}

test vc-outside {a target beyond the curve is an error} -body {
    join [list [error_of {measure::vc_for_frequency $vcs {200 230 256 280 300} 310}] \
        [error_of {measure::vc_for_frequency $vcs {300 280 256 230 200} 190}]] " | "
} -match glob -result {measure: *outside* | measure: *outside*}

proc band_result {choice} {
    dict with choice {
        return [list $band $f_low_mhz $f_high_mhz $margin_mhz [format %.3f $margin_pct] $covered]
    }
}

test band-covering {the band with most margin at its nearer edge} -body {
    band_result [measure::choose_band {0 {320 450} 1 {270 380} 2 {210 300} 3 {180 250}} 218 294]
} -result {2 210 300 6 2.041 1}

test band-reversed-ends {either end may be the higher frequency} -body {
    band_result [measure::choose_band {0 {450 320} 1 {380 270} 2 {300 210} 3 {250 180}} 218 294]
} -result {2 210 300 6 2.041 1}

test band-none {no band covers, the nearest is still chosen} -body {
    band_result [measure::choose_band {0 {230 320} 1 {200 290}} 218 294]
} -result {1 200 290 -4 -1.361 0}

# 7 MHz against 6.5 MHz, but 2.38% against 2.98% of the nearer edge
test band-relative {the margin is taken relative to the edge, not in MHz} -body {
    list [dict get [measure::choose_band {0 {200 301} 1 {211.5 304}} 218 294] band] \
        [dict get [measure::choose_band {1 {211.5 304} 0 {200 301}} 218 294] band]
} -result {1 1}

test band-tie {a tie goes to the lower band} -body {
    dict get [measure::choose_band {1 {208 302} 0 {210 302}} 218 294] band
} -result 0

test band-exact {a margin of zero still covers} -body {
    dict get [measure::choose_band {0 {218 294}} 218 294] covered
} -result 1

cleanupTests
