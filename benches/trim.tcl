set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]

set trim::probes $trim::well_probes
set choice [trim::search]
spice::figure f_low_mhz [dict get $choice f_low_mhz]
spice::figure f_high_mhz [dict get $choice f_high_mhz]
spice::figure margin_pct [dict get $choice margin_pct]

# band 0 at both ends of VC, and the well bias while the ring runs there at VC 0.2 V
lassign [dict get $choice table 0] band0_fast band0_slow
spice::figure band0_low_mhz $band0_slow
spice::figure band0_high_mhz $band0_fast
spice::figure chosen_band [dict get $choice band]
set wells [dict get [lindex $trim::outcomes 0] probes]
spice::figure vnw_bias_v [expr {[dict get $wells vdd] - [dict get $wells xanalog.xring.vnw]}]
spice::figure vpw_bias_v [dict get $wells xanalog.xring.vpw]

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
