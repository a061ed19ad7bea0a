package provide tileclock_model 1.0

namespace eval model {
    variable root [pwd]
    variable kit_verilog sky130A/libs.ref/sky130_fd_sc_hd/verilog
    variable grid {0.2 0.4 0.6 0.8 1.0 1.2 1.4}
    # the supply slope and the wake come from this VC, which the grid holds
    variable slope_vc 0.8
    variable slope_step 0.09
}

proc model::sources {} {
    variable root
    variable kit_verilog
    set kit [file join [spice::env PDK_ROOT] $kit_verilog]
    return [list [file join $root model tileclock_model.sv] [file join $root rtl tileclock_seq.sv] \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
}

# the kit's functional cell models without power pins; UNIT_DELAY is left empty, so the latches switch in zero time
proc model::iverilog_flags {} {
    return {-g2012 -DFUNCTIONAL -DUNIT_DELAY=}
}

# Runs a script with SIGNOFF_VDD set to another supply. spice::vdd reads the variable each time,
# and trim::core and trim::wakes take the supply, the band pins, the enable and the threshold from it.
proc model::at_supply {vdd script} {
    set saved $::env(SIGNOFF_VDD)
    set ::env(SIGNOFF_VDD) $vdd
    try {
        uplevel 1 $script
    } finally {
        set ::env(SIGNOFF_VDD) $saved
    }
}

# the ring_en crossing, and every clk rise after it counted from there, from a wave of trim::wakes (ns)
proc model::rises {file} {
    set vdd [spice::vdd]
    set threshold [expr {$vdd / 2.0}]
    set wave [measure::read_wrdata [spice::data $file]]
    set time [dict get $wave time]
    set enable [measure::crossings $time [dict get $wave v(ring_en)] $threshold rise]
    if {[llength $enable] != 1} {
        error "model: $file has [llength $enable] rising edges of ring_en, 1 was expected"
    }
    set enable [lindex $enable 0]
    set rises [measure::rises_after $time [dict get $wave v(clk)] $threshold $enable]
    if {[llength $rises] < 10} {
        error "model: $file has [llength $rises] rising edges of clk after ring_en, at least 10 are needed"
    }
    return [list [expr {$enable * 1e9}] [lmap rise $rises {expr {($rise - $enable) * 1e9}}]]
}

# The period error from the second edge on is A exp(-t / tau), t from that edge. It crosses 2% at
# settle_ns, and tau makes its area, the time that the edges gain or lose, equal to the
# transistors' over the record. Of the two values of tau the smaller is taken. An area too small
# for any tau gets the least one, tau = settle_ns less the time of the second edge. Returns A in %
# and tau in ns.
proc model::settling {rises final settle} {
    set second [lindex $rises 1]
    set area [expr {[lindex $rises end] - $second - ([llength $rises] - 2) * $final}]
    set span [expr {$settle - $second}]
    if {$span <= 0 || $area == 0} {
        return [list 0.0 1.0]
    }
    set target [expr {abs($area)}]
    set tau $span
    if {$target > 0.02 * $span * exp(1.0)} {
        # 0.02 tau exp(span / tau) falls from infinity to its least value at tau = span
        set low [expr {$span / 100.0}]
        set high $span
        for {set i 0} {$i < 60} {incr i} {
            set tau [expr {($low + $high) / 2.0}]
            if {0.02 * $tau * exp($span / $tau) > $target} {
                set low $tau
            } else {
                set high $tau
            }
        }
    }
    set start [expr {($area < 0 ? -2.0 : 2.0) * exp($span / $tau)}]
    if {abs($start) >= 90.0} {
        error "model: the settling law starts at $start% of the period (tau $tau ns)"
    }
    return [list $start $tau]
}

# the grid, the supply slope and the wake at the current corner, written to path
proc model::build_table {path {bands {0 1 2 3}}} {
    variable grid
    variable slope_vc
    variable slope_step
    set vdd [spice::vdd]
    set saved_probes $trim::probes
    set trim::probes ring_en

    try {
        # frequency grid at the corner supply
        set points {}
        foreach band $bands {
            foreach vc $grid {
                lappend points [list $band $vc]
            }
        }
        set outcomes [trim::sweep model_grid $points]
        set mhz [dict create]
        foreach point $points outcome $outcomes {
            dict set mhz {*}$point [dict get $outcome f_mhz]
        }

        # band choice from the ends of VC
        if {[llength $bands] == 1} {
            set choice [lindex $bands 0]
        } else {
            set ends [dict create]
            foreach band $bands {
                dict set ends $band [list [dict get $mhz $band [lindex $grid 0]] [dict get $mhz $band [lindex $grid end]]]
            }
            set choice [dict get [measure::choose_band $ends {*}$trim::window] band]
        }

        # wake of the chosen band; trim::wakes counts the settling from the enable source, the table from ring_en
        set index [lsearch -exact $points [list $choice $slope_vc]]
        set outcome [lindex $outcomes $index]
        if {![dict exists $outcome settle_ns]} {
            error "model: no settling time at band $choice, VC $slope_vc: [dict get $outcome settle_error]"
        }
        lassign [model::rises model_grid_$index.txt] enable rises
        lassign $rises wake second
        set settle [expr {[dict get $outcome settle_ns] + $trim::enable_edge * 1e9 - $enable}]
        set final [expr {1e3 / [dict get $outcome f_mhz]}]
        set first_error [expr {100.0 * ($second - $wake - $final) / $final}]
        lassign [model::settling $rises $final $settle] second_error tau

        # Supply slope of the chosen band, one run for each supply, given to every band. The bands
        # differed by less than 5% in slope at tt, and a run of every band costs 30 to 50 s more.
        set supplies [list [expr {$vdd - $slope_step}] [expr {$vdd + $slope_step}]]
        set ends {}
        foreach supply $supplies suffix {low high} {
            model::at_supply $supply {
                lappend ends [trim::frequencies [trim::sweep model_vdd_$suffix [list [list $choice $slope_vc]]]]
            }
        }
        lassign $ends low high
        set slope [expr {($high - $low) / (2.0 * $slope_step) / [dict get $mhz $choice $slope_vc]}]
    } finally {
        set trim::probes $saved_probes
    }

    # table file
    set out [open $path w]
    puts $out "# written by scripts/model.tcl (model::build_table) from ngspice runs of ring and D2S"
    puts $out "corner $::env(SIGNOFF_CORNER)"
    puts $out "vdd $vdd"
    puts $out [format "# wake of band %d at VC %.1f V" $choice $slope_vc]
    puts $out [format "wake_ns %.4f" $wake]
    puts $out [format "settle_ns %.4f" $settle]
    puts $out [format "first_error_pct %.3f" $first_error]
    puts $out [format "second_error_pct %.3f" $second_error]
    puts $out [format "settle_tau_ns %.4f" $tau]
    foreach band $bands {
        foreach vc $grid {
            puts $out [format "f %d %.2f %.4f" $band $vc [dict get $mhz $band $vc]]
        }
    }
    puts $out [format "# slope of band %d from VDD %.3f and %.3f V at VC %.1f V, given to every band" \
        $choice {*}$supplies $slope_vc]
    foreach band $bands {
        puts $out [format "slope %d %.5f" $band $slope]
    }
    close $out

    return [dict create choice $choice mhz $mhz slope $slope wake_ns $wake settle_ns $settle \
        first_error_pct $first_error second_error_pct $second_error settle_tau_ns $tau]
}
