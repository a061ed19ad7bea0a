set root [pwd]
source [file join $root scripts spice.tcl]

set results build/flow/results/sky130hd/tileclock_seq/base
set reports build/flow/reports/sky130hd/tileclock_seq/base
set logs build/flow/logs/sky130hd/tileclock_seq/base
set liberty [file join [spice::env PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd/lib]
set out [spice::env SIGNOFF_DIR]

foreach file [list $results/6_final.odb $results/6_final.spef $results/6_final.gds $reports/5_route_drc.rpt $logs/5_2_route.log] {
    if {![file exists $file]} {
        error "flow: $file is missing, so the routed sequencer is not built (make flow)"
    }
}

proc read_text {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# one OpenROAD session on the routed database; returns its log
proc sta {check corner} {
    global results liberty out
    set report [file join $out sta_${check}_$corner.rpt]
    set ::env(STA_RESULTS) $results
    set ::env(STA_LIBERTY) [file join $liberty sky130_fd_sc_hd__$corner.lib]
    set ::env(STA_CHECK) $check
    set ::env(STA_REPORT) $report
    set log [file join $out sta_${check}_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 flow/sta.tcl > $log 2>@1}]} {
        error "flow: OpenROAD failed on $check at $corner, see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^\[ERROR.*$|^Error:.*$} $text line]} {
        error "flow: $check at $corner: $line"
    }
    return $text
}

# Slack of each timed endpoint from a full report_checks. A latch that borrows shows 0 there, so
# its slack is the time it could still borrow.
proc endpoint_slacks {check corner} {
    global out
    sta $check $corner
    set text [read_text [file join $out sta_${check}_$corner.rpt]]
    set paths {}
    foreach block [lrange [split [string map [list "Startpoint: " \x01] $text] \x01] 1 end] {
        if {![regexp {^(\S+)} $block -> start] || ![regexp {Endpoint: (\S+)} $block -> end]
            || ![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $block -> slack]} {
            error "flow: unparsed path in the $check report at $corner"
        }
        if {[regexp {actual time borrow\s+(-?[0-9.]+)} $block -> borrowed] && $borrowed > 0} {
            if {![regexp {max time borrow\s+(-?[0-9.]+)} $block -> most]} {
                error "flow: no borrow limit for $end at $corner"
            }
            set slack [expr {$most - $borrowed}]
        }
        lappend paths [list $slack $start $end]
    }
    if {[llength $paths] == 0} {
        error "flow: no timed endpoint in the $check report at $corner"
    }
    spice::note [format "%s at %s: %d endpoints" $check $corner [llength $paths]]
    return $paths
}

proc worst {paths} {
    return [lindex [lsort -real -index 0 $paths] 0]
}

# setup at the slow Liberty, hold at the fast; the SDC derates early delays by 0.95 and late by 1.05
foreach {check corners figure} {setup {ss_n40C_1v60 ss_100C_1v60} setup_slack_ns hold {ff_n40C_1v95 ff_100C_1v95} hold_slack_ns} {
    set all {}
    foreach corner $corners {
        set path [worst [endpoint_slacks $check $corner]]
        lassign $path slack start end
        spice::note [format "%s at %s: worst slack %.3f ns, %s to %s" $check $corner $slack $start $end]
        lappend all $path
    }
    spice::figure $figure [lindex [worst $all] 0]
}

# router DRC count from the report and the log, antenna checks on the routed database
set markers [regexp -all {violation type:} [read_text $reports/5_route_drc.rpt]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $logs/5_2_route.log]]
if {[llength $counts] == 0} {
    error "flow: no violation count in $logs/5_2_route.log"
}
set drc [expr {max($markers, [lindex $counts end])}]
set text [sta antenna ff_100C_1v95]
if {![regexp {Found (\d+) net violations} $text -> nets] || ![regexp {Found (\d+) pin violations} $text -> pins]} {
    error "flow: no antenna counts from check_antennas"
}
spice::note "detailed route: $drc DRC violations, antennas: $nets nets and $pins pins"
spice::figure violations [expr {$drc + $nets + $pins}]

# leakage at the hottest fast Liberty
sta leakage ff_100C_1v95
set text [read_text [file join $out sta_leakage_ff_100C_1v95.rpt]]
if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)\s+\S+} $text -> leakage] || ![string is double -strict $leakage]} {
    error "flow: no total leakage in the power report"
}
spice::figure leakage_nw [expr {$leakage * 1e9}]

spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
