set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set vdd [spice::vdd]
set threshold [expr {$vdd / 2.0}]
set period [expr {1e-6 / 256.0}]
set edge 100e-12
set start 2e-9

namespace eval en_fall {}

# The clock pins of the clock gate and of the gate latch sit behind the routed clock tree. The sweep
# is timed at those pins, where the races are, not at the sequencer's clk pin.
proc en_fall::clock_pins {} {
    set gate_clock [lindex [spice::sequencer_cell dlclkp_1 clk_gated] 1 0]
    set latch_clock [lindex [spice::sequencer_cell dlxtp_1 gate_high] 1 1]
    return [dict create rise xseq.$gate_clock fall xseq.$latch_clock]
}
set clock_pins [en_fall::clock_pins]
set vectors "v(clk) v(en) v(ring_en) v(clk_gated) v(ready) v(xseq.gate_enable) v(xseq.gate_high) v([dict get $clock_pins rise]) v([dict get $clock_pins fall])"
set saved [regsub -all {v\(([^)]*)\)} $vectors {\1}]

# sequencer gates with clk from a kit inverter and EN through 1 kOhm; the CLK buffer and the D2S enable are the loads
proc en_fall::circuit {enable state} {
    set vdd [spice::vdd]
    set lines [list \
        [spice::include build/flow/tileclock_seq.spice] \
        "Vsupply vsupply 0 $vdd" \
        "Rsupply vsupply vdd 1" \
        "Vclock clock_in 0 pulse($vdd 0 $::start $::edge $::edge [expr {$::period / 2.0 - $::edge}] $::period)" \
        "Xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2" \
        "Ven en_source 0 pwl($enable)" \
        "Ren en_source en 1k" \
        "Xseq clk en ring_en clk_gated ready vdd 0 tileclock_seq" \
        "Xbuf clk_gated clk_out vdd 0 tileclock_buf" \
        "Cout clk_out 0 0.5p" \
        "Vcommon common 0 1.2" \
        "Xd2s common common ring_en clk_d2s vdd 0 tileclock_d2s" \
        "* footer gate, start kick and wiring of the ring" \
        "Cring ring_en 0 40f" \
        "Cready ready 0 50f"]
    for {set i 0} {$i < [llength $state]} {incr i 20} {
        lappend lines ".nodeset [join [lrange $state $i [expr {$i + 19}]]]"
    }
    return [join $lines \n]
}

# the source times of clk rise and fall number k, half way through the source's edges
proc en_fall::source_rise {k} {
    return [expr {$::start + $k * $::period + $::edge / 2.0}]
}

proc en_fall::source_fall {k} {
    return [expr {$::start + ($k + 0.5) * $::period + $::edge / 2.0}]
}

# EN as PWL points from its level at 0 through the 50% points of its edges
proc en_fall::enable {high edges} {
    set vdd [spice::vdd]
    set level [expr {$high ? $vdd : 0}]
    set points [list 0 $level]
    foreach time $edges {
        set other [expr {$level == 0 ? $vdd : 0}]
        lappend points [expr {$time - $::edge / 2.0}] $level [expr {$time + $::edge / 2.0}] $other
        set level $other
    }
    return [join $points " "]
}

proc en_fall::wave {name} {
    set wave [measure::read_wrdata [spice::data $name]]
    foreach key [concat time $::vectors] {
        if {![dict exists $wave $key]} {
            error "en_fall: $name has no column $key"
        }
    }
    return $wave
}

proc en_fall::first_after {times from} {
    foreach t $times {
        if {$t > $from} {
            return $t
        }
    }
    return ""
}

proc en_fall::at {time values when} {
    foreach t $time v $values {
        if {$t >= $when} {
            return $v
        }
    }
    error "en_fall: no sample at $when s"
}

