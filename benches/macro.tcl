set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]

set vdd [spice::vdd]
set threshold [expr {$vdd / 2.0}]
set en_rise 20e-9
set record 195e-9
set ramp 20e-9

# band and VC for 256 MHz, or the VC that a corner sets (params vc) to run at one end of the band
set choice [trim::search]
set band [dict get $choice band]
set fixed_vc [expr {[info exists env(SIGNOFF_VC)] && $env(SIGNOFF_VC) ne ""}]
if {$fixed_vc} {
    set vc $env(SIGNOFF_VC)
} else {
    set vc [lindex [trim::vc_for $choice 256.0] 0]
}

namespace eval macro {
    variable wells {v(vdd) v(xtop.xanalog.xring.vnw) v(xtop.xanalog.xring.vpw)}
}
set trim::probes $trim::well_probes

# the latch that passes the gate enable to the clock gate (dlxtp, no reset)
proc macro::gate_latch {} {
    return xtop.xseq.[lindex [spice::sequencer_cell dlxtp_1 gate_high] 0]
}

# The whole macro, sequencer included as kit cells, EN through 1 kOhm. It starts either held or
# from a supply ramp.
#
# held: EN has been low for long. The macro has two operating points with EN low, the held one and
# the ring's balanced point with clk_int high, which keeps ring_en = EN | clk_int | copy high and
# which a simulation without noise does not leave. A .nodeset of every node at its value at the end
# of the power-up picks the held one; a few nodes alone were not enough at ff_cold, where the
# operating point fell back to gmin stepping and found the balanced point.
#
# power_up: a discharged chip, every node at 0 V (uic), with VDD, VC and the band pins ramping
# together in 20 ns and EN low. The gate latch and its copy have no reset and power up in either
# state, and no operating point holds the gate latch at 1. The bench brings it up at 1 through 2 fF
# from its storage node to VDD, a wiring asymmetry about the size of the node's own gate load and four
# times the least that did it at every corner tried (doc/failures/macro-power-up-state.md).
proc macro::circuit {band vc enable start} {
    global ramp
    set vdd [spice::vdd]
    set latch [macro::gate_latch]
    set band0 [expr {($band & 1) ? $vdd : 0}]
    set band1 [expr {($band & 2) ? $vdd : 0}]
    set lines [list \
        [spice::include ip/tileclock_analog.spice] \
        [spice::include build/flow/tileclock_seq.spice] \
        [spice::include ip/tileclock.spice] \
        "Rsupply vsupply vdd 1" \
        "Rvc vc_source vc 10k" \
        "Rband0 band0_source band0 1k" \
        "Rband1 band1_source band1 1k" \
        "Ven en_source 0 pwl($enable)" \
        "Ren en_source en 1k" \
        "Xtop vdd 0 vc band1 band0 en clk ready tileclock" \
        "Cclk clk 0 0.5p" \
        "Cready ready 0 50f"]
    switch $start {
        held {
            variable state
            lappend lines "Vsupply vsupply 0 $vdd" "Vvc vc_source 0 $vc" "Vband0 band0_source 0 $band0" \
                "Vband1 band1_source 0 $band1"
            for {set i 0} {$i < [llength $state]} {incr i 20} {
                lappend lines ".nodeset [join [lrange $state $i [expr {$i + 19}]]]"
            }
        }
        power_up {
            lappend lines "Vsupply vsupply 0 pwl(0 0 $ramp $vdd)" "Vvc vc_source 0 pwl(0 0 $ramp $vc)" \
                "Vband0 band0_source 0 pwl(0 0 $ramp $band0)" "Vband1 band1_source 0 pwl(0 0 $ramp $band1)" \
                "Cimbalance $latch.a_560_47# vdd 2f"
        }
        default {
            error "macro: unknown start $start"
        }
    }
    return [join $lines \n]
}

# EN as PWL points: rises at rise, falls (50% point) at fall when given
proc macro::enable {vdd rise {fall {}}} {
    set points [list 0 0 [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] $vdd]
    if {$fall ne ""} {
        lappend points [expr {$fall - 50e-12}] $vdd [expr {$fall + 50e-12}] 0
    }
    return [join $points " "]
}

proc macro::waves {name} {
    set wave [measure::read_wrdata [spice::data $name]]
    foreach key {time v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready)} {
        if {![dict exists $wave $key]} {
            error "macro: $name has no column $key"
        }
    }
    return $wave
}

