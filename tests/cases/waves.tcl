package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts measure.tcl]

# piecewise-linear clock from a list of periods: each period starts with a rise
# of length edge, stays high for duty of the period, and falls in edge
proc clock_wave {periods duty {edge 100e-12} {start 1e-9} {low 0.0} {high 1.8}} {
    set t [list 0.0]
    set v [list $low]
    set begin $start
    foreach period $periods {
        set fall [expr {$begin + $duty * $period}]
        lappend t $begin [expr {$begin + $edge}] $fall [expr {$fall + $edge}]
        lappend v $low $high $high $low
        set begin [expr {$begin + $period}]
    }
    lappend t $begin
    lappend v $low
    return [list $t $v]
}

# pulses given as {start width peak}, each with edges of length edge
proc pulse_wave {pulses {edge 100e-12} {stop 100e-9} {low 0.0}} {
    set t [list 0.0]
    set v [list $low]
    foreach pulse $pulses {
        lassign $pulse start width peak
        lappend t $start [expr {$start + $edge}] [expr {$start + $width}] [expr {$start + $width + $edge}]
        lappend v $low $peak $peak $low
    }
    lappend t $stop
    lappend v $low
    return [list $t $v]
}

proc near {value expected {relative 1e-9}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected) + 1e-21}]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
