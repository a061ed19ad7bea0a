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

# ring, D2S, an open kit clock gate and the CLK buffer into 0.5 pF
set body [trim::core]
append body "
Vgate gate 0 $vdd
Xgate clk gate 0 0 vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1
Cgated clk_gated 0 4f
Xbuf clk_gated out vdd 0 tileclock_buf
Cout out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
save out vdd xanalog.xring.vnw xanalog.xring.vpw
alter vband0 = [expr {($band & 1) ? $vdd : 0}]
alter vband1 = [expr {($band & 2) ? $vdd : 0}]
"
set index 0
foreach vc $vcs {
    append body "alter vvc = $vc\ntran 20p 100n 0 20p\nwrdata duty_$index.txt v(out) v(vdd) v(xanalog.xring.vnw) v(xanalog.xring.vpw)\ndestroy all\n"
    incr index
}
append body .endc
spice::run duty $body

set duties {}
foreach target $targets vc $vcs i {0 1 2} {
    set wave [measure::read_wrdata [spice::data duty_$i.txt]]
    set time [dict get $wave time]
    set out [dict get $wave v(out)]
    set f [measure::frequency_mhz $time $out [expr {$vdd / 2.0}] 50e-9]
    set duty [measure::duty_pct $time $out [expr {$vdd / 2.0}] 50e-9]
    spice::note [format "band %d, VC %.4f V: %.2f MHz (target %.0f), duty %.2f %%" $band $vc $f $target $duty]
    lappend duties $duty
}
spice::figure duty_pct [measure::worst farthest:50 $duties]

# forward well bias over every run of the bench, wakes included
lassign [measure::well_bias_files [glob -directory $env(SIGNOFF_DIR) *.txt]] bias_max bias_file
spice::note [format "largest forward well bias %.3f V, in %s" $bias_max $bias_file]
spice::figure bias_max_v $bias_max

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
