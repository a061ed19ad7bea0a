package provide tileclock_trim 1.0

namespace eval trim {
    variable window {218.0 294.0}
    variable measure_from 50e-9
    variable stop 100e-9
    variable enable_edge 1.05e-9
    variable step 25p
    variable probes {}
    # the supply and the ring's two well nodes inside tileclock_analog, for benches that record the well bias
    variable well_probes {vdd xanalog.xring.vnw xanalog.xring.vpw}
}

# ring and D2S as in the macro, with the CLK buffer idle; RING_EN rises at 1 ns through a kit buffer.
# An inverter and 10 fF stand in for the sequencer's clock pins unless the caller adds the sequencer.
proc trim::core {{sequencer_load 1}} {
    set vdd [spice::vdd]
    set lines [list \
        [spice::include ip/tileclock_analog.spice] \
        [spice::load tileclock_d2s] \
        [spice::load tileclock_buf] \
        "Vsupply vsupply 0 $vdd" \
        "Rsupply vsupply vdd 1" \
        "Vvc vc_source 0 0.8" \
        "Rvc vc_source vc 10k" \
        "Vband0 band0_source 0 0" \
        "Rband0 band0_source band0 1k" \
        "Vband1 band1_source 0 0" \
        "Rband1 band1_source band1 1k" \
        "Venable enable 0 pulse(0 $vdd 1n 100p 100p 1 2)" \
        "Xenable enable 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2" \
        "Xanalog vc band0 band1 ring_en clk 0 clk_out vdd 0 tileclock_analog"]
    if {$sequencer_load} {
        lappend lines "Xload clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2" "Cload clk 0 10f"
    }
    return [join $lines \n]
}

# one wake from RING_EN for each {band vc}; returns a dict per point with f_mhz and settle_ns
proc trim::sweep {name points} {
    variable stop
    set stops [lrepeat [llength $points] $stop]
    set result [trim::wakes $name $points $stops]

    # slow points (the 1.62 V corners in the high bands) run again for 12 periods after the measure window opens
    variable measure_from
    set again {}
    set again_stops {}
    set where {}
    for {set i 0} {$i < [llength $points]} {incr i} {
        set outcome [lindex $result $i]
        if {[dict exists $outcome estimate_mhz]} {
            lappend again [lindex $points $i]
            lappend again_stops [expr {min(800e-9, $measure_from + 12e-6 / [dict get $outcome estimate_mhz])}]
            lappend where $i
        }
    }
    if {[llength $again] > 0} {
        foreach position $where outcome [trim::wakes ${name}_long $again $again_stops] {
            lset result $position $outcome
        }
    }

    foreach point $points outcome $result {
        if {![dict exists $outcome f_mhz]} {
            lassign $point band vc
            error "trim: no oscillation at band $band, VC $vc: [dict get $outcome error]"
        }
    }
    return $result
}

# one ngspice run for a list of wakes, each with its own stop time
proc trim::wakes {name points stops} {
    variable measure_from
    variable enable_edge
    variable step
    set vdd [spice::vdd]
    variable probes
    set vectors [list v(clk) {*}[lmap node $probes {string cat v( $node )}]]
    set lines [list [trim::core] .control set\ wr_singlescale set\ wr_vecnames "save clk $probes"]
    set index 0
    foreach point $points stop $stops {
        lassign $point band vc
        lappend lines "alter vband0 = [expr {($band & 1) ? $vdd : 0}]"
        lappend lines "alter vband1 = [expr {($band & 2) ? $vdd : 0}]"
        lappend lines "alter vvc = $vc"
        lappend lines "tran $step $stop 0 $step"
        lappend lines "wrdata ${name}_$index.txt [join $vectors]"
        lappend lines "destroy all"
        incr index
    }
    lappend lines .endc
    spice::run $name [join $lines \n]

    set result {}
    set threshold [expr {$vdd / 2.0}]
    for {set i 0} {$i < $index} {incr i} {
        set wave [measure::read_wrdata [spice::data ${name}_$i.txt]]
        set time [dict get $wave time]
        set clk [dict get $wave v(clk)]
        set rises [measure::crossings $time $clk $threshold rise]
        set late [llength [measure::rises_after $time $clk $threshold $measure_from]]
        if {$late < 4 || [llength $rises] < 10} {
            # too few periods for the frequency and the settling: estimate from what is there
            if {[llength $rises] >= 2} {
                set span [expr {[lindex $rises end] - [lindex $rises 0]}]
                set estimate [expr {1e-6 * ([llength $rises] - 1) / $span}]
            } else {
                set estimate 10.0
            }
            lappend result [dict create estimate_mhz $estimate \
                error "[llength $rises] rising edges of clk in [expr {[lindex $stops $i] * 1e9}] ns"]
            continue
        }
        set point [dict create f_mhz [measure::frequency_mhz $time $clk $threshold $measure_from]]
        # probed nodes averaged over the frequency window
        foreach node $probes {
            dict set point probes $node [measure::mean_between $time [dict get $wave v($node)] $measure_from [lindex $time end]]
        }
        if {[catch {measure::settle_ns $time $clk $threshold $enable_edge} settle]} {
            dict set point settle_error $settle
        } else {
            dict set point settle_ns $settle
        }
        lappend result $point
    }
    return $result
}