# runts and glitches on CLK after time from
proc macro::runts {wave period vdd from} {
    set time {}
    set clk {}
    foreach t [dict get $wave time] v [dict get $wave v(clk)] {
        if {$t >= $from} {
            lappend time $t
            lappend clk $v
        }
    }
    set pulses [measure::pulses $time $clk [expr {$vdd / 2.0}]]
    return [expr {[measure::runts $pulses $period $vdd] + [measure::bumps $time $clk $vdd [expr {$vdd / 2.0}]]}]
}

# ring_en, clk_int and CLK must be low when EN rises
proc macro::held {wave at vdd} {
    foreach t [dict get $wave time] en [dict get $wave v(xtop.ring_en)] c [dict get $wave v(xtop.clk_int)] k [dict get $wave v(clk)] {
        if {$t >= $at} {
            if {$en > 0.1 * $vdd || $c > 0.1 * $vdd || $k > 0.1 * $vdd} {
                error "macro: the ring is not held when EN rises at [expr {$at * 1e9}] ns"
            }
            return
        }
    }
    error "macro: no sample at [expr {$at * 1e9}] ns"
}

# transient from time 0; a power-up from a discharged chip takes no operating point
proc macro::tran {start step stop} {
    set line "tran $step $stop 0 $step"
    if {$start eq "power_up"} {
        append line " uic"
    }
    return $line
}

proc macro::save {} {
    variable wells
    return "save clk ready xtop.clk_int xtop.ring_en [regsub -all {v\(([^)]*)\)} $wells {\1}]"
}

# EN held low over the power-up; a second transient saves every node at the end
proc macro::power_deck {band vc stop} {
    variable wells
    set body [macro::circuit $band $vc "0 0 1 0" power_up]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n[macro::save]\n[macro::tran power_up 25p $stop]\n"
    append body "wrdata macro_power.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready) $wells\ndestroy all\n"
    append body "save all\n[macro::tran power_up 100p $stop]\nwrdata macro_state.txt all\n.endc"
    return $body
}

# Power-up with EN low. The gate latch at 1 raises ring_en through its copy, the ring runs, the first
# clk_int rise clears the latch, and ring_en falls with clk_int. Returns the time after which
# ring_en, clk_int and CLK stayed below 10% of VDD, and the CLK pulses over the whole record.
# The kit's nfet_01v8 of W 0.42 um and L 20 um has no solution below about 50 mV of Vds at ss, so
# ngspice cannot start a discharged chip that holds one (doc/failures/bias-ss-zero-supply.md).
proc macro::power_up {band vc} {
    set vdd [spice::vdd]
    foreach stop {80e-9 500e-9} {
        spice::run macro_power [macro::power_deck $band $vc $stop]
        set wave [macro::waves macro_power.txt]
        set time [dict get $wave time]
        if {[llength [measure::crossings $time [dict get $wave v(xtop.ring_en)] [expr {$vdd / 2.0}] rise]] == 0} {
            error "macro: ring_en did not rise after power-up, so the gate latch did not start at 1"
        }
        set last 0.0
        foreach key {v(xtop.ring_en) v(xtop.clk_int) v(clk)} {
            set end [measure::last_above $time [dict get $wave $key] [expr {0.1 * $vdd}]]
            if {$end ne ""} {
                set last [expr {max($last, $end)}]
            }
        }
        if {$stop - $last >= 20e-9} {
            variable state [macro::state macro_state.txt]
            return [dict create held $last pulses [measure::pulses $time [dict get $wave v(clk)] [expr {$vdd / 2.0}]]]
        }
        spice::note [format "power-up: ring_en, clk_int or CLK still high at %.1f ns" [expr {$last * 1e9}]]
    }
    error "macro: the ring still runs [expr {$stop * 1e9}] ns after power-up with EN low"
}

