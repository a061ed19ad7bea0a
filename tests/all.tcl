package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir [file join $here cases] -singleproc 1 {*}$argv

# keep the counts of every file, then print one summary
set tcltest::testSingleFile false
set file_errors 0
foreach file [lsort [glob -nocomplain -directory [file join $here cases] *.test]] {
    puts [tcltest::outputChannel] [file tail $file]
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts [tcltest::outputChannel] "error in [file tail $file]: $message"
        incr file_errors
    }
}

set total $tcltest::numTests(Total)
set passed $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
if {$skipped > 0 || $file_errors > 0} {
    puts "$skipped skipped, $file_errors file errors"
}
exit [expr {($failed > 0 || $file_errors > 0 || $passed == 0) ? 1 : 0}]
