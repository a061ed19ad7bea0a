set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]

set choice [trim::search]
spice::figure f_low_mhz [dict get $choice f_low_mhz]
spice::figure f_high_mhz [dict get $choice f_high_mhz]

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
