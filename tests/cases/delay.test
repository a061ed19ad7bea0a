source [file join [file dirname [file normalize [info script]]] waves.tcl]

set period 3.90625e-9

# output rises 300 ps and falls 250 ps after the input, with the same edges
proc delayed_pair {} {
    global period
    lassign [clock_wave [lrepeat 12 $period] 0.5] t_in v_in
    set duty [expr {(0.5 * $period - 50e-12) / $period}]
    lassign [clock_wave [lrepeat 12 $period] $duty 100e-12 1.3e-9] t_out v_out
    set t [lsort -real -unique [concat $t_in $t_out]]
    set input [lmap time $t {interpolate $t_in $v_in $time}]
    set output [lmap time $t {interpolate $t_out $v_out $time}]
    return [list $t $input $output]
}

proc interpolate {ts vs time} {
    if {$time >= [lindex $ts end]} {
        return [lindex $vs end]
    }
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set t1 [lindex $ts $i]
        if {$t1 >= $time} {
            set t0 [lindex $ts [expr {$i - 1}]]
            set v0 [lindex $vs [expr {$i - 1}]]
            set v1 [lindex $vs $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
}

test delay-rise-fall {rise and fall delays are told apart} -body {
    lassign [delayed_pair] t input output
    list [format %.1f [expr {1e12 * [measure::edge_delay $t $input $output 0.9 rise 0.0]}]] \
        [format %.1f [expr {1e12 * [measure::edge_delay $t $input $output 0.9 fall 0.0]}]]
} -result {300.0 250.0}

test delay-order {input and output swapped give no positive delay of 300 ps} -body {
    lassign [delayed_pair] t input output
    format %.1f [expr {1e12 * [measure::edge_delay $t $output $input 0.9 rise 2e-9]}]
} -result 3606.2

test delay-from {edges before from are left out} -body {
    global period
    lassign [clock_wave [lrepeat 12 $period] 0.5] t_in v_in
    set second [expr {1e-9 + 6 * $period}]
    lassign [clock_wave [lrepeat 6 $period] 0.5 100e-12 1.3e-9] t1 v1
    lassign [clock_wave [lrepeat 6 $period] 0.5 100e-12 [expr {$second + 500e-12}]] t2 v2
    set t_out [concat [lrange $t1 0 end-1] [lrange $t2 1 end]]
    set v_out [concat [lrange $v1 0 end-1] [lrange $v2 1 end]]
    set t [lsort -real -unique [concat $t_in $t_out]]
    set input [lmap time $t {interpolate $t_in $v_in $time}]
    set output [lmap time $t {interpolate $t_out $v_out $time}]
    list [format %.1f [expr {1e12 * [measure::edge_delay $t $input $output 0.9 rise $second]}]] \
        [format %.1f [expr {1e12 * [measure::edge_delay $t $input $output 0.9 rise 0.0]}]]
} -result {500.0 400.0}

test delay-too-few {fewer than three output edges fail} -body {
    lassign [delayed_pair] t input output
    error_of {measure::edge_delay $t $input $output 0.9 rise 40e-9}
} -match glob -result {measure: * rise edges of the output*}

test delay-garbled {an output shorter than the time axis fails} -body {
    lassign [delayed_pair] t input output
    error_of {measure::edge_delay $t $input [lrange $output 1 end] 0.9 rise 0.0}
} -match glob -result {measure: *}

cleanupTests
