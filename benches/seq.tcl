set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts model.tcl]

namespace eval seq {
    variable dir [spice::env SIGNOFF_DIR]
    variable netlist [file join $::root build seq tileclock_seq.v]
    variable rtl [file join $::root rtl tileclock_seq.sv]
}

# one iverilog compile and one vvp run; the log must end with the testbench's closing line
proc seq::simulate {name top testbench sources parameters} {
    variable dir
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    set options [lmap {key value} $parameters {string cat -P $top . $key = $value}]
    if {[catch {exec iverilog {*}[model::iverilog_flags] -s $top {*}$options -o $image $testbench {*}$sources 2>@1} result]} {
        error "seq: iverilog failed on $testbench: $result"
    }
    set cpu_start [spice::child_cpu]
    set status [catch {exec vvp -n $image > $log 2>@1} result]
    set text ""
    if {[file exists $log]} {
        set chan [open $log]
        set text [read $chan]
        close $chan
    }
    if {$status} {
        error "seq: vvp failed on $name ($result), see $log"
    }
    if {![regexp -line "^$top end\$" $text]} {
        error "seq: $name did not reach the end of $top, see $log"
    }
    foreach line [split $text \n] {
        if {[string match FAIL* $line]} {
            spice::note "$name: $line"
        }
    }
    spice::note [format "vvp %s: %.2f s CPU" $name [expr {[spice::child_cpu] - $cpu_start}]]
    return $text
}

# a number that a testbench prints once as "name = value", of a kind that string is takes
proc seq::number {text name log kind} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2 || ![string is $kind -strict [lindex $values 1]]} {
        error "seq: $log has no single $kind line \"$name = ...\""
    }
    return [lindex $values 1]
}

# Table at the corner, from ring and D2S transistor runs. The testbenches need one running band,
# so the table holds band 1 alone, the band chosen at typical.
set table [file join $seq::dir tileclock.tbl]
set built [model::build_table $table {1}]
set band [dict get $built choice]
spice::note [format "table %s: band %d, wake %.3f ns" $table $band [dict get $built wake_ns]]

# the RTL, and Yosys's gate netlist of it with the kit's cell models
set rtl_sources [model::sources]
if {[lsearch -exact $rtl_sources $seq::rtl] < 0} {
    error "seq: model::sources does not hold $seq::rtl"
}
if {![file exists $seq::netlist]} {
    error "seq: $seq::netlist is missing (make seq)"
}
if {[file mtime $seq::netlist] < [file mtime $seq::rtl]} {
    error "seq: $seq::netlist is older than $seq::rtl (make seq)"
}
set gate_sources [lreplace $rtl_sources [lsearch -exact $rtl_sources $seq::rtl] [lsearch -exact $rtl_sources $seq::rtl] $seq::netlist]

set parameters [list TABLE "\"$table\"" BAND $band]
set failures 0
set checks 0
set unknown 0
set cases 0
set wake_failures 0
set sleep_pulses 0
set known_after 0.0
foreach {set sources} [list rtl $rtl_sources gates $gate_sources] {
    set text [seq::simulate seq_tb_$set seq_tb [file join $root benches seq_tb.sv] $sources $parameters]
    set set_checks [seq::number $text checks seq_tb_$set.log integer]
    set set_failures [seq::number $text failures seq_tb_$set.log integer]
    if {$set_checks <= 0 || $set_failures < 0} {
        error "seq: seq_tb_$set ran $set_checks checks with $set_failures failures"
    }
    spice::figure failures_$set $set_failures
    incr checks $set_checks
    incr failures $set_failures

    set text [seq::simulate seq_reset_$set seq_reset [file join $root benches seq_reset.sv] $sources $parameters]
    set set_cases [seq::number $text reset_cases seq_reset_$set.log integer]
    set set_unknown [seq::number $text unknown_outputs seq_reset_$set.log integer]
    if {$set_cases <= 0 || $set_unknown < 0} {
        error "seq: seq_reset_$set ran $set_cases cases with $set_unknown unknown outputs"
    }
    spice::figure unknown_outputs_$set $set_unknown
    incr cases $set_cases
    incr unknown $set_unknown
    incr wake_failures [seq::number $text wake_failures seq_reset_$set.log integer]
    set sleep_pulses [expr {max($sleep_pulses, [seq::number $text sleep_pulses_max seq_reset_$set.log integer])}]
    set known_after [expr {max($known_after, [seq::number $text known_after_ns seq_reset_$set.log double])}]
}

spice::figure checks $checks
spice::figure failures $failures
spice::figure reset_cases $cases
spice::figure reset_wake_failures $wake_failures
spice::figure reset_sleep_pulses_max $sleep_pulses
spice::figure known_after_ns $known_after
spice::figure unknown_outputs $unknown
spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