# The EN fall at the pins against the clk edge of its window (the rise, where the clock gate's latch
# closes, or the fall, where the gate latch closes), and the clk_gated pulses. The pulse of the clk
# rise nearest to reference may pass or not; any pulse later than that is an error.
proc en_fall::judge {label wave window reference} {
    set time [dict get $wave time]
    set th $::threshold
    set fall [lindex [measure::crossings $time [dict get $wave v(en)] $th fall] 0]
    if {$fall eq ""} {
        error "en_fall: $label: EN did not fall"
    }
    if {[en_fall::at $time [dict get $wave v(ready)] $fall] < $th || [en_fall::at $time [dict get $wave v(xseq.gate_high)] $fall] < $th} {
        error "en_fall: $label: READY or the gate latch was low when EN fell"
    }
    set pin [dict get $::clock_pins $window]
    set clk_edge [measure::nearest [measure::crossings $time [dict get $wave v($pin)] $th $window] $fall]
    set rise [measure::nearest [measure::crossings $time [dict get $wave v(clk)] $th rise] $reference]
    set gate [en_fall::first_after [measure::crossings $time [dict get $wave v(xseq.gate_enable)] $th fall] $fall]
    if {$gate eq ""} {
        error "en_fall: $label: the gate enable did not fall"
    }

    set clk_gated [dict get $wave v(clk_gated)]
    set pulses [measure::pulses $time $clk_gated $th]
    set passed 0
    foreach pulse $pulses {
        set begin [lindex $pulse 0]
        if {$begin > $rise + $::period / 2.0} {
            error "en_fall: $label: clk_gated passed a pulse a period after EN fell"
        }
        if {$begin > $rise - $::period / 4.0} {
            set passed 1
        }
    }
    # runts cross half of VDD, but peak under 90% of it or last under 40% of the period; bumps rise
    # over 10% of VDD and stay under half
    set runts [measure::runts $pulses $::period $::vdd]
    set bumps [measure::bumps $time $clk_gated $::vdd $th]
    return [dict create lead [expr {$clk_edge - $fall}] gate [expr {$gate - $clk_edge}] passed $passed \
        runts $runts partial [expr {$runts + $bumps}]]
}

# One ngspice run with a case for each lead of the EN fall at the source ahead of the clk edge of the
# window: rise 0, or fall 0 with the pulse of rise 1 as the one that may pass.
proc en_fall::cases {name window leads state} {
    if {$window eq "rise"} {
        set edge [en_fall::source_rise 0]
        set reference $edge
        set stop [expr {[en_fall::source_rise 1] + 0.5 * $::period}]
    } else {
        set edge [en_fall::source_fall 0]
        set reference [en_fall::source_rise 1]
        set stop [expr {[en_fall::source_rise 2] + 0.5 * $::period}]
    }
    set lines [list [en_fall::circuit [en_fall::enable 1 {}] $state] .control set\ wr_singlescale set\ wr_vecnames \
        "save $::saved"]
    set index 0
    foreach lead $leads {
        lappend lines "alter ven pwl = \[ [en_fall::enable 1 [list [expr {$edge - $lead}]]] \]"
        lappend lines "tran 10p $stop 0 50p"
        lappend lines "wrdata ${name}_$index.txt $::vectors"
        lappend lines "destroy all"
        incr index
    }
    lappend lines .endc
    spice::run $name [join $lines \n]

    set outcomes {}
    for {set i 0} {$i < $index} {incr i} {
        set outcome [en_fall::judge "$name case $i" [en_fall::wave ${name}_$i.txt] $window $reference]
        spice::note [format "EN falls %+.4f ns ahead of a clk %s: gate enable %+.3f ns from it, %s, %d runts, %d partial" \
            [expr {[dict get $outcome lead] * 1e9}] $window [expr {[dict get $outcome gate] * 1e9}] \
            [expr {[dict get $outcome passed] ? "the next pulse passed" : "no next pulse"}] \
            [dict get $outcome runts] [dict get $outcome partial]]
        lappend outcomes $outcome
    }
    return $outcomes
}

# Probe: a whole wake from EN and a fall in the middle of a low phase, for the delays. A second
# transient saves every node in the low phase before the fall, with READY high and the clock gate
# open. Each case of the sweep starts from that state through .nodeset on every node, instead of
# counting 19 edges first, which would cost ten times the CPU. A few nodes alone were not enough at
# ff_cold, where the operating point fell back to gmin stepping and lost them.
set probe_lead [expr {$period / 4.0}]
set probe_fall [expr {[en_fall::source_rise 22] - $probe_lead}]
set sample [expr {[en_fall::source_rise 20] + 0.75 * $period}]
set body [en_fall::circuit [en_fall::enable 0 [list [expr {$start + 0.75 * $period}] $probe_fall]] {}]
append body "
.control
set wr_singlescale
set wr_vecnames
save $saved
tran 10p [en_fall::source_rise 24] 0 50p
wrdata en_fall_probe.txt $vectors
destroy all
save all
tran 10p $sample [expr {$sample - 0.5e-9}] 50p
wrdata en_fall_state.txt all
.endc"
spice::run en_fall_probe $body
set outcome [en_fall::judge probe [en_fall::wave en_fall_probe.txt] rise [en_fall::source_rise 22]]
set skew [expr {[dict get $outcome lead] - $probe_lead}]
set reset_delay [expr {[dict get $outcome gate] + [dict get $outcome lead]}]
spice::note [format "probe: the lead at the clock gate's CLK is %.0f ps over the source's, the gate enable falls %.0f ps after EN, %d partial pulses" \
    [expr {$skew * 1e12}] [expr {$reset_delay * 1e12}] [dict get $outcome partial]]

