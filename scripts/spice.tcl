package provide tileclock_spice 1.0

namespace eval spice {
    variable root [pwd]
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice: environment variable $name is not set"
    }
    return $::env($name)
}

proc spice::vdd {} {
    return [spice::env SIGNOFF_VDD]
}

# figures go to stdout as "name = value"; everything else to stderr
proc spice::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

proc spice::note {text} {
    puts stderr $text
}

# one deck, one ngspice process, one thread
proc spice::run {name body} {
    variable root
    set dir [spice::env SIGNOFF_DIR]
    set header [spice::env SIGNOFF_HEADER]
    set netlist [spice::env SIGNOFF_NETLIST]

    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init

    set kit [file join $dir kit_$name.spice]
    spice::kit_cells $body $kit

    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "* tileclock $name"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include $kit"
    puts $out $body
    puts $out ".end"
    close $out

    set log [file join $dir $name.log]
    set start [clock milliseconds]
    set cpu_start [spice::child_cpu]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2>&1"} result]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text ""
    if {[file exists $log]} {
        set chan [open $log]
        set text [read $chan]
        close $chan
    }
    if {$status} {
        error "spice: ngspice failed on $name ($result), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|could not find|unknown subckt} $line]} {
            error "spice: $name: $line (see $log)"
        }
    }
    spice::note [format "ngspice %s: %.1f s, %.1f s CPU" $name $seconds [expr {[spice::child_cpu] - $cpu_start}]]
    return $text
}

# CPU seconds of the finished child processes of this one (utime and stime of waited-for children)
proc spice::child_cpu {} {
    set chan [open /proc/self/stat]
    set fields [split [regsub {^.*\) } [read $chan] ""]]
    close $chan
    # fields from the state onwards: cutime and cstime are the 14th and 15th
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# the path of a waveform file that a deck wrote with wrdata
proc spice::data {file} {
    return [file join [spice::env SIGNOFF_DIR] $file]
}

# a load that the configuration does not list as a cell comes from its schematic in ip/
proc spice::load {cell} {
    set chan [open [spice::env SIGNOFF_NETLIST]]
    set text [read $chan]
    close $chan
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        return ""
    }
    return [spice::include ip/$cell.spice]
}

proc spice::include {path} {
    variable root
    return ".include [file join $root $path]"
}

# the kit's standard cells that a deck and its included files instantiate, copied from the kit's netlist
proc spice::kit_cells {body path} {
    set text $body
    foreach {line file} [regexp -all -inline -line {^\.include\s+(\S+)} $body] {
        set chan [open $file]
        append text \n [read $chan]
        close $chan
    }
    set library [spice::kit_library]
    set out [open $path w]
    puts $out "* copied from the kit's sky130_fd_sc_hd netlist"
    foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
        if {![dict exists $library $cell]} {
            close $out
            error "spice: the kit has no cell $cell"
        }
        puts $out [dict get $library $cell]
    }
    close $out
}

# every subcircuit of the kit's cell netlist by name, read once a process
proc spice::kit_library {} {
    variable kit_library
    variable kit_cells
    if {[info exists kit_cells]} {
        return $kit_cells
    }
    set chan [open [file join [spice::env PDK_ROOT] $kit_library]]
    set lines [split [read $chan] \n]
    close $chan
    set kit_cells [dict create]
    set cell ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            set subckt {}
        }
        if {$cell ne ""} {
            lappend subckt $line
            if {[regexp {^\.ends} $line]} {
                dict set kit_cells $cell [join $subckt \n]
                set cell ""
            }
        }
    }
    return $kit_cells
}

# the instance of a kit cell in the routed sequencer that drives a net, as {name nodes}; the net is
# the cell's output, the last node before the cell name
proc spice::sequencer_cell {cell net} {
    variable root
    set chan [open [file join $root build/flow/tileclock_seq.spice]]
    set text [read $chan]
    close $chan
    if {![regexp -line "^(x\\S+)\\s+(.*\\s$net)\\s+sky130_fd_sc_hd__${cell}\\s*\$" $text -> name nodes]} {
        error "spice: the sequencer netlist has no $cell driving $net"
    }
    return [list $name [regexp -all -inline {\S+} $nodes]]
}
