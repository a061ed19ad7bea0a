# Run by `make pex` from the project's root. Magic reads the ring's GDS and
# writes, into build/pex/cells, each leaf cell extracted alone (CELL.spice) and
# last the table cells.txt for scripts/ring_pex.tcl, with lines
#   cell CELL                     a leaf cell, extracted alone
#   class MODEL CLASS             Magic's resistance class of the model's source and drain
#   tap NET CLASS AREA PERIMETER  a net's tap diffusion in that class, um2 and um

set layout build/layout/tileclock_ring.gds
set top tileclock_ring
set out build/pex/cells

# the settings of signoff's own extraction
proc extract_alone {cell} {
    load $cell
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
}

# node name -> flat list of area and perimeter per resistance class, in internal units
proc ext_nodes {file} {
    set handle [open $file]
    set nodes {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(node|substrate) "([^"]+)" \S+ \S+ \S+ \S+ \S+ (.*)$} $line - - name values]} {
            dict set nodes $name $values
        }
    }
    close $handle
    return $nodes
}

# Each terminal of a lone MOS cell carries its own area and perimeter (the last
# field of the terminal on the device line). The class in which the terminal's
# node holds the same pair is the one where Magic sums that model's diffusion.
proc diffusion_class {cell} {
    set nodes [ext_nodes $cell.ext]
    set handle [open $cell.ext]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {![regexp {^device \S+ (sky130_fd_pr__[np]fet_\S+) } $line - model]} {
            continue
        }
        if {![regexp {"([^"]+)" \d+ (\d+),(\d+)\s*$} $line - node area perimeter]} {
            error "$cell: no terminal area on '$line'"
        }
        set index 0
        foreach {a p} [dict get $nodes $node] {
            if {$a == $area && $p == $perimeter} {
                return [list $model $index]
            }
            incr index
        }
        error "$cell: no class of node $node holds its terminal's $area,$perimeter"
    }
    return {}
}

if {[catch {
    crashbackups stop
    drc off
    gds read $layout
    file mkdir $out
    cd $out
    set unit [cif scale out]
    set table {}

    # leaf cells alone
    array set class {}
    foreach cell [lsort [cellname list allcells]] {
        if {$cell eq $top || [string match (*) $cell] || [llength [cellname list children $cell]] > 0} {
            continue
        }
        extract_alone $cell
        lappend table "cell $cell"
        set found [diffusion_class $cell]
        if {[llength $found] == 0} {
            continue
        }
        lassign $found model index
        if {[info exists class($model)] && $class($model) != $index} {
            error "$model has its diffusion in classes $class($model) and $index"
        }
        set class($model) $index
    }
    foreach model [lsort [array names class]] {
        lappend table "class $model $class($model)"
    }

    # Taps: the ring flattened, with the devices' source, drain and channel
    # erased, so that each net's diffusion is its taps alone.
    load $top
    select top cell
    flatten ${top}_taps
    load ${top}_taps
    select top cell
    erase ndiff,ndc,pdiff,pdc,nfet,pfet
    extract_alone ${top}_taps
    set classes [lsort -unique -integer [lmap model [array names class] {set class($model)}]]
    dict for {net values} [ext_nodes ${top}_taps.ext] {
        foreach index $classes {
            lassign [lrange $values [expr {2 * $index}] [expr {2 * $index + 1}]] area perimeter
            if {$area > 0} {
                lappend table [format "tap %s %d %.6g %.6g" $net $index \
                    [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}]]
            }
        }
    }

    set handle [open cells.txt w]
    puts $handle [join $table \n]
    close $handle
} problem]} {
    puts "Error: $problem"
}
quit -noprompt