proc trim::frequencies {points} {
    set result {}
    foreach point $points {
        lappend result [dict get $point f_mhz]
    }
    return $result
}

# four bands at both ends of VC; picks the band that covers the window with most margin
proc trim::search {} {
    variable window
    set points {}
    foreach band {0 1 2 3} {
        lappend points [list $band 0.2] [list $band 1.4]
    }
    variable outcomes [trim::sweep trim $points]
    set freqs [trim::frequencies $outcomes]
    set table [dict create]
    foreach band {0 1 2 3} {
        set low [lindex $freqs [expr {2 * $band}]]
        set high [lindex $freqs [expr {2 * $band + 1}]]
        dict set table $band [list $low $high]
        spice::note [format "band %d: %.2f MHz at VC 0.2 V, %.2f MHz at VC 1.4 V" $band $low $high]
    }
    foreach band {1 2 3} {
        set previous [dict get $table [expr {$band - 1}]]
        set this [dict get $table $band]
        spice::note [format "step band %d to %d: %.2f MHz at VC 0.2 V, %.2f MHz at VC 1.4 V" \
            [expr {$band - 1}] $band \
            [expr {[lindex $previous 0] - [lindex $this 0]}] [expr {[lindex $previous 1] - [lindex $this 1]}]]
    }
    set choice [measure::choose_band $table {*}$window]
    spice::note [format "chosen band %d: %.2f to %.2f MHz, coverage margin %.2f MHz" \
        [dict get $choice band] [dict get $choice f_low_mhz] [dict get $choice f_high_mhz] \
        [dict get $choice margin_mhz]]
    dict set choice table $table
    return $choice
}

# VC for each target frequency in the chosen band: a coarse curve, then one secant step
proc trim::vc_for {choice targets} {
    set band [dict get $choice band]
    lassign [dict get $choice table $band] f_low_end f_high_end
    set vcs {0.2 0.5 0.8 1.1 1.4}
    set inner [trim::frequencies [trim::sweep curve [list [list $band 0.5] [list $band 0.8] [list $band 1.1]]]]
    set freqs [list $f_low_end {*}$inner $f_high_end]
    spice::note "band $band curve: VC $vcs -> MHz $freqs"
    variable curve [list $vcs $freqs]

    set guesses {}
    set lowest [tcl::mathfunc::min {*}$freqs]
    set highest [tcl::mathfunc::max {*}$freqs]
    foreach target $targets {
        if {$target < $lowest || $target > $highest} {
            # out of the band's reach: run at the nearer end, so the figure shows the miss
            set end [expr {abs($target - $lowest) < abs($target - $highest) ? $lowest : $highest}]
            set vc [lindex $vcs [lsearch -exact $freqs $end]]
            spice::note [format "target %.1f MHz is outside band %d (%.2f to %.2f MHz): VC held at %.1f V" \
                $target $band $lowest $highest $vc]
            lappend guesses $vc
        } else {
            lappend guesses [measure::vc_for_frequency $vcs $freqs $target]
        }
    }
    set points {}
    foreach vc $guesses {
        lappend points [list $band $vc]
    }
    set checks [trim::frequencies [trim::sweep refine $points]]

    set result {}
    foreach target $targets vc $guesses f $checks {
        # secant on the local slope of the coarse curve
        set slope [trim::slope $vcs $freqs $vc]
        set better [expr {$vc + ($target - $f) / $slope}]
        set better [expr {min(1.4, max(0.2, $better))}]
        spice::note [format "target %.1f MHz: VC %.4f gave %.3f MHz, next VC %.4f" $target $vc $f $better]
        lappend result $better
    }
    return $result
}

proc trim::slope {vcs freqs vc} {
    for {set i 0} {$i < [llength $vcs] - 1} {incr i} {
        if {$vc <= [lindex $vcs [expr {$i + 1}]] || $i == [llength $vcs] - 2} {
            return [expr {([lindex $freqs [expr {$i + 1}]] - [lindex $freqs $i]) /
                          ([lindex $vcs [expr {$i + 1}]] - [lindex $vcs $i])}]
        }
    }
}
