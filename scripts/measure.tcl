package provide tileclock_measure 1.0

namespace eval measure {}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} "measure: $message"
}

proc measure::is_number {text} {
    # string is double takes nan and inf, which no figure may come from
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

proc measure::check_wave {t v} {
    if {[llength $t] != [llength $v]} {
        measure::fail "time has [llength $t] samples and the signal [llength $v]"
    }
    if {[llength $t] < 2} {
        measure::fail "a waveform needs at least 2 samples"
    }
}

# columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        measure::fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        measure::fail "$path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[measure::is_number $name]} {
            measure::fail "$path has no header line of vector names"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]

    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            measure::fail "$path row $row has [llength $fields] fields, the header has $width (truncated?)"
        }
        set index 0
        foreach field $fields {
            if {![measure::is_number $field]} {
                measure::fail "$path row $row has a non-numeric field \"$field\" (garbled?)"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {$row < 2} {
        measure::fail "$path has $row data rows, at least 2 are needed"
    }

    set scale [lindex $columns 0]
    set previous [lindex $scale 0]
    set row 1
    foreach value [lrange $scale 1 end] {
        incr row
        if {$value <= $previous} {
            measure::fail "$path: [lindex $names 0] is not increasing at row $row"
        }
        set previous $value
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# linearly interpolated threshold crossings; a sample at the threshold counts as high
proc measure::crossings {t v threshold edge} {
    if {$edge ni {rise fall both}} {
        measure::fail "edge must be rise, fall or both, not \"$edge\""
    }
    measure::check_wave $t $v
    set result {}
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set rising [expr {$v0 < $threshold && $v1 >= $threshold}]
        set falling [expr {$v0 >= $threshold && $v1 < $threshold}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend result [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::rises_after {t v threshold from} {
    set result {}
    foreach time [measure::crossings $t $v $threshold rise] {
        if {$time > $from} {
            lappend result $time
        }
    }
    return $result
}

proc measure::periods {t v threshold from} {
    set rises [measure::rises_after $t $v $threshold $from]
    set result {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        lappend result [expr {$end - $start}]
    }
    return $result
}

proc measure::frequency_mhz {t v threshold from} {
    set rises [measure::rises_after $t $v $threshold $from]
    if {[llength $rises] < 3} {
        measure::fail "[llength $rises] rising crossings after $from s, at least 3 are needed for a frequency"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    return [expr {1e-6 / $period}]
}

proc measure::duty_pct {t v threshold from} {
    set rises [measure::rises_after $t $v $threshold $from]
    set falls {}
    foreach time [measure::crossings $t $v $threshold fall] {
        if {$time > [lindex $rises 0]} {
            lappend falls $time
        }
    }
    if {[llength $rises] < 2 || [llength $falls] == 0} {
        measure::fail "too few edges after $from s for a duty cycle ([llength $rises] rises)"
    }

    # one fall lies between consecutive rises, since crossings alternate
    set high 0.0
    set count 0
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] fall [lrange $falls 0 [expr {[llength $rises] - 2}]] {
        if {$fall eq "" || $fall >= $end} {
            measure::fail "no fall between the rises at $start and $end s"
        }
        set high [expr {$high + $fall - $start}]
        incr count
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / $count}]
    return [expr {100.0 * ($high / $count) / $period}]
}

proc measure::settle_ns {t v threshold t0 {tolerance 0.02}} {
    set rises [measure::rises_after $t $v $threshold $t0]
    set periods {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        lappend periods [expr {$end - $start}]
    }
    set count [llength $periods]
    if {$count < 8} {
        measure::fail "$count periods after $t0 s, at least 8 are needed to judge settling"
    }
    set final 0.0
    foreach period [lrange $periods end-4 end] {
        set final [expr {$final + $period / 5.0}]
    }

    set last_outside -1
    for {set i 0} {$i < $count} {incr i} {
        if {abs([lindex $periods $i] - $final) > $tolerance * $final} {
            set last_outside $i
        }
    }
    # a period outside the band among the last five means the final value itself moves
    if {$last_outside >= $count - 5} {
        measure::fail "not settled: period [expr {$last_outside + 1}] of $count is outside $tolerance of the final [expr {$final * 1e9}] ns"
    }
    if {$last_outside < 0} {
        return [expr {([lindex $rises 0] - $t0) * 1e9}]
    }
    return [expr {([lindex $rises [expr {$last_outside + 1}]] - $t0) * 1e9}]
}

# excursions above the threshold that start and end inside the record
proc measure::pulses {t v threshold} {
    measure::check_wave $t $v
    set result {}
    set inside 0
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {$v0 < $threshold && $v1 >= $threshold} {
            set inside 1
            set start [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            set peak $v1
        } elseif {$inside && $v1 >= $threshold} {
            set peak [expr {max($peak, $v1)}]
        } elseif {$inside && $v0 >= $threshold && $v1 < $threshold} {
            set end [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend result [list $start [expr {$end - $start}] $peak]
            set inside 0
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::runts {pulses period vdd} {
    set count 0
    foreach pulse $pulses {
        lassign $pulse start width peak
        if {$width < 0.4 * $period || $peak < 0.9 * $vdd} {
            incr count
        }
    }
    return $count
}

# excursions above 0.1 vdd that never reach the threshold
proc measure::bumps {t v vdd threshold} {
    measure::check_wave $t $v
    set floor [expr {0.1 * $vdd}]
    set count 0
    # an excursion already under way at the start is not counted
    set state [expr {[lindex $v 0] >= $floor ? "ignore" : "low"}]
    foreach value [lrange $v 1 end] {
        switch $state {
            low {
                if {$value >= $threshold} {
                    set state crossed
                } elseif {$value >= $floor} {
                    set state bump
                }
            }
            bump {
                if {$value >= $threshold} {
                    set state crossed
                } elseif {$value < $floor} {
                    incr count
                    set state low
                }
            }
            crossed - ignore {
                if {$value < $floor} {
                    set state low
                }
            }
        }
    }
    return $count
}

proc measure::worst {mode values} {
    if {[llength $values] == 0} {
        measure::fail "worst of an empty list"
    }
    foreach value $values {
        if {![measure::is_number $value]} {
            measure::fail "worst: \"$value\" is not a number"
        }
    }
    switch -regexp -matchvar match -- $mode {
        {^max$} {
            return [tcl::mathfunc::max {*}$values]
        }
        {^min$} {
            return [tcl::mathfunc::min {*}$values]
        }
        {^farthest:(.+)$} {
            set centre [lindex $match 1]
            if {![measure::is_number $centre]} {
                measure::fail "worst: centre \"$centre\" is not a number"
            }
            set result [lindex $values 0]
            foreach value $values {
                if {abs($value - $centre) > abs($result - $centre)} {
                    set result $value
                }
            }
            return $result
        }
        default {
            measure::fail "worst: unknown mode \"$mode\" (max, min or farthest:C)"
        }
    }
}

proc measure::vc_for_frequency {vcs freqs target} {
    if {[llength $vcs] != [llength $freqs] || [llength $vcs] < 2} {
        measure::fail "a tuning curve needs at least 2 points and as many VC values as frequencies"
    }
    set sign 0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] {
        set step [expr {$f1 > $f0 ? 1 : ($f1 < $f0 ? -1 : 0)}]
        if {$step == 0 || ($sign != 0 && $step != $sign)} {
            measure::fail "tuning curve is not monotonic: $freqs MHz"
        }
        set sign $step
    }
    set low [tcl::mathfunc::min {*}$freqs]
    set high [tcl::mathfunc::max {*}$freqs]
    if {$target < $low || $target > $high} {
        measure::fail "target $target MHz is outside the curve's $low to $high MHz"
    }
    foreach vc0 [lrange $vcs 0 end-1] vc1 [lrange $vcs 1 end] f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] {
        if {($target - $f0) * ($target - $f1) <= 0} {
            return [expr {$vc0 + ($target - $f0) * ($vc1 - $vc0) / ($f1 - $f0)}]
        }
    }
}

# band with the most relative margin at its nearer edge; ties go to the lower band
proc measure::choose_band {table fmin fmax} {
    if {[dict size $table] == 0} {
        measure::fail "choose_band on an empty table"
    }
    set best {}
    foreach band [lsort -dictionary [dict keys $table]] {
        set ends [dict get $table $band]
        if {[llength $ends] != 2} {
            measure::fail "band $band needs two frequencies, has \"$ends\""
        }
        set f_low [tcl::mathfunc::min {*}$ends]
        set f_high [tcl::mathfunc::max {*}$ends]
        set margin [expr {min($fmin - $f_low, $f_high - $fmax)}]
        set margin_pct [expr {100.0 * min(1.0 - double($f_low) / $fmin, double($f_high) / $fmax - 1.0)}]
        if {$best eq "" || $margin_pct > [dict get $best margin_pct]} {
            set best [dict create band $band f_low_mhz $f_low f_high_mhz $f_high margin_mhz $margin \
                margin_pct $margin_pct]
        }
    }
    dict set best covered [expr {[dict get $best margin_pct] >= 0 ? 1 : 0}]
    return $best
}

# trapezoid average with the ends interpolated
proc measure::mean_between {t v t1 t2} {
    measure::check_wave $t $v
    if {$t1 >= $t2} {
        measure::fail "mean_between needs t1 < t2, got $t1 and $t2"
    }
    if {$t1 < [lindex $t 0] || $t2 > [lindex $t end]} {
        measure::fail "window $t1 to $t2 s is outside the record [lindex $t 0] to [lindex $t end] s"
    }
    set area 0.0
    set ta [lindex $t 0]
    set va [lindex $v 0]
    foreach tb [lrange $t 1 end] vb [lrange $v 1 end] {
        if {$tb > $t1 && $ta < $t2} {
            set left [expr {max($ta, $t1)}]
            set right [expr {min($tb, $t2)}]
            set slope [expr {($vb - $va) / ($tb - $ta)}]
            set v_left [expr {$va + $slope * ($left - $ta)}]
            set v_right [expr {$va + $slope * ($right - $ta)}]
            set area [expr {$area + 0.5 * ($v_left + $v_right) * ($right - $left)}]
        }
        set ta $tb
        set va $vb
    }
    return [expr {$area / ($t2 - $t1)}]
}

# the time of the last sample at or above level, or "" when there is none
proc measure::last_above {t v level} {
    measure::check_wave $t $v
    set result ""
    foreach time $t value $v {
        if {$value >= $level} {
            set result $time
        }
    }
    return $result
}

# the entry of times nearest to target; the earlier one on a tie
proc measure::nearest {times target} {
    if {[llength $times] == 0} {
        measure::fail "nearest: no times"
    }
    set best ""
    foreach time $times {
        if {![measure::is_number $time]} {
            measure::fail "nearest: \"$time\" is not a number"
        }
        if {$best eq "" || abs($time - $target) < abs($best - $target) ||
            (abs($time - $target) == abs($best - $target) && $time < $best)} {
            set best $time
        }
    }
    return $best
}

# the last sample of every column of a wave from read_wrdata, the time left out
proc measure::last_row {wave} {
    if {![dict exists $wave time]} {
        measure::fail "last_row: the wave has no time column"
    }
    set result [dict create]
    dict for {name values} $wave {
        if {$name eq "time"} {
            continue
        }
        if {[llength $values] == 0} {
            measure::fail "last_row: column $name is empty"
        }
        dict set result $name [lindex $values end]
    }
    return $result
}

# largest forward well bias over a wave from read_wrdata: max over time of max(VDD - VNW, VPW)
proc measure::forward_bias {wave vdd vnw vpw} {
    foreach key [list time $vdd $vnw $vpw] {
        if {![dict exists $wave $key]} {
            measure::fail "forward_bias: the wave has no column $key"
        }
    }
    set supply [dict get $wave $vdd]
    set nwell [dict get $wave $vnw]
    set pwell [dict get $wave $vpw]
    measure::check_wave [dict get $wave time] $supply
    measure::check_wave $supply $nwell
    measure::check_wave $supply $pwell
    set worst ""
    foreach s $supply n $nwell p $pwell {
        set bias [expr {max($s - $n, $p)}]
        if {$worst eq "" || $bias > $worst} {
            set worst $bias
        }
    }
    return $worst
}

# largest forward well bias over wrdata files; a file counts when it holds v(vdd) and the ring's
# two well nodes (v(...xring.vnw) and v(...xring.vpw)). Returns the bias and the file's name.
proc measure::well_bias_files {paths} {
    set best {}
    foreach path $paths {
        set wave [measure::read_wrdata $path]
        set names [dict keys $wave]
        set nwell [lsearch -inline -glob $names {v(*xring.vnw)}]
        set pwell [lsearch -inline -glob $names {v(*xring.vpw)}]
        if {$nwell eq "" || $pwell eq "" || "v(vdd)" ni $names} {
            continue
        }
        set bias [measure::forward_bias $wave v(vdd) $nwell $pwell]
        if {$best eq "" || $bias > [lindex $best 0]} {
            set best [list $bias [file tail $path]]
        }
    }
    if {$best eq ""} {
        measure::fail "none of [llength $paths] files holds v(vdd) and the ring's well nodes"
    }
    return $best
}

# Runts and bumps of v judged against the supply at each sample, from the last sample at or before
# from at which v was at most 10% of the supply. A pulse under way at from is judged whole.
proc measure::supply_runts {t v supply period from} {
    measure::check_wave $t $v
    measure::check_wave $t $supply
    set start ""
    foreach time $t value $v level $supply {
        if {$time > $from} {
            break
        }
        if {$level > 0 && $value <= 0.1 * $level} {
            set start $time
        }
    }
    if {$start eq ""} {
        measure::fail "the signal is never low before [expr {$from * 1e9}] ns"
    }
    set times {}
    set ratios {}
    foreach time $t value $v level $supply {
        if {$time >= $start} {
            if {$level <= 0} {
                measure::fail "no supply at [expr {$time * 1e9}] ns"
            }
            lappend times $time
            lappend ratios [expr {$value / $level}]
        }
    }
    set pulses [measure::pulses $times $ratios 0.5]
    return [expr {[measure::runts $pulses $period 1.0] + [measure::bumps $times $ratios 1.0 0.5]}]
}

# mean delay of each edge of an output after the last edge of the same sense at the input, for
# output edges after from; used for the rise and fall delay of a clock path
proc measure::edge_delay {t input output threshold edge from} {
    set sources [measure::crossings $t $input $threshold $edge]
    set delays {}
    foreach crossing [measure::crossings $t $output $threshold $edge] {
        if {$crossing < $from} {
            continue
        }
        set before ""
        foreach source $sources {
            if {$source >= $crossing} {
                break
            }
            set before $source
        }
        if {$before ne ""} {
            lappend delays [expr {$crossing - $before}]
        }
    }
    if {[llength $delays] < 3} {
        measure::fail "[llength $delays] $edge edges of the output after $from s, at least 3 are needed"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}
