source [file join [file dirname [file normalize [info script]]] waves.tcl]

# a supply that ramps from 0 to high over ramp, then stays
proc ramp_supply {t ramp high} {
    lmap time $t {expr {$time >= $ramp ? $high : $high * $time / $ramp}}
}

# samples of a wave at a fixed step, so the supply has a value at each one
proc resample {t v step stop} {
    set times {}
    set values {}
    set i 0
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set time [expr {$k * $step}]
        while {$i < [llength $t] - 2 && [lindex $t [expr {$i + 1}]] <= $time} {
            incr i
        }
        set t0 [lindex $t $i]
        set t1 [lindex $t [expr {$i + 1}]]
        set v0 [lindex $v $i]
        set v1 [lindex $v [expr {$i + 1}]]
        lappend times $time
        lappend values [expr {$time >= $t1 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return [list $times $values]
}

test supply-runts-whole {a pulse that follows the supply up through the end of the ramp is whole} -body {
    set t {}
    set v {}
    set supply {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 0.1e-9}]
        set level [expr {$time >= 20e-9 ? 1.8 : 1.8 * $time / 20e-9}]
        lappend t $time
        lappend supply $level
        lappend v [expr {$time >= 15e-9 && $time < 30e-9 ? $level : 0.0}]
    }
    measure::supply_runts $t $v $supply 4e-9 20e-9
} -result 0

test supply-runts-low {a pulse at 60% of the supply after the ramp is a runt} -body {
    lassign [pulse_wave {{25e-9 2e-9 1.08}} 100e-12 40e-9] t v
    lassign [resample $t $v 0.05e-9 40e-9] t v
    measure::supply_runts $t $v [ramp_supply $t 20e-9 1.8] 4e-9 20e-9
} -result 1

test supply-runts-narrow {a narrow whole-height pulse after the ramp is a runt} -body {
    lassign [pulse_wave {{25e-9 0.5e-9 1.8}} 100e-12 40e-9] t v
    lassign [resample $t $v 0.05e-9 40e-9] t v
    measure::supply_runts $t $v [ramp_supply $t 20e-9 1.8] 4e-9 20e-9
} -result 1

test supply-runts-bump {an excursion that never reaches half the supply counts} -body {
    lassign [pulse_wave {{25e-9 1e-9 0.5}} 100e-12 40e-9] t v
    lassign [resample $t $v 0.05e-9 40e-9] t v
    measure::supply_runts $t $v [ramp_supply $t 20e-9 1.8] 4e-9 20e-9
} -result 1

test supply-runts-before {a narrow pulse that ends during the ramp is not judged} -body {
    lassign [pulse_wave {{10e-9 0.5e-9 0.9} {25e-9 2e-9 1.8}} 100e-12 40e-9] t v
    lassign [resample $t $v 0.05e-9 40e-9] t v
    measure::supply_runts $t $v [ramp_supply $t 20e-9 1.8] 4e-9 20e-9
} -result 0

test supply-runts-never-low {a signal that is never low before the end of the ramp fails} -body {
    set t {0 10e-9 20e-9 30e-9}
    error_of {measure::supply_runts $t {1.0 1.0 1.8 1.8} {1.0 1.0 1.8 1.8} 4e-9 20e-9}
} -match glob -result {*never low*}

test supply-runts-no-supply {a sample without supply inside the judged part fails} -body {
    set t {0 10e-9 20e-9 30e-9}
    error_of {measure::supply_runts $t {0 0 0 0} {0.5 1.0 1.8 0} 4e-9 20e-9}
} -match glob -result {*no supply*}

test well-bias-files {the largest bias over the files that hold the wells, and its file} -setup {
    set first [makeFile " time v(vdd) v(xanalog.xring.vnw) v(xanalog.xring.vpw)\n 0 1.8 1.3 0.2\n 1e-9 1.8 1.2 0.3" first.txt]
    set second [makeFile " time v(vdd) v(xtop.xanalog.xring.vnw) v(xtop.xanalog.xring.vpw)\n 0 1.8 1.3 0.62\n 1e-9 1.8 1.4 0.2" second.txt]
    set other [makeFile " time v(clk)\n 0 0\n 1e-9 1.8" other.txt]
} -body {
    lassign [measure::well_bias_files [list $first $second $other]] bias name
    list [format %.3f $bias] $name
} -cleanup {
    removeFile first.txt
    removeFile second.txt
    removeFile other.txt
} -result {0.620 second.txt}

test well-bias-files-none {no file with the wells fails} -setup {
    set other [makeFile " time v(clk)\n 0 0\n 1e-9 1.8" other.txt]
} -body {
    error_of {measure::well_bias_files [list $other]}
} -cleanup {
    removeFile other.txt
} -match glob -result {*none of 1 files*}

test well-bias-files-truncated {a truncated file among them fails} -setup {
    set bad [makeFile " time v(vdd) v(x.xring.vnw) v(x.xring.vpw)\n 0 1.8 1.3 0.2\n 1e-9 1.8" bad.txt]
} -body {
    error_of {measure::well_bias_files [list $bad]}
} -cleanup {
    removeFile bad.txt
} -match glob -result {*row 2 has 2 fields*}

cleanupTests
