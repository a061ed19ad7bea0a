# usage: tclsh scripts/bench_times.tcl build/signoff/NAME
# CPU time of each bench in the last signoff run: command benches report their ngspice children,
# decks report ngspice's analysis time
lassign $argv run
set spec [file join $run spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: $spec is missing"
    exit 1
}

set total 0.0
puts [format "%-10s %6s %12s" bench runs "CPU minutes"]
foreach bench_dir [lsort [glob -nocomplain -type d -directory $spec *]] {
    set seconds 0.0
    set runs 0
    foreach run_dir [glob -nocomplain -type d -directory $bench_dir *] {
        set found 0
        foreach {log pattern} {command.log {^bench CPU: ([0-9.]+) s} run.log {^Total analysis time \(seconds\) = ([0-9.eE+-]+)}} {
            set path [file join $run_dir $log]
            if {![file exists $path]} {
                continue
            }
            set chan [open $path]
            set text [read $chan]
            close $chan
            foreach {line value} [regexp -all -inline -line $pattern $text] {
                set seconds [expr {$seconds + $value}]
                set found 1
            }
        }
        if {!$found} {
            puts stderr "bench_times: no CPU time in $run_dir"
            exit 1
        }
        incr runs
    }
    set total [expr {$total + $seconds}]
    puts [format "%-10s %6d %12.1f" [file tail $bench_dir] $runs [expr {$seconds / 60.0}]]
}
puts [format "%-10s %6s %12.1f" all "" [expr {$total / 60.0}]]
