# Fingers of one schematic device are summed (a device given with m takes the
# fingers of its own width), and dummies (every terminal on one net) are listed. Widths, areas and capacitor sizes must agree. Perimeters
# are printed only, because each extra finger adds its own diffusion ends.
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/ring_compare.tcl COMPLETED_NETLIST"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] completion.tcl]
set schematics {ip/tileclock_ring.spice ip/tileclock_cell.spice ip/tileclock_band.spice ip/tileclock_bias.spice}

# schematic

set subcircuits {}
foreach path $schematics {
    set handle [open $path]
    set name ""
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            "" - {\**} {}
            .subckt {
                set name [lindex $words 1]
                dict set subcircuits $name ports [lrange $words 2 end]
                dict set subcircuits $name lines {}
            }
            .ends {set name ""}
            x* {dict with subcircuits $name {lappend lines $words}}
            default {
                puts stderr "ring_compare: unread line '$line' in $path"
                exit 1
            }
        }
    }
    close $handle
}

# Flat devices of a subcircuit as {path model nets parameters}, its inner nets
# named as signoff names them (x1/n becomes x1_n).
proc flatten {name map prefix} {
    global subcircuits
    set devices {}
    foreach words [dict get $subcircuits $name lines] {
        set count [lsearch -glob $words *=*]
        set count [expr {$count < 0 ? [llength $words] : $count}]
        set cell [lindex $words $count-1]
        set nets {}
        foreach net [lrange $words 1 $count-2] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        set element [lindex $words 0]
        if {[dict exists $subcircuits $cell]} {
            set inner {}
            foreach port [dict get $subcircuits $cell ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $cell $inner "$prefix${element}_"]
            continue
        }
        set parameters {}
        foreach word [lrange $words $count end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        lappend devices [list $prefix$element $cell $nets $parameters]
    }
    return $devices
}

set top tileclock_ring
set map {}
foreach port [dict get $subcircuits $top ports] {
    dict set map $port $port
}
set schematic [flatten $top $map ""]

# completed extraction

set handle [open [lindex $argv 0]]
set layout {}
foreach item [dict get [completion::read_netlist [read $handle]] items] {
    lassign $item kind element nets model parameters
    if {$kind eq "device"} {
        lappend layout [list $element $model [lmap net $nets {string tolower $net}] $parameters]
    }
}
close $handle

proc parameter {parameters key} {
    return [expr {[dict exists $parameters $key] ? [dict get $parameters $key] : 0}]
}

# the fingers that one line stands for
proc finger_count {parameters} {
    return [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
}

# a size or a junction of all the fingers that one line stands for
proc total {parameters key} {
    return [expr {[finger_count $parameters] * [parameter $parameters $key]}]
}

proc differs {a b} {
    return [expr {abs($a - $b) > 0.005 * max(abs($a), abs($b)) + 1e-4}]
}

set status 0
set used {}
set rows {}
foreach device $schematic {
    lassign $device path model nets parameters
    set fingers {}
    set index 0
    foreach finger $layout {
        lassign $finger element other others values
        if {$other eq $model && [expr {[completion::mim $model]
                ? $others eq $nets
                : [lindex $others 1] eq [lindex $nets 1] && [lindex $others 3] eq [lindex $nets 3]
                  && [lsort [lrange $others 0 2]] eq [lsort [lrange $nets 0 2]]
                  && ![differs [parameter $values l] [parameter $parameters l]]
                  && (![dict exists $parameters m] || ![differs [parameter $values w] [parameter $parameters w]])}]} {
            lappend fingers $finger
            lappend used $index
        }
        incr index
    }
    if {[llength $fingers] == 0} {
        lappend rows "$path: no device in the layout"
        set status 1
        continue
    }
    if {[completion::mim $model]} {
        set sizes [lsort -unique [lmap finger $fingers {list [parameter [lindex $finger 3] w] [parameter [lindex $finger 3] l]}]]
        set verdict [expr {[llength $fingers] == 1 && ![differs [lindex $sizes 0 0] [parameter $parameters w]]
            && ![differs [lindex $sizes 0 1] [parameter $parameters l]] ? "same" : "DIFFERS"}]
        lappend rows [format "%-22s mim %s x %s, layout %s: %s" $path [parameter $parameters w] [parameter $parameters l] [join $sizes ,] $verdict]
        if {$verdict ne "same"} {
            set status 1
        }
        continue
    }
    # diffusion by net: the schematic's drain and source against the fingers'
    set width 0.0
    set count 0
    array unset area
    array unset perimeter
    foreach {net a p} [list [lindex $nets 0] ad pd [lindex $nets 2] as ps] {
        set area(s,$net) [expr {[info exists area(s,$net)] ? $area(s,$net) : 0.0}]
        set area(s,$net) [expr {$area(s,$net) + [total $parameters $a]}]
        set perimeter(s,$net) [expr {([info exists perimeter(s,$net)] ? $perimeter(s,$net) : 0.0) + [total $parameters $p]}]
        set area(l,$net) 0.0
        set perimeter(l,$net) 0.0
    }
    foreach finger $fingers {
        lassign $finger - - others values
        set width [expr {$width + [total $values w]}]
        incr count [finger_count $values]
        foreach {net a p} [list [lindex $others 0] ad pd [lindex $others 2] as ps] {
            set area(l,$net) [expr {$area(l,$net) + [total $values $a]}]
            set perimeter(l,$net) [expr {$perimeter(l,$net) + [total $values $p]}]
        }
    }
    set verdict [expr {[differs $width [total $parameters w]] ? "WIDTH DIFFERS" : "same width and areas"}]
    set text ""
    foreach net [lsort -unique [list [lindex $nets 0] [lindex $nets 2]]] {
        append text [format " %s %.4g/%.4g um2 %.4g/%.4g um;" $net $area(s,$net) $area(l,$net) $perimeter(s,$net) $perimeter(l,$net)]
        if {[differs $area(s,$net) $area(l,$net)]} {
            set verdict "AREA DIFFERS"
        }
    }
    if {$verdict ne "same width and areas"} {
        set status 1
    }
    lappend rows [format "%-22s %d x w %.4g/%.4g:%s %s" $path $count [total $parameters w] $width $text $verdict]
}

set index 0
foreach finger $layout {
    lassign $finger element model nets
    if {$index ni $used} {
        if {[llength [lsort -unique $nets]] == 1} {
            lappend rows "$element: dummy $model w [parameter [lindex $finger 3] w] on [lindex $nets 0]"
        } else {
            lappend rows "$element: not in the schematic ($model [join $nets])"
            set status 1
        }
    }
    incr index
}
puts "schematic/layout, per source and drain net: area, perimeter"
puts [join $rows \n]
exit $status
