# usage: openroad -exit -no_init flow/sta.tcl, from the project root, with STA_RESULTS (the flow's
# results), STA_LIBERTY, STA_CHECK (setup, hold, leakage or antenna) and STA_REPORT set

foreach name {STA_RESULTS STA_LIBERTY STA_CHECK STA_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)
set report $::env(STA_REPORT)

read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# The tie cell's spare output and the clock tree's load cells drive no net. Every other driver
# must carry the routed parasitics.
report_parasitic_annotation -report_unannotated > $report.annotation
set handle [open $report.annotation]
set text [read $handle]
close $handle
if {![regexp {Found 0 partially unannotated drivers} $text] || ![regexp {Found (\d+) unannotated drivers} $text]} {
    puts stderr "sta: no annotation count in $report.annotation"
    exit 1
}
foreach line [split $text \n] {
    if {[regexp {^\s+(\S+/\S+)\s*$} $line -> pin] && [[[ord::get_db_block] findITerm $pin] getNet] ne "NULL"} {
        puts stderr "sta: $pin drives a net without parasitics"
        exit 1
    }
}

switch $::env(STA_CHECK) {
    setup {
        report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 3 > $report
    }
    hold {
        report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 3 > $report
    }
    leakage {
        report_power -digits 4 > $report
    }
    antenna {
        check_antennas
    }
    default {
        puts stderr "sta: unknown check $::env(STA_CHECK)"
        exit 1
    }
}
