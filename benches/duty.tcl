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

# Ring, D2S, the routed clock path of the sequencer with its gate open, and the CLK buffer into
# 0.5 pF. The registers off the path are their clock pins' capacitance, because they no longer
# switch once the gate is open.
set body [trim::core 0]
append body "
[spice::include build/flow/tileclock_clock_path.spice]
Xpath clk vdd clk_gated vdd 0 tileclock_clock_path
Xbuf clk_gated out vdd 0 tileclock_buf
Cout out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
save out clk clk_gated vdd xanalog.xring.vnw xanalog.xring.vpw
alter vband0 = [expr {($band & 1) ? $vdd : 0}]
alter vband1 = [expr {($band & 2) ? $vdd : 0}]
"
set index 0
foreach vc $vcs {
    append body "alter vvc = $vc\ntran 20p 100n 0 20p\nwrdata duty_$index.txt v(out) v(clk) v(clk_gated) v(vdd) v(xanalog.xring.vnw) v(xanalog.xring.vpw)\ndestroy all\n"
    incr index
}
append body .endc
spice::run duty $body

set duties {}
foreach target $targets vc $vcs i {0 1 2} {
    set wave [measure::read_wrdata [spice::data duty_$i.txt]]
    set time [dict get $wave time]
    set out [dict get $wave v(out)]
    set threshold [expr {$vdd / 2.0}]
    set from 50e-9
    set f [measure::frequency_mhz $time $out $threshold $from]
    set duty [measure::duty_pct $time $out $threshold $from]
    set rise [measure::edge_delay $time [dict get $wave v(clk)] [dict get $wave v(clk_gated)] $threshold rise $from]
    set fall [measure::edge_delay $time [dict get $wave v(clk)] [dict get $wave v(clk_gated)] $threshold fall $from]
    spice::note [format "band %d, VC %.4f V: %.2f MHz (target %.0f), duty %.2f %%" $band $vc $f $target $duty]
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