# the delay of the clk fall to the gate latch less that of the clk rise to the clock gate, from the probe
set probe_wave [en_fall::wave en_fall_probe.txt]
set probe_time [dict get $probe_wave time]
set rise_delay [expr {[measure::nearest [measure::crossings $probe_time [dict get $probe_wave v([dict get $clock_pins rise])] $threshold rise] [en_fall::source_rise 21]] - [en_fall::source_rise 21]}]
set fall_delay [expr {[measure::nearest [measure::crossings $probe_time [dict get $probe_wave v([dict get $clock_pins fall])] $threshold fall] [en_fall::source_fall 21]] - [en_fall::source_fall 21]}]
spice::note [format "clk source to the clock gate's CLK %.0f ps (rise), to the gate latch's GATE %.0f ps (fall)" [expr {$rise_delay * 1e12}] [expr {$fall_delay * 1e12}]]

set state {}
dict for {node value} [measure::last_row [measure::read_wrdata [spice::data en_fall_state.txt]]] {
    if {![string match m.* $node] && ![string match *#branch $node]} {
        lappend state "v($node)=$value"
    }
}

# Sweep in 10 ps steps over 0.15 ns either side of the lead at which the gate enable falls with the
# clk rise, and with the clk fall.
set runts [dict get $outcome runts]
set partial [dict get $outcome partial]
set cases 0
foreach window {rise fall} {
    set centre [expr {$reset_delay - $skew - ($window eq "fall" ? $fall_delay - $rise_delay : 0.0)}]
    set leads {}
    for {set k 15} {$k >= -15} {incr k -1} {
        lappend leads [expr {$centre + $k * 10e-12}]
    }
    set outcomes [en_fall::cases en_fall_$window $window $leads $state]
    incr cases [llength $leads]
    set gates {}
    foreach outcome $outcomes {
        lappend gates [dict get $outcome gate]
        incr runts [dict get $outcome runts]
        incr partial [dict get $outcome partial]
    }

    # A race shows as neighbouring cases of which one passes the next pulse and the other does not.
    # Its partial pulse lies within a few picoseconds, so each such step is halved six times, down
    # to 0.16 ps.
    set pairs {}
    for {set i 1} {$i < [llength $leads]} {incr i} {
        set before [dict get [lindex $outcomes [expr {$i - 1}]] passed]
        if {$before != [dict get [lindex $outcomes $i] passed]} {
            lappend pairs [list [lindex $leads [expr {$i - 1}]] [lindex $leads $i] $before]
        }
    }
    spice::note "clk $window: [llength $pairs] steps where the next pulse starts or stops passing"
    for {set step 0} {$step < 6 && [llength $pairs] > 0} {incr step} {
        set middles [lmap pair $pairs {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
        set halves [en_fall::cases en_fall_${window}_halve_$step $window $middles $state]
        incr cases [llength $middles]
        set next {}
        foreach pair $pairs middle $middles outcome $halves {
            lassign $pair first second before
            incr runts [dict get $outcome runts]
            incr partial [dict get $outcome partial]
            if {[dict get $outcome passed] == $before} {
                lappend next [list $middle $second $before]
            } else {
                lappend next [list $first $middle $before]
            }
        }
        set pairs $next
    }

    set earliest [measure::worst min $gates]
    set latest [measure::worst max $gates]
    if {$earliest > -0.12e-9 || $latest < 0.12e-9} {
        error [format "en_fall: the gate enable falls %+.3f to %+.3f ns from the clk %s, short of 0.12 ns on a side" \
            [expr {$earliest * 1e9}] [expr {$latest * 1e9}] $window]
    }
    spice::note [format "clk %s: gate enable %+.3f to %+.3f ns from it" $window [expr {$earliest * 1e9}] [expr {$latest * 1e9}]]
}
spice::note "$cases cases"

spice::figure runt_pulses $runts
spice::figure partial_pulses $partial

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
