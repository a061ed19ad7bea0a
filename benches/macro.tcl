set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]

set vdd [spice::vdd]
set threshold [expr {$vdd / 2.0}]
set en_rise 20e-9
set stop 215e-9

# band and VC for 256 MHz
set choice [trim::search]
set band [dict get $choice band]
set vc [lindex [trim::vc_for $choice 256.0] 0]

namespace eval macro {}

# the whole macro, sequencer included as kit cells; EN through 1 kOhm
proc macro::circuit {band vc enable} {
    set vdd [spice::vdd]
    return [join [list \
        [spice::include ip/tileclock_ring.spice] \
        [spice::include ip/tileclock_analog.spice] \
        [spice::include build/seq/tileclock_seq.spice] \
        [spice::include ip/tileclock.spice] \
        "Vsupply vsupply 0 $vdd" \
        "Rsupply vsupply vdd 1" \
        "Vvc vc_source 0 $vc" \
        "Rvc vc_source vc 10k" \
        "Vband0 band0_source 0 [expr {($band & 1) ? $vdd : 0}]" \
        "Rband0 band0_source band0 1k" \
        "Vband1 band1_source 0 [expr {($band & 2) ? $vdd : 0}]" \
        "Rband1 band1_source band1 1k" \
        "Ven en_source 0 pwl($enable)" \
        "Ren en_source en 1k" \
        "Xtop vdd 0 vc band1 band0 en clk ready tileclock" \
        "Cclk clk 0 0.5p" \
        "Cready ready 0 50f" \
        "* EN has been low for long: the ring is held, clk_int low and the clock gate closed." \
        "* Without the initial values the operating point is the ring's balanced point with clk_int high," \
        "* from which a simulation without noise takes tens of nanoseconds to leave." \
        ".ic v(xtop.clk_int)=0 v(xtop.xseq.gate_high)=0"] \n]
}

# EN as PWL points: rises at en_rise, falls (50% point) at fall when given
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

# runts and glitches on CLK from the EN rise on; the kit latches power up in any state,
# so the held state is reached only after the first few nanoseconds with EN low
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

# wake with EN held high; VC is corrected on the macro itself while CLK is off 256 MHz by more than 0.3%
proc macro::wake {band vc} {
    variable en_rise
    variable stop
    set vdd [spice::vdd]
    set threshold [expr {$vdd / 2.0}]
    set body [macro::circuit $band $vc [macro::enable $vdd $en_rise]]
    append body "\n.control\nset wr_singlescale\nset wr_vecnames\nsave clk ready xtop.clk_int xtop.ring_en vsupply#branch\n"
    append body "tran 25p $stop 0 25p\nwrdata macro_wake.txt v(clk) v(xtop.clk_int) v(xtop.ring_en) v(ready) i(vsupply)\n.endc"
    spice::run macro_wake $body
    set wave [macro::waves macro_wake.txt]
    set time [dict get $wave time]
    set ready_edges [measure::crossings $time [dict get $wave v(ready)] $threshold rise]
    if {[llength $ready_edges] == 0} {
        error "macro: READY did not rise within [expr {$stop * 1e9}] ns"
    }
    set t_ready [lindex $ready_edges 0]
    dict set wave t_ready $t_ready
    dict set wave f_out [measure::frequency_mhz $time [dict get $wave v(clk)] $threshold [expr {$t_ready + 1e-9}]]
    return $wave
}

set macro::en_rise $en_rise
set macro::stop $stop
lassign $trim::curve curve_vcs curve_freqs
for {set attempt 0} {1} {incr attempt} {
    set wave [macro::wake $band $vc]
    set f_out [dict get $wave f_out]
    spice::note [format "wake at band %d, VC %.4f V: CLK %.3f MHz" $band $vc $f_out]
    if {abs($f_out - 256.0) <= 0.768 || $attempt == 2} {
        break
    }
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
set runts [macro::runts $wave $period $vdd $en_rise]
spice::note [format "wake at band %d, VC %.4f V: READY %.2f ns, CLK %.3f MHz, %.3f mW, %d runts, settled in %.2f ns" \
    $band $vc $ready_ns $f_out $supply_mw $runts $settle_256]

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
set body [macro::circuit $band $vc [macro::enable $vdd $en_rise]]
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