# .nodeset settings of every node at the last sample of a wrdata file; device-internal nodes and currents are left out
proc macro::state {name} {
    set settings {}
    dict for {node value} [measure::last_row [measure::read_wrdata [spice::data $name]]] {
        if {![string match m.* $node] && ![string match *#branch $node]} {
            lappend settings "v($node)=$value"
        }
    }
    if {[llength $settings] < 100} {
        error "macro: $name holds [llength $settings] node voltages"
    }
    return $settings
}

# one wake from EN; returns the waves with the READY time and the CLK frequency after READY
proc macro::wake {name band vc start rise stop} {
    set vdd [spice::vdd]
    set threshold [expr {$vdd / 2.0}]
    set body [macro::circuit $band $vc [macro::enable $vdd $rise] $start]
    variable wells
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\n[macro::save] vsupply#branch\n"
    append body "[macro::tran $start 25p $stop]\nwrdata $name.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready) i(vsupply) $wells\n.endc"
    spice::run $name $body
    set wave [macro::waves $name.txt]
    set time [dict get $wave time]
    set ready_edges [measure::crossings $time [dict get $wave v(ready)] $threshold rise]
    if {[llength $ready_edges] == 0} {
        error "macro: READY did not rise within [expr {($stop - $rise) * 1e9}] ns of EN"
    }
    set t_ready [lindex $ready_edges 0]
    dict set wave t_ready $t_ready
    dict set wave f_out [measure::frequency_mhz $time [dict get $wave v(clk)] $threshold [expr {$t_ready + 1e-9}]]
    return $wave
}

# Power-up with the gate latch at 1, then a wake 20 ns after the ring has stopped. The wells are
# still settling then, so this wake gives READY and runts but no frequency or settling figure.
# CLK is judged against the supply at each instant, from its last low level before the end of the
# ramp; pulses that end while VDD still ramps are left out.
set power [macro::power_up $band $vc]
set widths [lmap pulse [dict get $power pulses] {format "%.2f ns at %.2f ns" [expr {[lindex $pulse 1] * 1e9}] [expr {[lindex $pulse 0] * 1e9}]}]
spice::note [format "power-up: the ring ran with EN low until %.2f ns, CLK pulses %s" \
    [expr {[dict get $power held] * 1e9}] [expr {[llength $widths] ? [join $widths {, }] : "none"}]]
set power_rise [expr {1e-9 * ceil(1e9 * ([dict get $power held] + 20e-9))}]
set power_wave [macro::wake macro_power_wake $band $vc power_up $power_rise [expr {$power_rise + $record}]]
macro::held $power_wave [expr {$power_rise - 0.1e-9}] $vdd
set power_period [expr {1e-6 / [dict get $power_wave f_out]}]
set power_ready [expr {([dict get $power_wave t_ready] - $power_rise) * 1e9}]
set runts [measure::supply_runts [dict get $power_wave time] [dict get $power_wave v(clk)] \
    [dict get $power_wave v(vdd)] $power_period $ramp]
if {[catch {measure::settle_ns [dict get $power_wave time] [dict get $power_wave v(xtop.clk_int)] $threshold $power_rise} power_settle]} {
    set power_settle "not settled"
} else {
    set power_settle [format "settled in %.2f ns" $power_settle]
}
spice::note [format "wake at %.0f ns from the start of the ramp: READY %.2f ns, CLK %.3f MHz, %d runts, %s" \
    [expr {$power_rise * 1e9}] $power_ready [dict get $power_wave f_out] $runts $power_settle]

# wake from the held state; VC is corrected on the macro itself while CLK is off 256 MHz by more than 0.3%
set stop [expr {$en_rise + $record}]
for {set attempt 0} {1} {incr attempt} {
    set wave [macro::wake macro_wake $band $vc held $en_rise $stop]
    set f_out [dict get $wave f_out]
    spice::note [format "wake at band %d, VC %.4f V: CLK %.3f MHz" $band $vc $f_out]
    if {$fixed_vc || abs($f_out - 256.0) <= 0.768 || $attempt == 2} {
        break
    }
    lassign $trim::curve curve_vcs curve_freqs
    set next [expr {min(1.4, max(0.2, $vc + (256.0 - $f_out) / [trim::slope $curve_vcs $curve_freqs $vc]))}]
    if {$next == $vc} {
        spice::note "VC is at the end of its range, 256 MHz is out of reach in band $band"
        break
    }
    set vc $next
}
set time [dict get $wave time]
set clk [dict get $wave v(clk)]
set clk_int [dict get $wave v(xtop.clk_int)]
set t_ready [dict get $wave t_ready]
set ready_ns [expr {($t_ready - $en_rise) * 1e9}]
set period [expr {1e-6 / $f_out}]
set settle_256 [measure::settle_ns $time $clk_int $threshold $en_rise]

set clk_rises [measure::crossings $time $clk $threshold rise]
set window {}
foreach t $clk_rises {
    if {$t > $t_ready + 1e-9} {
        lappend window $t
    }
}
set current [lmap i [dict get $wave i(vsupply)] {expr {-$i}}]
set supply_mw [expr {1e3 * $vdd * [measure::mean_between $time $current [lindex $window 0] [lindex $window end]]}]
macro::held $wave [expr {$en_rise - 0.1e-9}] $vdd
set count [macro::runts $wave $period $vdd $en_rise]
incr runts $count
spice::note [format "wake at band %d, VC %.4f V: READY %.2f ns, CLK %.3f MHz, %.3f mW, %d runts, settled in %.2f ns" \
    $band $vc $ready_ns $f_out $supply_mw $count $settle_256]
set ready_ns [measure::worst max [list $ready_ns $power_ready]]

# EN falling across one period of clk_int, and 0.3 ns ahead of a rising edge
set int_rises [measure::crossings $time $clk_int $threshold rise]
set reference {}
foreach t $int_rises {
    if {$t > $t_ready + 5 * $period} {
        set reference $t
        break
    }
}
if {$reference eq ""} {
    error "macro: no clk_int edge 5 periods after READY"
}
set offsets [list -0.3e-9]
for {set k 0} {$k < 8} {incr k} {
    lappend offsets [expr {$k * $period / 8.0}]
}
set fall_stop [expr {$reference + $period + 20e-9}]
set body [macro::circuit $band $vc [macro::enable $vdd $en_rise] held]
append body "\n.control\nset wr_singlescale\nset wr_vecnames\n[macro::save]\n"
set index 0
foreach offset $offsets {
    set fall [expr {$reference + $offset}]
    append body "alter ven pwl = \[ [macro::enable $vdd $en_rise $fall] \]\n"
    append body "tran 40p $fall_stop 0 40p\nwrdata macro_fall_$index.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready) $macro::wells\ndestroy all\n"
    incr index
}
append body .endc
spice::run macro_fall $body

set lockups 0
for {set i 0} {$i < $index} {incr i} {
    set fall_wave [macro::waves macro_fall_$i.txt]
    set count [macro::runts $fall_wave $period $vdd $en_rise]
    incr runts $count
    set fall_time [dict get $fall_wave time]
    # 15 ns after EN falls the ring must be held and clk_int low
    set late [expr {$reference + [lindex $offsets $i] + 15e-9}]
    set held 1
    foreach t $fall_time en [dict get $fall_wave v(xtop.ring_en)] c [dict get $fall_wave v(xtop.clk_int)] r [dict get $fall_wave v(ready)] {
        if {$t > $late && ($en > $threshold || $c > $threshold || $r > $threshold)} {
            set held 0
            break
        }
    }
    if {!$held} {
        incr lockups
    }
    spice::note [format "EN falls %+.3f ns from a clk_int rise: %d runts, %s" \
        [expr {[lindex $offsets $i] * 1e9}] $count [expr {$held ? "held" : "still running 15 ns later"}]]
}

# ring wakes at both ends of VC
set wakes [trim::sweep wake [list [list $band 0.2] [list $band 1.4]]]
set settles [list $settle_256]
foreach point $wakes label {0.2 1.4} {
    if {![dict exists $point settle_ns]} {
        error "macro: wake at VC $label V did not settle: [dict get $point settle_error]"
    }
    lappend settles [dict get $point settle_ns]
    spice::note [format "wake at VC %s V: %.2f MHz, settled in %.2f ns" $label [dict get $point f_mhz] [dict get $point settle_ns]]
}

spice::figure f_out_mhz $f_out
spice::figure settle_ns [measure::worst max $settles]
spice::figure ready_ns $ready_ns
spice::figure runt_pulses $runts
spice::figure supply_mw $supply_mw
spice::figure band $band
spice::figure vc_v $vc
spice::figure en_fall_lockups $lockups

# forward well bias over every run of the bench, supply ramp and wakes included
set records [glob -directory $env(SIGNOFF_DIR) *.txt]
lassign [measure::well_bias_files $records] bias_max bias_file
spice::note [format "largest forward well bias %.3f V, in %s" $bias_max $bias_file]
lassign [measure::well_bias_files [lsearch -all -inline -not -glob $records */macro_power*]] wake_bias wake_file
spice::note [format "without the supply ramp: %.3f V, in %s" $wake_bias $wake_file]
spice::figure bias_max_v $bias_max

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
