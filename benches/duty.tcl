set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]

set vdd [spice::vdd]
set targets {218.0 256.0 294.0}
set trim::probes $trim::well_probes

set choice [trim::search]
set band [dict get $choice band]
set vcs [trim::vc_for $choice $targets]

# Ring, D2S, the routed sequencer and the CLK buffer into 0.5 pF. EN rises with the ring's
# enable, and CLK is measured once READY has risen, so that clk_gated comes through the sequencer's
# own clock tree and clock gate. The sequencer's ring_en output drives a load only.
set body [trim::core 0]
append body "
[spice::include build/flow/tileclock_seq.spice]
Xseq clk enable seq_ring_en clk_gated ready vdd 0 tileclock_seq
Cring seq_ring_en 0 40f
Cready ready 0 50f
Xbuf clk_gated out vdd 0 tileclock_buf
Cout out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
save out clk clk_gated ready vdd xanalog.xring.vnw xanalog.xring.vpw
alter vband0 = [expr {($band & 1) ? $vdd : 0}]
alter vband1 = [expr {($band & 2) ? $vdd : 0}]
"
# READY comes 19 clk edges after the ring starts, and some six periods of CLK follow
set index 0
foreach target $targets vc $vcs {
    set stop [expr {1e-9 * ceil(1e3 * 24.0 / $target + 16.0)}]
    append body "alter vvc = $vc\ntran 20p $stop 0 20p\nwrdata duty_$index.txt v(out) v(clk) v(clk_gated) v(ready) v(vdd) v(xanalog.xring.vnw) v(xanalog.xring.vpw)\ndestroy all\n"
    incr index
}
append body .endc
spice::run duty $body

# mean delay of each edge of clk_gated after the clk edge before it
proc delay_after {time clk gated threshold edge from} {
    set sources [measure::crossings $time $clk $threshold $edge]
    set delays {}
    foreach t [measure::crossings $time $gated $threshold $edge] {
        if {$t < $from} {
            continue
        }
        set before ""
        foreach s $sources {
            if {$s < $t} {
                set before $s
            }
        }
        if {$before ne ""} {
            lappend delays [expr {$t - $before}]
        }
    }
    if {[llength $delays] < 3} {
        error "duty: [llength $delays] $edge edges of clk_gated after READY"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

set duties {}
foreach target $targets vc $vcs i {0 1 2} {
    set wave [measure::read_wrdata [spice::data duty_$i.txt]]
    set time [dict get $wave time]
    set out [dict get $wave v(out)]
    set threshold [expr {$vdd / 2.0}]
    set ready [lindex [measure::crossings $time [dict get $wave v(ready)] $threshold rise] 0]
    if {$ready eq ""} {
        error "duty: READY did not rise at VC $vc V"
    }
    set from [expr {$ready + 1e-9}]
    set f [measure::frequency_mhz $time $out $threshold $from]
    set duty [measure::duty_pct $time $out $threshold $from]
    set rise [delay_after $time [dict get $wave v(clk)] [dict get $wave v(clk_gated)] $threshold rise $from]
    set fall [delay_after $time [dict get $wave v(clk)] [dict get $wave v(clk_gated)] $threshold fall $from]
    spice::note [format "band %d, VC %.4f V: %.2f MHz (target %.0f), duty %.2f %%, READY at %.1f ns" $band $vc $f $target $duty [expr {$ready * 1e9}]]
    spice::note [format "clk to clk_gated: rise %.1f ps, fall %.1f ps, skew %+.1f ps of the 70 ps for inverters and clock gate" \
        [expr {$rise * 1e12}] [expr {$fall * 1e12}] [expr {($rise - $fall) * 1e12}]]
    lappend duties $duty
}
spice::figure duty_pct [measure::worst farthest:50 $duties]

# forward well bias over every run of the bench, wakes included
lassign [measure::well_bias_files [glob -directory $env(SIGNOFF_DIR) *.txt]] bias_max bias_file
spice::note [format "largest forward well bias %.3f V, in %s" $bias_max $bias_file]
spice::figure bias_max_v $bias_max

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
