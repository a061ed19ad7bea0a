source [file join [file dirname [file normalize [info script]]] completion.tcl]

namespace eval node_nets {
    variable nodes {s1p s1n s2p s2n s3p s3n}
}

# the row a capacitor's far net falls in: band plates together, well junctions apart
proc node_nets::row {element net} {
    set net [string tolower $net]
    if {[string match -nocase cwell* $element]} {
        return "$net, well junction"
    }
    if {[regexp {^xband[123]_bot[ud][np]$} $net]} {
        return "band plates"
    }
    return $net
}

# fF of the stage nodes' capacitor lines, as a dict of row -> node -> fF
proc node_nets::table {netlist} {
    variable nodes
    set table {}
    set found {}
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] capacitor] {
        lassign $item - element a b value
        foreach near [list $a $b] far [list $b $a] {
            set near [string tolower $near]
            if {$near ni $nodes || [string equal -nocase $near $far]} {
                continue
            }
            dict set found $near 1
            set key [row $element $far]
            if {![dict exists $table $key $near]} {
                dict set table $key $near 0.0
            }
            dict set table $key $near [expr {[dict get $table $key $near] + $value * 1e15}]
        }
    }
    foreach node $nodes {
        if {![dict exists $found $node]} {
            completion::fail "the node $node has no capacitor line"
        }
    }
    return $table
}

proc node_nets::print {table} {
    variable nodes
    puts [format "%-22s%s" "towards" [join [lmap node $nodes {format %8s $node}] ""]]
    foreach node $nodes {
        set total($node) 0.0
    }
    foreach key [lsort [dict keys $table]] {
        set cells {}
        foreach node $nodes {
            set value [expr {[dict exists $table $key $node] ? [dict get $table $key $node] : 0.0}]
            set total($node) [expr {$total($node) + $value}]
            lappend cells [format %8.2f $value]
        }
        puts [format "%-22s%s" $key [join $cells ""]]
    }
    puts [format "%-22s%s" total [join [lmap node $nodes {format %8.2f $total($node)}] ""]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/node_nets.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set handle [open [lindex $argv 0]]
        set text [read $handle]
        close $handle
        node_nets::print [node_nets::table [completion::read_netlist $text]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
