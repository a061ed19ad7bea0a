source [file join [file dirname [file normalize [info script]]] waves.tcl]

set cases [file dirname [file normalize [info script]]]
set temporary_files {}
set header " time                          v(clk)                        v(xtop.clk_int)               i(vsupply)"

proc write_temporary {text} {
    set handle [file tempfile path measure.txt]
    puts -nonewline $handle $text
    close $handle
    lappend ::temporary_files $path
    return $path
}

proc rows {count {step 1e-10}} {
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        append text [format " %.15e    %.15e    %.15e    %.15e \n" [expr {$i * $step}] \
            [expr {($i % 4) < 2 ? 1.8 : 0.0}] 0.9 -2.1e-3]
    }
    return $text
}

test wrdata-columns {the header names the columns} -body {
    set wave [measure::read_wrdata [write_temporary "$header\n[rows 6]"]]
    list [dict keys $wave] [llength [dict get $wave time]] [lindex [dict get $wave v(clk)] 2] \
        [lindex [dict get $wave i(vsupply)] 0]
} -result {{time v(clk) v(xtop.clk_int) i(vsupply)} 6 0.0 -0.0021}

test wrdata-blank-lines {blank lines are skipped} -body {
    set wave [measure::read_wrdata [write_temporary "\n$header\n\n[rows 3]\n\n"]]
    llength [dict get $wave time]
} -result 3

test wrdata-truncated {a row cut short fails} -body {
    set failed [catch {
        set wave [measure::read_wrdata [file join $cases truncated.txt]]
        set figure [measure::frequency_mhz [dict get $wave time] [dict get $wave v(clk)] 0.9 0.0]
    } message]
    list $failed [info exists figure] $message
} -match glob -result {1 0 {measure: *truncated.txt row 9 has 2 fields, the header has 4*}}

test wrdata-garbled {a garbled number fails} -body {
    set failed [catch {set figure [measure::read_wrdata [file join $cases garbled.txt]]} message]
    list $failed [info exists figure] $message
} -match glob -result {1 0 {measure: *garbled.txt row 6 has a non-numeric field*}}

test wrdata-missing {a missing file fails} -body {
    error_of {measure::read_wrdata [file join $cases no_such_wave.txt]}
} -match glob -result {measure: no file *no_such_wave.txt}

test wrdata-empty {an empty file fails} -body {
    error_of {measure::read_wrdata [write_temporary ""]}
} -match glob -result {measure: * is empty}

test wrdata-no-header {numbers on the first line are no header} -body {
    error_of {measure::read_wrdata [write_temporary [rows 5]]}
} -match glob -result {measure: * has no header line*}

test wrdata-one-row {one data row is too few} -body {
    error_of {measure::read_wrdata [write_temporary "$header\n[rows 1]"]}
} -match glob -result {measure: * has 1 data rows, at least 2*}

test wrdata-time-backwards {time must increase} -body {
    error_of {measure::read_wrdata [write_temporary "$header\n[rows 3][rows 2]"]}
} -match glob -result {measure: *: time is not increasing at row 4}

test wrdata-nan {nan is not a number here} -body {
    error_of {measure::read_wrdata [write_temporary "$header\n[rows 2] 3e-10 nan 0.9 0.0\n"]}
} -match glob -result {measure: * row 3 has a non-numeric field "nan"*}

foreach path $temporary_files {
    file delete $path
}
cleanupTests
