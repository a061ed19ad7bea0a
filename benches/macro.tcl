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
    variable supply_starts {0.0 0.6 0.9}
    variable supply_start 0.0
}

# the latch that passes the gate enable to the clock gate (dlxtp, no reset)
proc macro::gate_latch {} {
    set chan [open [file join $::root build/seq/tileclock_seq.spice]]
    set text [read $chan]
    close $chan
    if {![regexp -line {^(x\S+)\s.*\sgate_high\s+sky130_fd_sc_hd__dlxtp_1\s*$} $text -> latch]} {
        error "macro: the sequencer netlist has no dlxtp latch driving gate_high"
    }
    return xtop.xseq.$latch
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
# power_up: VDD and the band pins ramp in 20 ns with EN low. The gate latch and its copy have no
# reset, and the bench starts them at 1, so that the ring runs one cycle in sleep and has to clear
# itself. No operating point holds the gate latch at 1 (the D2S output is high at the ring's balanced
# point, which opens the latch), so a .nodeset cannot reach this state. The ramp alone leaves the
# latch at 0 at the ff corners, so a current of up to 200 nA flows into its storage node, standing
# for the mismatch that decides a latch's power-up state; it is zero once VDD is up. The ramp starts
# from 0 V, or from 0.6 or 0.9 V where ngspice finds no operating point at zero supply (the well bias
# generator at the ss corners). Those operating points did not converge with the current in place,
# so from there it rises from zero over the first half of the ramp, and the cycle may already be
# under way at the operating point.
proc macro::circuit {band vc enable start} {
    global ramp
    set vdd [spice::vdd]
    set latch [macro::gate_latch]
    set band0 [expr {($band & 1) ? $vdd : 0}]
    set band1 [expr {($band & 2) ? $vdd : 0}]
    set lines [list \
        [spice::include ip/tileclock_analog.spice] \
        [spice::include build/seq/tileclock_seq.spice] \
        [spice::include ip/tileclock.spice] \
        "Rsupply vsupply vdd 1" \
        "Vvc vc_source 0 $vc" \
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
            lappend lines "Vsupply vsupply 0 $vdd" "Vband0 band0_source 0 $band0" "Vband1 band1_source 0 $band1"
            for {set i 0} {$i < [llength $state]} {incr i 20} {
                lappend lines ".nodeset [join [lrange $state $i [expr {$i + 19}]]]"
            }
        }
        power_up {
            variable supply_start
            set start $supply_start
            lappend lines "Vsupply vsupply 0 pwl(0 $start $ramp $vdd)" \
                "Vband0 band0_source 0 pwl(0 [expr {$band0 * $start / $vdd}] $ramp $band0)" \
                "Vband1 band1_source 0 pwl(0 [expr {$band1 * $start / $vdd}] $ramp $band1)"
            set seed [expr {$start == 0.0 ? "200n" : 0}]
            lappend lines "Iseed 0 $latch.a_560_47# pwl(0 $seed [expr {$ramp / 2.0}] 200n $ramp 200n [expr {$ramp + 100e-12}] 0)"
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

# EN held low over the power-up; a second transient saves every node at the end
proc macro::power_deck {band vc stop} {
    set body [macro::circuit $band $vc "0 0 1 0" power_up]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave clk ready xtop.clk_int xtop.ring_en\n"
    append body "tran 25p $stop 0 25p\nwrdata macro_power.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready)\ndestroy all\n"
    append body "save all\ntran 25p $stop [expr {$stop - 1e-9}] 100p\nwrdata macro_state.txt all\n.endc"
    return $body
}

# Power-up with EN low. The gate latch at 1 raises ring_en through its copy, the ring runs, the first
# clk_int rise clears the latch, and ring_en falls with clk_int. Returns the time after which
# ring_en, clk_int and CLK stayed below 10% of VDD, and the CLK pulses after the ramp.
proc macro::power_up {band vc} {
    global ramp
    variable supply_starts
    variable supply_start
    set vdd [spice::vdd]
    foreach stop {80e-9 500e-9} {
        while {[catch {spice::run macro_power [macro::power_deck $band $vc $stop]} message]} {
            set next [lsearch -exact $supply_starts $supply_start]
            if {$next < 0 || $next == [llength $supply_starts] - 1} {
                error $message
            }
            set supply_start [lindex $supply_starts [expr {$next + 1}]]
            spice::note "power-up: no operating point ($message), the ramp starts from $supply_start V"
        }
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
            set clk {}
            set after {}
            foreach t $time k [dict get $wave v(clk)] {
                if {$t >= $ramp} {
                    lappend after $t
                    lappend clk $k
                }
            }
            variable state [macro::state macro_state.txt]
            return [dict create held $last pulses [measure::pulses $after $clk [expr {$vdd / 2.0}]]]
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
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave clk ready xtop.clk_int xtop.ring_en vsupply#branch\n"
    append body "tran 25p $stop 0 25p\nwrdata $name.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready) i(vsupply)\n.endc"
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
set power [macro::power_up $band $vc]
set power_rise [expr {1e-9 * ceil(1e9 * ([dict get $power held] + 20e-9))}]
set power_wave [macro::wake macro_power_wake $band $vc power_up $power_rise [expr {$power_rise + $record}]]
macro::held $power_wave [expr {$power_rise - 0.1e-9}] $vdd
set power_period [expr {1e-6 / [dict get $power_wave f_out]}]
set power_ready [expr {([dict get $power_wave t_ready] - $power_rise) * 1e9}]
set runts [macro::runts $power_wave $power_period $vdd $ramp]
set widths [lmap pulse [dict get $power pulses] {format %.2f [expr {[lindex $pulse 1] * 1e9}]}]
if {[catch {measure::settle_ns [dict get $power_wave time] [dict get $power_wave v(xtop.clk_int)] $threshold $power_rise} power_settle]} {
    set power_settle "not settled"
} else {
    set power_settle [format "settled in %.2f ns" $power_settle]
}
spice::note [format "power-up: the ring ran with EN low until %.2f ns, CLK pulses after the ramp %s" \
    [expr {[dict get $power held] * 1e9}] [expr {[llength $widths] ? "[join $widths {, }] ns wide" : "none"}]]
spice::note [format "wake at %.0f ns from the start of the ramp: READY %.2f ns, CLK %.3f MHz, %d runts from the end of the ramp, %s" \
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
append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave clk ready xtop.clk_int xtop.ring_en\n"
set index 0
foreach offset $offsets {
    set fall [expr {$reference + $offset}]
    append body "alter ven pwl = \[ [macro::enable $vdd $en_rise $fall] \]\n"
    append body "tran 40p $fall_stop 0 40p\nwrdata macro_fall_$index.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready)\ndestroy all\n"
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

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
