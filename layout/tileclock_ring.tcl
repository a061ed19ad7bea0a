# device sizes in um as in ip/: model, whole width, length, fingers
array set device {
    main          {nfet 4.9  0.25 2}
    aux           {pfet 1    0.15 1}
    diode         {pfet 1.14 0.15 2}
    cross         {pfet 0.8  0.15 1}
    varactor      {pfet 7.44 4    1}
    switch_unit   {nfet 1.5  0.15 1}
    switch_double {nfet 3    0.15 1}
    holder        {pfet 0.42 4    1}
    footer        {nfet 15   0.15 6}
    d2s_copy      {nfet 1    0.15 1}
    enable_p      {pfet 0.42 0.15 1}
    enable_n      {nfet 0.42 0.15 1}
    clamp         {pfet 600  0.15 120}
    sink          {nfet 1.5  3.2  1}
    nwell_switch  {pfet 2    0.15 1}
    source        {pfet 0.42 20   1}
    mirror        {nfet 1.8  0.5  1}
    level_shift   {nfet 0.84 0.5  1}
    level_set     {nfet 4.8  3.4  1}
    shift         {nfet 0.42 0.5  1}
    reference     {pfet 0.42 20   1}
    ref_diode     {nfet 1.68 4    1}
    set_sink      {nfet 3.36 4    1}
    replica_p     {pfet 0.84 0.3  1}
    sense         {nfet 0.5  20   1}
    replica_n     {nfet 0.84 0.5  1}
    feed_on       {pfet 2    0.15 1}
    feed          {pfet 2.2  1    1}
    follower      {nfet 69   0.5  162}
    loop          {nfet 1    0.15 1}
    shunt         {nfet 10   0.15 10}
    restore       {nfet 2    0.5  2}
    restore_on    {pfet 2    0.15 1}
    join          {nfet 20   0.15 10}
    preset        {nfet 0.42 0.15 1}
    pwell_switch  {nfet 2    0.15 1}
}

# mim capacitors in um: w, l
array set capacitor {
    unit       {6.1 6.1}
    double     {8.63 8.63}
    kick       {2 2}
    hold_level {24 24}
    hold_drive {32 32}
    hold_pwell {12 12}
}

# well drive

# The n-well clamp's fingers stand in rows below the end of the loads' row,
# in the same well. The follower's fingers per row, from the bottom: the
# first row holds the set well in its middle, so that the set follower
# stands on the follower's axis in one row with it.
set clamp_rows 4
set follower_rows {8 22 22 22 22 22 22 22}

# fingers {kind gate drain source} from the left, a drain of "gate" tied to
# the gate beside the device and a gate of "drain" tied to the drain; kinds
# without an index are single fingers or dummies
set set_well {
    {shift drain pwset pwset} {replica_n repb gate vss} {shift level vdd pwset} {mirror repb level vss}
    {shift drain pwset pwset}
}
set follower_finger {follower level fold pwd}
set follower_dummy {follower drain pwd pwd}
set restore_finger {restore level rsup pwd}

# The rest of the drive in one row below the drive's deep n-well and the
# band banks, in groups by well, each placed after the one before, under the
# follower's fold spine (so that the fold node's wiring stays short) or under
# the set well. The long pull-up chains stand in two columns between that row
# and the banks.
set drive_chains {source 5 level reference 5 ref}
set drive_groups {
    vdd next {{enable_p ring_en enb vdd} {nwell_switch ring_en vnw vdd} {restore_on enb rsup vdd}}
    vss next {{enable_n ring_en enb vss} {sink ring_en vnw vss} {pwell_switch enb vpw vss} {join ring_en pwd vpw}}
    vss next {
        {level_shift level gate clampmid} {level_set clampmid gate vss} {ref_diode ref gate vss}
        {sense repa gate repb} {set_sink ref pwset vss} {preset enb pwd pwset}
    }
    vdd fold {{feed_on enb feedon vdd} {feed vss fold feedon}}
    vss next {{loop fold gate vss} {shunt fold vpw vss}}
    repa set {{replica_p repa gate vdd}}
}

# stage nets: inp inn auxp auxn outp outn
array set stage {
    1 {s3n s3p s2n s2p s1p s1n}
    2 {s1p s1n s3n s3p s2p s2n}
    3 {s2p s2n s1p s1n s3p s3n}
}
set d2s_copies {1 2}

# The outputs on each bank's halves, from the left. Bank 1 is mirrored, so
# s1n lands straight below its cell and the s1p jog ends clear of the cell
# rows, where the kick sits.
set bank_sides {1 {outp outn} 2 {outn outp} 3 {outn outp}}

set out build/layout
file mkdir $out

# The bus runs in phase order (60 degrees between neighbours, none 180) and at
# a wider pitch, because its coupling is the largest on the stage nodes. In
# the channels the outputs lie next to the rows with a well or footer track
# between them, and the output whose stubs cross more tracks alternates from
# channel to channel.
set bus {s1p s2p s3p s1n s2n s3n}
set bus_pitch 1.0

# geometry in um: track pitch, spine offsets from a column's centre, the gap
# between capacitors, the supplies' wide tracks and Magic's internal unit
set pitch 0.6
array set spread {node 2.2 aux 1.4 in 0.6}
set gap 1.4
# The cells' shift left of bank 2's centre, and how far a stage spine lands
# from the edge of a top plate on the side of its bottom plate strip.
set cell_shift 4.0
set strip_margin 2.5
set wide {vdd vss}
# The deep n-well ring's VDD track lies next to the wide VSS track of its
# channel and carries only what the ring collects.
set narrow {C1,vdd}
set unit 0.005

proc grid {value} {
    return [expr {round($value / $::unit) * $::unit}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

# Metal 1 drawn here is kept in metal1, so that the guard rings' metal can
# keep clear of it.
proc rect {layer x0 y0 x1 y1} {
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    box values {*}[lmap value $box {um $value}]
    paint $layer
    if {$layer eq "m1"} {
        lappend ::metal1 $box
    }
}

proc via {level x y} {
    set half [dict get {0 0.085 1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    switch $level {
        0 {
            sky130::mcon_draw
            lappend ::metal1 [list [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]]
        }
        1 {
            # the lower metal runs on along the stub or spine, the upper along the track
            paint via1
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
        2 {
            paint via2
            rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        }
        3 {sky130::via3_draw}
    }
}

# m2 to m4 through the m3 between them, one track pitch below the m2 (or above)
proc stack {x y {up 0}} {
    set y4 [expr {$up ? $y + $::pitch : $y - $::pitch}]
    via 2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {min($y, $y4) - 0.25}] [expr {$x + 0.25}] [expr {max($y, $y4) + 0.25}]
    via 3 $x $y4
}

proc union {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc to_um {box} {
    return [lmap value $box {expr {$value * $::unit}}]
}

# device cells

# A kind such as diode.2 is the second finger of the diode load. Fingers are
# drawn on the 0.01 um grid as evenly as it allows, the first ones 0.01 um
# wider where the width does not divide, and a kind without an index (a
# dummy) is drawn as the first finger. Each size is made and measured once:
# the S/D contacts, the top poly contact, the diffusion and a p-channel
# device's well, all relative to the cell origin, which Magic puts at the bbox
# centre.
proc device_cell {kind} {
    global device part
    if {[info exists part($kind,cell)]} {
        return $part($kind,cell)
    }
    lassign [split $kind .] base index
    lassign $device($base) model width length fingers
    set each [expr {floor($width / double($fingers) / 0.01 + 1e-6) * 0.01}]
    set wider [expr {round(($width - $each * $fingers) / 0.01)}]
    if {($index eq "" ? 1 : $index) <= $wider} {
        set each [expr {$each + 0.01}]
    }
    set size [format "%s %.2f %s" $model $each $length]
    if {![info exists part($size,cell)]} {
        measure_cell $size $model $each $length
    }
    foreach name {cell box pc contact diffusion left right middle well} {
        if {[info exists part($size,$name)]} {
            set part($kind,$name) $part($size,$name)
        }
    }
    return $part($kind,cell)
}

proc measure_cell {size model each length} {
    global part
    # long gates get a short contact, clear of the jumpers between stacked rows
    set cover [expr {$length >= 8 ? 40 : 100}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
        w [format %.3f $each] l $length nf 1 guard 0 topc 1 botc 0 polycov $cover viagate $cover]
    set contact [expr {$model eq "nfet" ? "ndc" : "pdc"}]
    set diffusion [expr {$model eq "nfet" ? "ndiff" : "pdiff"}]
    load $cell
    foreach {name layer} [list box {} pc pc contact $contact diffusion $diffusion] {
        select top cell
        if {$layer ne ""} {
            select clear
            select area $layer
            set found [select bbox]
        } else {
            set found [box values]
        }
        set part($size,$name) [to_um $found]
    }
    lassign $part($size,contact) cx0 cy0 cx1 cy1
    lassign $part($size,diffusion) dx0 dy0 dx1 dy1
    set part($size,left) [expr {$cx0 + 0.085}]
    set part($size,right) [expr {$cx1 - 0.085}]
    set part($size,middle) [expr {($cy0 + $cy1) / 2.0}]
    set part($size,diffusion) [list [expr {min($cx0, $dx0)}] [expr {min($cy0, $dy0)}] \
        [expr {max($cx1, $dx1)}] [expr {max($cy1, $dy1)}]]
    if {$model eq "pfet"} {
        select top cell
        select clear
        select area nwell
        set part($size,well) [to_um [select bbox]]
    }
    set part($size,cell) $cell
    load tileclock_ring
}

# Distances from the diffusion centre to the cell's lower and upper edges,
# with the gate contact below the diffusion when the device is flipped.
proc reach {kind flipped} {
    global part
    device_cell $kind
    lassign $part($kind,box) x0 y0 x1 y1
    set middle $part($kind,middle)
    set below [expr {$middle - $y0}]
    set above [expr {$y1 - $middle}]
    return [expr {$flipped ? [list $above $below] : [list $below $above]}]
}

# The x of a finger's gate contact, drain or source strip, placed at x.
proc terminal_x {kind x mirrored role} {
    global part
    device_cell $kind
    set sx [expr {$mirrored ? -1 : 1}]
    switch $role {
        gate {
            lassign $part($kind,pc) px0 - px1 -
            return [expr {$x + $sx * ($px0 + $px1) / 2.0}]
        }
        drain {return [expr {$x + $sx * $part($kind,left)}]}
        source {return [expr {$x + $sx * $part($kind,right)}]}
    }
}

# Place one finger with its diffusion centred on (x, y). Returns the gate
# contact, the two S/D strips and the cell box in layout coordinates.
proc finger {kind x y {flipped 0} {mirrored 0}} {
    global part
    set cell [device_cell $kind]
    set sy [expr {$flipped ? -1 : 1}]
    set sx [expr {$mirrored ? -1 : 1}]
    set origin_y [expr {$y - $sy * $part($kind,middle)}]
    set orient [dict get {00 0 01 h 10 v 11 180} $flipped$mirrored]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $origin_y]
    lassign $part($kind,pc) px0 py0 px1 py1
    set gate [list [terminal_x $kind $x $mirrored gate] [expr {$origin_y + $sy * ($py0 + $py1) / 2.0}]]
    set drain [list [terminal_x $kind $x $mirrored drain] $y]
    set source [list [terminal_x $kind $x $mirrored source] $y]
    set placed [list gate $gate drain $drain source $source]
    foreach name {box well diffusion} {
        if {![info exists part($kind,$name)]} {
            continue
        }
        lassign $part($kind,$name) bx0 by0 bx1 by1
        set ys [lsort -real [list [expr {$origin_y + $sy * $by0}] [expr {$origin_y + $sy * $by1}]]]
        set xs [lsort -real [list [expr {$x + $sx * $bx0}] [expr {$x + $sx * $bx1}]]]
        lappend placed $name [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
    }
    return $placed
}

proc cap_cell {kind} {
    global capacitor part
    if {[info exists part(cap_$kind,cell)]} {
        return $part(cap_$kind,cell)
    }
    lassign $capacitor($kind) width length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    load $cell
    select top cell
    set part(cap_$kind,box) [to_um [box values]]
    select clear
    select area mimcap
    set part(cap_$kind,mim) [to_um [select bbox]]
    set part(cap_$kind,cell) $cell
    load tileclock_ring
    return $cell
}

# Place a capacitor by the lower left corner of its cell. The bottom plate
# strip is on the right, or on the left when mirrored. Returns the cell box,
# the mim box and the x of the strip.
proc capacitor {kind x y {mirrored 0}} {
    global part
    set cell [cap_cell $kind]
    lassign $part(cap_$kind,box) bx0 by0 bx1 by1
    set ox [expr {$x - ($mirrored ? -$bx1 : $bx0)}]
    set oy [expr {$y - $by0}]
    box values 0 0 0 0
    getcell $cell [expr {$mirrored ? "h" : "0"}] child 0 0 parent [um $ox] [um $oy]
    set sx [expr {$mirrored ? -1 : 1}]
    lassign $part(cap_$kind,mim) mx0 my0 mx1 my1
    set mim [lsort -real [list [expr {$ox + $sx * $mx0}] [expr {$ox + $sx * $mx1}]]]
    set strip [expr {$ox + $sx * ($bx1 - 0.26)}]
    return [list box [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]] \
        mim [list [lindex $mim 0] [expr {$oy + $my0}] [lindex $mim 1] [expr {$oy + $my1}]] strip $strip]
}

# tracks and stubs

# Channels hold horizontal m2 tracks, listed from the bottom.
proc channel {name bottom nets {step 0}} {
    global track pitch
    set step [expr {$step > 0 ? $step : $pitch}]
    set y [expr {$bottom + 0.4 + $step / 2.0}]
    foreach net $nets {
        set track($name,$net) [grid $y]
        set y [expr {$y + $step}]
    }
    return [grid [expr {$y - $step / 2.0 + 0.4}]]
}

proc channel_height {count} {
    return [expr {0.8 + $count * $::pitch}]
}

# The drive's channels are planned before they are drawn: every stub and
# spine that will reach a channel is listed with its net and x, and nets
# whose pieces do not come near each other share a track. Nets given as low
# or high keep a track of their own at the bottom or the top, and a low of
# "-" leaves a track empty.
proc plan {name net x} {
    lappend ::uses($name) [list $net $x]
}

proc allocate {name {low {}} {high {}}} {
    global uses slot
    set spans {}
    foreach use $uses($name) {
        lassign $use net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set count 0
    foreach net $low {
        if {$net eq "-"} {
            incr count
        } elseif {[dict exists $spans $net]} {
            set slot($name,$net) $count
            incr count
        }
    }
    set ends {}
    set middle {}
    dict for {net span} $spans {
        if {$net ni $low && $net ni $high} {
            lappend middle [list $net {*}$span]
        }
    }
    foreach item [lsort -real -index 1 [lsort -index 0 $middle]] {
        lassign $item net a b
        set chosen -1
        for {set index 0} {$index < [llength $ends]} {incr index} {
            if {[lindex $ends $index] < $a - 0.75} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            lappend ends $b
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $b
        }
        set slot($name,$net) [expr {$count + $chosen}]
    }
    set count [expr {$count + [llength $ends]}]
    foreach net $high {
        if {[dict exists $spans $net]} {
            set slot($name,$net) $count
            incr count
        }
    }
    set ::slots($name) $count
    return $count
}

# Lay out a planned channel from its bottom; returns its top.
proc channel_at {name bottom} {
    global track slot pitch
    foreach key [array names slot $name,*] {
        set net [lindex [split $key ,] 1]
        set track($name,$net) [grid [expr {$bottom + 0.4 + ($slot($key) + 0.5) * $pitch}]]
    }
    return [grid [expr {$bottom + [channel_height $::slots($name)]}]]
}

proc note {name net segment x} {
    lappend ::points($name,$net,$segment) $x
}

# A vertical m1 stub from a device terminal to its track.
proc stub {point name net {segment all}} {
    lassign $point x y
    set level $::track($name,$net)
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
    via 1 $x $level
    note $name $net $segment $x
}

# A vertical m3 spine joining the listed tracks, {channel net segment} each.
proc spine {x items} {
    lappend ::spines $x
    set levels {}
    foreach item $items {
        lassign $item name net segment
        set level $::track($name,$net)
        lappend levels $level
        via 2 $x $level
        note $name $net $segment $x
    }
    set levels [lsort -real $levels]
    rect m3 [expr {$x - 0.165}] [lindex $levels 0] [expr {$x + 0.165}] [lindex $levels end]
}

proc draw_tracks {} {
    foreach key [lsort [array names ::points]] {
        lassign [split $key ,] name net segment
        set xs [lsort -real $::points($key)]
        set half [expr {$net in $::wide && [string is upper [string index $name 0]] && "$name,$net" ni $::narrow ? 0.25 : 0.14}]
        set y $::track($name,$net)
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half}]
    }
}

# taps

# A vertical tap column centred on x, with li and m1 over its whole length.
proc tap_column {type x y0 y1} {
    set contact [dict get {p psc n nsc} $type]
    set implant [dict get {p psd n nsd} $type]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    rect $implant [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.06}] [expr {$x + 0.115}] [expr {$y1 - 0.06}]
}

# A horizontal tap strip with li only, and one contact to m1 at x.
proc tap_strip {type x0 x1 y x} {
    set contact [dict get {p psc n nsc} $type]
    set implant [dict get {p psd n nsd} $type]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect $implant $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    via 0 $x $y
}

proc local {net} {
    return [expr {$net in {outn outp auxp auxn inp inn aux1 aux2 in1 in2 out botu botd}}]
}

# The centres of a row's fingers and whether each is mirrored. Matched rows
# keep one pitch; packed rows of unlike fingers keep one gap. The right half
# of a row is a mirror image of the left, or every finger right of axis when
# one is given.
proc row_places {fingers cx packed {axis ""}} {
    set count [llength $fingers]
    set step [row_pitch $fingers]
    set centres {}
    if {$packed} {
        set at 0
        foreach finger $fingers {
            set width [span [lindex $finger 0]]
            lappend centres [expr {$at + $width / 2.0}]
            set at [expr {$at + $width + 0.3}]
        }
        set shift [expr {$cx - ($at - 0.3) / 2.0}]
        set centres [lmap x $centres {expr {$x + $shift}}]
    } else {
        for {set index 0} {$index < $count} {incr index} {
            lappend centres [expr {$cx + ($index - ($count - 1) / 2.0) * $step}]
        }
    }
    set places {}
    set index 0
    foreach x $centres {
        set mirrored [expr {$axis eq "" ? $index >= $count / 2 : $x > $axis + 1e-6}]
        lappend places [list [grid $x] $mirrored]
        incr index
    }
    return $places
}

# The stubs that a row will draw, for the plan of the drive's channels.
proc plan_row {fingers cx gate_channel sd_channel {packed 0} {axis ""}} {
    foreach finger $fingers place [row_places $fingers $cx $packed $axis] {
        lassign $finger kind gate drain source
        lassign $place x mirrored
        if {$gate eq "drain"} {
            set gate ""
        }
        foreach {role net} [list gate $gate drain $drain source $source] {
            if {$net eq "" || $net eq "gate"} {
                continue
            }
            plan [expr {$role eq "gate" ? $gate_channel : $sd_channel}] $net [terminal_x $kind $x $mirrored $role]
        }
    }
}

# The outer diffusion edges of a row.
proc row_edges {fingers cx packed {axis ""}} {
    set places [row_places $fingers $cx $packed $axis]
    return [list [expr {[lindex $places 0 0] - [span [lindex $fingers 0 0]] / 2.0}] \
        [expr {[lindex $places end 0] + [span [lindex $fingers end 0]] / 2.0}]]
}

# Fingers in a row, centred on cx. Each finger is {kind gate drain source},
# with nets named by their track slots or mapped onto one by slots, as
# channel:net or net. A mapped net is local to k. The outer diffusion edges
# are left in row_span.
proc row {fingers cx y flipped gate_channel sd_channel k {slots {}} {packed 0} {axis ""}} {
    global row_span
    set row_span [row_edges $fingers $cx $packed $axis]
    set placed {}
    foreach finger $fingers place [row_places $fingers $cx $packed $axis] {
        lassign $finger kind gate drain source
        lassign $place x mirrored
        set ends [finger $kind $x $y $flipped $mirrored]
        if {$gate eq "drain"} {
            tie [dict get $ends drain] [dict get $ends gate]
            set gate ""
        }
        foreach role {drain source} {
            if {[set $role] eq "gate"} {
                tie [dict get $ends $role] [dict get $ends gate]
                set $role ""
            }
        }
        foreach {role net} [list gate $gate drain $drain source $source] {
            if {$net eq ""} {
                continue
            }
            set channel [expr {$role eq "gate" ? $gate_channel : $sd_channel}]
            set mapped 1
            if {[dict exists $slots $channel:$net]} {
                set net [dict get $slots $channel:$net]
            } elseif {[dict exists $slots $net]} {
                set net [dict get $slots $net]
            } else {
                set mapped 0
            }
            set segment [expr {[local $net] || $mapped ? $k : "all"}]
            stub [dict get $ends $role] $channel $net $segment
        }
        lappend placed $ends
    }
    return $placed
}

# An m1 tie from a drain strip to the gate contact beside it.
proc tie {drain gate} {
    lassign $drain dx dy
    lassign $gate gx gy
    rect m1 [expr {$dx - 0.13}] $dy [expr {$dx + 0.13}] $gy
    rect m1 $dx [expr {$gy - 0.13}] $gx [expr {$gy + 0.13}]
}

proc row_pitch {fingers} {
    global part
    set widest 0
    foreach finger $fingers {
        device_cell [lindex $finger 0]
        lassign $part([lindex $finger 0],diffusion) x0 y0 x1 y1
        set widest [expr {max($widest, $x1 - $x0)}]
    }
    return [expr {ceil(($widest + 0.3) / 0.05) * 0.05}]
}

proc row_reach {fingers flipped} {
    set below 0
    set above 0
    foreach finger $fingers {
        lassign [reach [lindex $finger 0] $flipped] down up
        set below [expr {max($below, $down)}]
        set above [expr {max($above, $up)}]
    }
    return [list $below $above]
}

proc width_of {fingers} {
    return [expr {[llength $fingers] * [row_pitch $fingers]}]
}

# Each device of a list becomes its fingers.
proc expand {devices} {
    set fingers {}
    foreach item $devices {
        lassign $item kind gate drain source
        set count [lindex $::device($kind) 3]
        if {$count == 1 || [string match *.* $kind]} {
            lappend fingers $item
            continue
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend fingers [list $kind.$index $gate $drain $source]
        }
    }
    return $fingers
}

proc span {kind} {
    device_cell $kind
    lassign $::part($kind,diffusion) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc cap_size {kind} {
    cap_cell $kind
    lassign $::part(cap_$kind,box) x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# the cell

cellname create tileclock_ring
load tileclock_ring

# a stage's rows, {kind gate drain source} from the left, dummies at the ends
set pmos {
    {diode vnw vnw vnw} {diode.1 outn gate vdd} {diode.1 outp gate vdd} {aux auxp outn vdd} {cross outp outn vdd}
    {cross outn outp vdd} {aux auxn outp vdd} {diode.2 outp gate vdd} {diode.2 outn gate vdd} {diode vnw vnw vnw}
}
# The main-pair dummies tie source and drain to their gate, so that no vpw
# track runs in channel C1 beside the outputs (it loaded outn 0.8 fF more
# than outp).
set nmos {
    {main vpw gate gate} {main.1 inp outn foot} {main.1 inn outp foot}
    {main.2 inn outp foot} {main.2 inp outn foot} {main vpw gate gate}
}
set footer_fingers {}
for {set index 1} {$index <= [lindex $device(footer) 3]} {incr index} {
    lappend footer_fingers [list footer.$index ring_en foot vss]
}

foreach kind {varactor holder switch_unit switch_double d2s_copy} {
    device_cell $kind
}
foreach kind [array names capacitor] {
    cap_cell $kind
}

# columns

# The band half holds two holders side by side, their common well tapped
# between the halves, and its two capacitors stacked above them. The cells
# need less width than the banks and stand at a pitch of their own.
set holder_pitch [expr {[span holder] + 0.3}]
set half [expr {max(0.55 + 2 * $holder_pitch, $gap / 2.0 + [lindex [cap_size double] 0] + 0.3)}]
lassign $part(varactor,box) vx0 - vx1
set cell_pitch [expr {ceil(max([width_of $pmos] + 3.0, 2 * ($vx1 - $vx0) + 2.5) / 0.2) * 0.2}]
set column [expr {max(ceil(2 * $half / 0.2) * 0.2, $cell_pitch)}]

# The left block holds five spines, then the footer.
set footer_reach [expr {([llength $footer_fingers] + 1) / 2.0 * [row_pitch $footer_fingers]}]
set footer_x [expr {4.6 + $footer_reach}]
set left [expr {ceil($footer_x + $footer_reach + 1.5)}]
set right [expr {$left + 3 * $column}]
foreach k {1 2 3} {
    set bank($k) [expr {$left + ($k - 0.5) * $column}]
    set cell($k) [expr {$left + 1.5 * $column + ($k - 2) * $cell_pitch - $cell_shift}]
}

# drive columns

# Two spines pass between bank 3 and the drive, clear of the band
# capacitors' metal 3 (capm.2b), from the stage wells down to the drive's
# row. The drive's deep n-well keeps 4.5 um from the holders' n-well
# (nwell.7).
set caps_right [expr {$bank(3) + $gap / 2.0 + [lindex [cap_size double] 0]}]
lassign $part(holder,well) hx0 - hx1 -
set holders_right [expr {$bank(3) + [span holder] / 2.0 + 0.55 + $holder_pitch + max(abs($hx0), abs($hx1))}]
set x_vpw [expr {$caps_right + 1.4}]
set x_vnw [expr {$x_vpw + 0.8}]
set deep_left [expr {max($holders_right + 4.5, $x_vnw + 1.0)}]

# Follower fingers: the left half of the array takes the odd ones and the
# right half the even ones, so that mirrored fingers have one width (the
# first, 0.43 um wide, and the rest, 0.42 um). Each row is {left right},
# both from the left.
set odd {}
set even {}
for {set n 1} {$n <= [lindex $device(follower) 3]} {incr n 2} {
    lappend odd $n
    lappend even [expr {$n + 1}]
}
set rows_drawn {}
set at 0
lassign $follower_finger kind gate drain source
foreach count $follower_rows {
    set share [expr {$count / 2}]
    set left_part {}
    set right_part {}
    foreach n [lrange $odd $at [expr {$at + $share - 1}]] m [lrange $even $at [expr {$at + $share - 1}]] {
        lappend left_part [list $kind.$n $gate $drain $source]
        lappend right_part [list $kind.$m $gate $drain $source]
    }
    lappend rows_drawn [list $left_part [lreverse $right_part]]
    incr at $share
}

set island_pitch [row_pitch $set_well]
set island_tap [expr {([llength $set_well] + 1) / 2.0 * $island_pitch}]
# p tap to the set well's n-well ring, the ring, and the ring to the
# follower's n diffusion
set island_ring [list [expr {$island_tap + 0.205 + 0.3}] [expr {$island_tap + 0.205 + 0.3 + 0.84}]]
# In the first row the restore device's two fingers stand next to the set
# well, one on either side.
set first_row [lindex $rows_drawn 0]
set part_left [list $follower_dummy {*}[lindex $first_row 0] [list restore.1 {*}[lrange $restore_finger 1 end]] $follower_dummy]
set part_right [list $follower_dummy [list restore.2 {*}[lrange $restore_finger 1 end]] {*}[lindex $first_row 1] $follower_dummy]
set part_pitch [row_pitch $part_left]
set part_offset [expr {[lindex $island_ring 1] + 0.35 + [span [lindex $part_left end 0]] / 2.0 + ([llength $part_left] - 1) / 2.0 * $part_pitch}]

# The other rows are two mirrored halves, dummies at the outer ends, with a
# p tap column between them, so that no n diffusion is 15 um or more from a
# p tap (LU.2.1).
set full_rows {}
foreach drawn [lrange $rows_drawn 1 end] {
    lappend full_rows [list [list $follower_dummy {*}[lindex $drawn 0]] [list {*}[lindex $drawn 1] $follower_dummy]]
}
set half_row [lindex $full_rows 0 1]
set half_offset [expr {0.505 + [span [lindex $half_row 0 0]] / 2.0 + ([llength $half_row] - 1) / 2.0 * [row_pitch $half_row]}]
set full_half [expr {$half_offset + [lindex [row_edges $half_row 0 0] 1] + 0.505}]
set first_half [expr {$part_offset + [lindex [row_edges $part_left 0 0] 1] + 0.505}]
set tap_half [expr {max($full_half, $first_half)}]
set deep_half [expr {$tap_half + 0.205 + 0.4 + 1.03}]
set axis [expr {$deep_left + $deep_half}]
set deep_right [expr {$axis + $deep_half}]

# The follower's spines stand left and right of the level capacitor over
# the rows; the n-well clamp's spines right of the drive capacitor over it.
lassign [cap_size hold_level] level_width
lassign [cap_size hold_drive] drive_width
set spine_in [expr {$level_width / 2.0 + 1.4}]
foreach net {level pwd fold vdd} n {0 1 2 3} {
    set drive_spine(left,$net) [expr {$axis - $spine_in - $n * 0.8}]
}
foreach net {vss pwset repb rsup} n {0 1 2 3} {
    set drive_spine(right,$net) [expr {$axis + $spine_in + $n * 0.8}]
}
set clamp_x [expr {max($axis, $x_vnw + $drive_width / 2.0 + 1.4)}]
set clamp_half_row [expr {[lindex $device(clamp) 3] / $clamp_rows / 2}]
set clamp_pitch [row_pitch {{clamp.1}}]
# each row is two halves, mirrored, with tap columns at the ends and between
set clamp_tap [expr {($clamp_half_row + 1) * $clamp_pitch}]
foreach net {vnw vdd} n {0 1} {
    set clamp_spine($net) [expr {$clamp_x + max($clamp_tap + 0.385 + 1.72 + 0.45, $drive_width / 2.0 + 1.4) + $n * 0.8}]
}

# the drive's row below the band banks and the deep n-well, with the
# chains' columns between it and the banks, then the groups by well along
# the row, each with tap columns at its ends; every place is reckoned once
# here and used both for the plan and for the drawing
set chain_kind [lindex $drive_chains 0]
set chain_reach [expr {[span $chain_kind] / 2.0 + 0.6}]
set chain_spine(level) 4.6
set chain_x(level) [expr {$chain_spine(level) + 0.8 + $chain_reach + 0.385}]
set chain_spine(vss) [expr {$chain_x(level) + $chain_reach + 0.385 + 0.8}]
set chain_spine(vdd) [expr {$chain_spine(vss) + 0.8}]
set chain_x(ref) [expr {$chain_spine(vdd) + 0.8 + $chain_reach + 0.385}]
set chain_spine(ref) [expr {$chain_x(ref) + $chain_reach + 0.385 + 0.8}]
set fixed_spines [list 0.6 1.4 2.2 3.0 3.8 $x_vpw $x_vnw {*}[lmap {name x} [array get chain_spine] {set x}] \
    {*}[lmap {name x} [array get drive_spine] {set x}]]
set local_spines {}
set at 4.6
set group_places {}
foreach {well place devices} $drive_groups {
    set fingers [expand $devices]
    set width [expr {[lindex [row_edges $fingers 0 1] 1] * 2}]
    switch $place {
        fold {set at [expr {max($at, $drive_spine(left,fold) - $width - 1.6)}]}
        set {set at [expr {max($at, $axis - $width / 2.0 - 0.89)}]}
    }
    set first_tap [expr {$at + 0.385}]
    set centre [expr {$first_tap + 0.505 + $width / 2.0}]
    set last_tap [expr {$centre + $width / 2.0 + 0.505}]
    lappend group_places [list $well $fingers $centre $first_tap $last_tap]
    set at [expr {$last_tap + 2.0}]
    # spines from the gate channel to the S/D channel, in the gaps, clear of
    # the spines that come down to the row
    set local [dict get {vdd enb repa repa vss clampmid} $well]
    if {![dict exists $local_spines $local]} {
        set x [expr {$last_tap + 1.0}]
        while {[lsearch -exact [lmap other $fixed_spines {expr {abs($x - $other) < 0.8}}] 1] >= 0} {
            set x [expr {$x + 0.8}]
        }
        lappend local_spines $local $x
        set at [expr {max($at, $x + 1.0)}]
    }
}

# the drive's channel plan

# row k of the follower, from 1: its gate channel, its S/D channel and
# whether it is flipped
proc follower_row {k} {
    set lower d[expr {$k - 1}]
    set upper d$k
    return [expr {$k % 2 ? [list $upper $lower 0] : [list $lower $upper 1]}]
}

set ring_centre [expr {([lindex $island_ring 0] + [lindex $island_ring 1]) / 2.0}]
for {set k 1} {$k <= [llength $follower_rows]} {incr k} {
    lassign [follower_row $k] gate_channel sd_channel
    if {$k == 1} {
        plan_row $part_left [expr {$axis - $part_offset}] $gate_channel $sd_channel 0 $axis
        plan_row $set_well $axis $gate_channel $sd_channel 0 $axis
        plan_row $part_right [expr {$axis + $part_offset}] $gate_channel $sd_channel 0 $axis
        foreach sign {-1 1} {
            plan $sd_channel pwset [expr {$axis + $sign * $island_tap}]
            plan $sd_channel vdd [expr {$axis + $sign * $ring_centre}]
        }
    } else {
        foreach fingers [lindex $full_rows [expr {$k - 2}]] sign {-1 1} {
            plan_row $fingers [expr {$axis + $sign * $half_offset}] $gate_channel $sd_channel 0 $axis
        }
        plan $sd_channel pwd $axis
    }
    foreach sign {-1 1} {
        plan $sd_channel pwd [expr {$axis + $sign * $tap_half}]
    }
}
set last_channel d[llength $follower_rows]
set tie_channels [list d0 d[expr {[llength $follower_rows] / 2}] $last_channel]
foreach name $tie_channels {
    plan $name vdd [expr {$deep_left - 0.03}]
    plan $name vdd [expr {$deep_right + 0.03}]
}
foreach sign {-1 1} {
    plan d0 vdd [expr {$axis + $sign * $tap_half}]
}
set gate_channels {}
set sd_channels {}
for {set k 0} {$k <= [llength $follower_rows]} {incr k} {
    if {$k % 2} {
        lappend gate_channels d$k
    } else {
        lappend sd_channels d$k
    }
}
set drive_spines [list \
    $drive_spine(left,level) [concat [lmap name $gate_channels {list $name level}] {{d0 level} {ms level} {mg level}}] \
    $drive_spine(left,pwd) [concat [lmap name $sd_channels {list $name pwd}] {{ms pwd}}] \
    $drive_spine(left,fold) [concat [lmap name $sd_channels {list $name fold}] {{ms fold} {mg fold}}] \
    $drive_spine(left,vdd) [concat [lmap name $tie_channels {list $name vdd}] {{ms vdd}}] \
    $drive_spine(right,vss) {{d0 vss} {gap vss} {ms vss}} \
    $drive_spine(right,pwset) {{d0 pwset} {ms pwset}} \
    $drive_spine(right,repb) {{d1 repb} {ms repb}} \
    $drive_spine(right,rsup) {{d0 rsup} {ms rsup}} \
    $x_vnw {{ms vnw}} \
    $x_vpw {{ms vpw}} \
    0.6 {{ms vss} {mg vss}} \
    1.4 {{ms vdd}} \
    3.8 {{mg ring_en}} \
    $chain_spine(vss) {{ms vss}} \
    $chain_spine(vdd) {{ms vdd}} \
    $chain_spine(level) {{ms level}} \
    $chain_spine(ref) {{mg ref}}]
foreach {net x} $local_spines {
    foreach {other -} $drive_spines {
        if {abs($x - $other) < 0.8} {
            error "the $net spine at $x um comes within 0.8 um of the spine at $other um"
        }
    }
    lappend drive_spines $x [list [list mg $net] [list ms $net]]
}
foreach {x items} $drive_spines {
    foreach item $items {
        lassign $item name net
        if {$name ni {gap}} {
            plan $name $net $x
        }
    }
}

foreach place $group_places {
    lassign $place well fingers centre first_tap last_tap
    plan_row $fingers $centre mg ms 1
    foreach x [list $first_tap $last_tap] {
        plan ms $well $x
    }
}

# The set well's gates in d1 take the lower track, so that their stubs do not
# pass the level track that the second row's gate stubs come down to. In the
# other S/D channels the fold and pwd tracks keep a track apart, with VDD
# between them where the channel has it, because the follower loop's phase
# margin at ss_cold falls by about 0.8 deg for every 10 fF on fold.
allocate d0 {vdd}
allocate d1 {repb}
for {set k 2} {$k <= [llength $follower_rows]} {incr k} {
    if {$k % 2 || "d$k" ni $tie_channels} {
        allocate d$k
    } else {
        allocate d$k {fold vdd}
    }
}
allocate mg
allocate ms

# y plan

# The stage rows and the band banks from the bottom of channel E.
proc stage_plan {base} {
    global track part pmos nmos gap bus bus_pitch
    global y_switch y_holder holder_top y_unit y_double caps_top jog_low jog_high y_nmos nmos_bottom nmos_top
    global y_pmos pmos_top tap_drop y_varactor top
    lassign [cap_size double] - double_height
    lassign [cap_size unit] - unit_height
    set y [channel E $base {band0 band1 vss}]

    lassign [row_reach {{switch_unit} {switch_double}} 1] below above
    lassign [row_reach {{d2s_copy}} 0] below2 above2
    set y_switch [expr {$y + max($below, $below2)}]
    set y [expr {$y_switch + max($above, $above2)}]
    set y [channel D $y {vss botd botu out}]

    lassign [row_reach {{holder}} 0] below above
    set y_holder [expr {$y + $below}]
    set holder_top [expr {$y_holder + $above}]
    set y [channel C $holder_top {vdd band0 band1}]

    # The capacitors sit right under the main pairs, so the stage spines
    # reach their top plates first and run on over them in metal 4 down to
    # channel D. Between the capacitors and channel C1 lie the two levels of
    # the metal 4 jogs. The lower one keeps the spines' metal 3 pads 1.34 um
    # (capm.11) from the mims.
    set y_unit [expr {$y + 0.6}]
    set y_double [expr {$y_unit + $unit_height + $gap}]
    set caps_top [expr {$y_double + $double_height}]
    set jog_low [expr {$caps_top + 1.45}]
    set jog_high [expr {$jog_low + 1.0}]
    set y [channel C1 [expr {$jog_high + 0.95}] {vss vdd vpw outn foot outp}]

    lassign [row_reach $nmos 0] below above
    set y_nmos [expr {$y + $below + 0.3}]
    set nmos_bottom [expr {$y_nmos - $below}]
    set nmos_top [expr {$y_nmos + $above}]
    set y [channel B2 [expr {$nmos_top + 0.3}] {in1 vpw in2 ring_en}]
    set y [channel B0 $y $bus $bus_pitch]
    set y [channel B1 $y {aux1 aux2 outp vnw outn}]

    lassign [row_reach $pmos 1] below above
    set y_pmos [expr {$y + $below}]
    set pmos_top [expr {$y_pmos + $above}]
    # The two outputs' drain segments in channel A lie on separate halves of
    # the row, so they share the track nearest the row.
    set y [channel A $pmos_top {outp vdd vnw}]
    set track(A,outn) $track(A,outp)
    set y [channel Ch1 $y {outn vss outp}]

    lassign $part(varactor,diffusion) dx0 dy0 dx1 dy1
    set tap_drop [expr {$part(varactor,middle) - $dy0 + 0.3 + 0.205}]
    lassign [reach varactor 0] below above
    set y_varactor [expr {$y + max($below, $tap_drop + 0.4)}]
    set top [channel Ch0 [expr {$y_varactor + $above}] {vc}]
}

# The well top of a finger flipped at y.
proc flipped_well_top {kind y} {
    global part
    device_cell $kind
    return [expr {$y + $part($kind,middle) - [lindex $part($kind,well) 1]}]
}

# The drive from the loads' row down: the clamp's rows in the loads' well,
# its guard rings, the gap, the follower's deep n-well; and the drive's row
# below both the band banks and the deep n-well.
proc drive_plan {base} {
    global pmos y_pmos clamp_rows clamp_y clamp_bottom vnw_top track deep_top deep_bottom follower_y
    global follower_rows full_rows part_left set_well part_right ms_top y_misc chain_top drive_groups
    global band_bottom last_channel
    stage_plan $base
    set vnw_top [expr {$y_pmos + 0.78}]
    foreach finger $pmos {
        set vnw_top [expr {max($vnw_top, [flipped_well_top [lindex $finger 0] $y_pmos])}]
    }
    set y [expr {$vnw_top - ([flipped_well_top clamp.1 0] - [lindex [reach clamp.1 1] 1])}]
    set clamp_y {}
    for {set k 1} {$k <= $clamp_rows} {incr k} {
        set flipped [expr {$k % 2}]
        lassign [reach clamp.1 $flipped] below above
        set row_y [expr {$y - $above}]
        lappend clamp_y $row_y
        set y [expr {$row_y - $below - [channel_height 1]}]
        channel c$k $y [expr {$flipped ? "vnw" : "vdd"}]
    }
    set clamp_bottom $y
    channel gap [expr {$clamp_bottom - 2.17 - 0.3 - [channel_height 1]}] {vss}
    set deep_top [expr {$clamp_bottom - 2.17 - 4.5}]

    set y [expr {$deep_top - 0.6 - [channel_height $::slots($last_channel)]}]
    channel_at $last_channel $y
    set follower_y {}
    for {set k [llength $follower_rows]} {$k >= 1} {incr k -1} {
        lassign [follower_row $k] - - flipped
        set fingers [expr {$k == 1 ? [concat $part_left $set_well $part_right] : [concat {*}[lindex $full_rows [expr {$k - 2}]]]}]
        lassign [row_reach $fingers $flipped] below above
        set row_y [expr {$y - $above}]
        set follower_y [linsert $follower_y 0 $row_y]
        set name d[expr {$k - 1}]
        set y [expr {$row_y - $below - [channel_height $::slots($name)]}]
        channel_at $name $y
    }
    set deep_bottom [expr {$y - 0.6}]

    lassign [reach [lindex $::drive_chains 0] 0] below above
    set chain_height [expr {[lindex $::drive_chains 1] * ($below + $above + 0.3) + 0.6}]
    set chain_top [expr {$base - 0.3}]
    set ms_top [expr {min($chain_top - $chain_height - 0.3, $deep_bottom - 0.43 - 0.3)}]
    set y [expr {$ms_top - [channel_height $::slots(ms)]}]
    channel_at ms $y
    set fingers [expand [concat {*}[lmap {well place list} $drive_groups {set list}]]]
    lassign [row_reach $fingers 1] below above
    set y_misc [expr {$y - $above}]
    set y [expr {$y_misc - $below - [channel_height $::slots(mg)]}]
    channel_at mg $y
    set band_bottom $y
}

# once to find the bottom of the drive's row, then again with it at zero
drive_plan 0
drive_plan [expr {-$band_bottom}]

# stages

# The auxiliary and main inputs take the track rows that give the P and N
# spines the same length to the bus.
proc rows_for {k} {
    global stage track
    lassign $stage($k) inp inn auxp auxn
    set slots {}
    foreach {p n upper lower} [list $auxp $auxn aux2 aux1 $inp $inn in2 in1] {
        set high [expr {$track(B0,$p) > $track(B0,$n)}]
        lappend slots [expr {$p eq $auxp ? "auxp" : "inp"}] [expr {$high ? $upper : $lower}]
        lappend slots [expr {$p eq $auxp ? "auxn" : "inn"}] [expr {$high ? $lower : $upper}]
    }
    return $slots
}

proc draw_stage {k cx} {
    global stage pmos nmos y_pmos y_nmos y_varactor part tap_drop spread
    lassign $stage($k) inp inn auxp auxn outp outn
    set slots [rows_for $k]

    # loads and auxiliary pair
    foreach placed [row $pmos $cx $y_pmos 1 B1 A $k $slots] {
        lappend ::vnw_boxes [dict get $placed well]
    }
    set edge [expr {([llength $pmos] + 1) / 2.0 * [row_pitch $pmos]}]
    lappend ::taps(vnw) [list [expr {$cx - $edge}] [expr {$cx + $edge}]]
    foreach x [list [expr {$cx - $edge}] [expr {$cx + $edge}]] {
        foreach {name net} {A vdd} {
            note $name $net all $x
        }
        tap_column n $x [expr {$y_pmos - 0.6}] [expr {$y_pmos + 0.6}]
        lappend ::vnw_boxes [list [expr {$x - 0.385}] [expr {$y_pmos - 0.78}] [expr {$x + 0.385}] [expr {$y_pmos + 0.78}]]
        stub [list $x $y_pmos] A vnw
        stub [list $x $y_pmos] B1 vnw
    }

    # main pair
    row $nmos $cx $y_nmos 0 B2 C1 $k $slots
    set edge [expr {([llength $nmos] + 1) / 2.0 * [row_pitch $nmos]}]
    lappend ::taps(vpw) [list [expr {$cx - $edge}] [expr {$cx + $edge}]]
    foreach x [list [expr {$cx - $edge}] [expr {$cx + $edge}]] {
        tap_column p $x [expr {$y_nmos - 0.6}] [expr {$y_nmos + 0.6}]
        stub [list $x $y_nmos] B2 vpw
    }

    # varactors, each in its own well on its node
    lassign $part(varactor,diffusion) dx0 dy0 dx1 dy1
    set offset [expr {($dx1 - $dx0) / 2.0 + 1.0}]
    foreach side {n p} sign {-1 1} {
        set x [expr {$cx + $sign * $offset}]
        set ends [finger varactor $x $y_varactor 0 [expr {$sign > 0}]]
        stub [dict get $ends gate] Ch0 vc
        stub [dict get $ends drain] Ch1 vss
        stub [dict get $ends source] Ch1 vss
        lassign [dict get $ends well] wx0 wy0 wx1 wy1
        set tap_y [expr {$y_varactor - $tap_drop}]
        tap_strip n [expr {$wx0 + 0.18}] [expr {$wx1 - 0.18}] $tap_y $x
        stub [list $x $tap_y] Ch1 out$side $k
        set well [list $wx0 [expr {$tap_y - 0.205 - 0.18}] $wx1 $wy1]
        rect nwell {*}$well
        well nwell [set out$side] $well
    }

    # spines
    foreach {net sign} {outn -1 outp 1} {
        set x [expr {$cx + $sign * $spread(node)}]
        spine $x [list [list Ch1 $net $k] [list A $net $k] [list B1 $net $k] [list B0 [set $net] all] \
            [list C1 $net $k]]
    }
    foreach {net sign} {auxp -1 auxn 1} {
        spine [expr {$cx + $sign * $spread(aux)}] [list [list B1 [dict get $slots $net] $k] [list B0 [set $net] all]]
    }
    foreach {net sign} {inp -1 inn 1} {
        spine [expr {$cx + $sign * $spread(in)}] [list [list B2 [dict get $slots $net] $k] [list B0 [set $net] all]]
    }
}

# A well's junction: the area of box and the edge of outline (box by default).
proc well {kind net box {outline {}}} {
    lassign $box x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    if {$outline ne ""} {
        lassign $outline x0 y0 x1 y1
    }
    set edge [expr {2 * ($x1 - $x0 + $y1 - $y0)}]
    lappend ::wells [list $kind $net [format %.3f $area] [format %.3f $edge]]
}


# A well's junction of a rectilinear outline, given by its corners: its area
# and its edge.
proc outline_well {kind net corners} {
    set area 0.0
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lassign $a xa ya
        lassign $b xb yb
        set area [expr {$area + ($xa * $yb - $xb * $ya) / 2.0}]
    }
    lappend ::wells [list $kind $net [format %.3f [expr {abs($area)}]] [format %.3f [perimeter $corners]]]
}

# The edges of a closed rectilinear outline, each {across along from to}.
proc edges {corners} {
    set list {}
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lassign $a xa ya
        lassign $b xb yb
        if {abs($ya - $yb) < 1e-9} {
            lappend list [list $ya x [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]
        } else {
            lappend list [list $xa y [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
    }
    return $list
}

proc perimeter {corners} {
    set length 0.0
    foreach edge [edges $corners] {
        lassign $edge - - from to
        set length [expr {$length + $to - $from}]
    }
    return $length
}

proc box_corners {box} {
    lassign $box x0 y0 x1 y1
    return [list [list $x0 $y0] [list $x1 $y0] [list $x1 $y1] [list $x0 $y1]]
}

# A strip of layer along an edge, half wide on either side, carried on by
# extend past both ends.
proc strip {layer edge half extend} {
    lassign $edge across along from to
    if {$along eq "x"} {
        rect $layer [expr {$from - $extend}] [expr {$across - $half}] [expr {$to + $extend}] [expr {$across + $half}]
    } else {
        rect $layer [expr {$across - $half}] [expr {$from - $extend}] [expr {$across + $half}] [expr {$to + $extend}]
    }
}

# An n-well ring of the given width centred on an outline's lines: its area
# is the width times the length of the lines, and its edge twice that length.
proc ring_well {corners width} {
    foreach edge [edges $corners] {
        strip nwell $edge [expr {$width / 2.0}] [expr {$width / 2.0}]
    }
    set length [perimeter $corners]
    lappend ::wells [list nwell vdd [format %.3f [expr {$width * $length}]] [format %.3f [expr {2 * $length}]]]
}

# guard rings

# A tap ring on the lines of an outline, with diffusion, contacts and li all
# round. The contacts stop short of the corners, as in the kit's deep n-well
# ring.
proc tap_ring {type corners} {
    set contact [dict get {p psc n nsc} $type]
    set implant [dict get {p psd n nsd} $type]
    foreach edge [edges $corners] {
        strip $contact $edge 0.085 -0.215
        strip li $edge 0.085 0.085
        strip $implant $edge 0.205 0.205
    }
}

# The parts of from..to that none of the spans covers.
proc free {from to spans} {
    set parts {}
    set at $from
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {$b <= $at} {
            continue
        }
        if {$a >= $to} {
            break
        }
        if {$a > $at} {
            lappend parts [list $at $a]
        }
        set at $b
    }
    if {$at < $to} {
        lappend parts [list $at $to]
    }
    return $parts
}

# Metal 1 with contacts along a ring's lines (the edges of its outline),
# broken wherever metal 1 drawn so far or one of the boxes in others comes
# near. The li and diffusion under it stay whole, so the ring is continuous
# without it. The metal keeps 0.5 um
# from the stubs that cross the ring, not just the 0.14 um spacing, to keep
# the stage nodes' coupling to the rings low. At each point {x y} of joins on
# a long side a strap crosses, and the metal is carried to it, even into that
# margin, so that the strap lands on a contact.
proc ring_metal {corners others joins} {
    set blocking [concat $::metal1 $others]
    foreach edge [edges $corners] {
        lassign $edge across along from to
        set spans {}
        foreach box $blocking {
            lassign $box bx0 by0 bx1 by1
            if {$along eq "x"} {
                lassign [list $by0 $by1 $bx0 $bx1] c0 c1 a0 a1
            } else {
                lassign [list $bx0 $bx1 $by0 $by1] c0 c1 a0 a1
            }
            if {$c1 > $across - 0.115 && $c0 < $across + 0.115} {
                lappend spans [list [expr {$a0 - 0.5}] [expr {$a1 + 0.5}]]
            } elseif {$c1 > $across - 0.255 && $c0 < $across + 0.255} {
                lappend spans [list [expr {$a0 - 0.14}] [expr {$a1 + 0.14}]]
            }
        }
        set parts {}
        foreach part [free [expr {$from - 0.115}] [expr {$to + 0.115}] $spans] {
            if {[lindex $part 1] - [lindex $part 0] >= 0.6} {
                lappend parts $part
            }
        }
        foreach {x y} $joins {
            if {$along ne "x" || abs($y - $across) > 1e-6 || $x < $from + 0.5 || $x > $to - 0.5} {
                continue
            }
            set a [expr {$x - 0.145}]
            set b [expr {$x + 0.145}]
            set kept {}
            foreach part $parts {
                lassign $part pa pb
                if {$pb > $a - 0.5 && $pa < $b + 0.5} {
                    set a [expr {min($a, $pa)}]
                    set b [expr {max($b, $pb)}]
                } else {
                    lappend kept $part
                }
            }
            set parts [lappend kept [list $a $b]]
        }
        foreach part $parts {
            lassign $part a b
            set cut0 [expr {max($a + 0.06, $from + 0.3)}]
            set cut1 [expr {min($b - 0.06, $to - 0.3)}]
            if {$along eq "x"} {
                rect m1 $a [expr {$across - 0.115}] $b [expr {$across + 0.115}]
                if {$cut1 - $cut0 >= 0.17} {
                    rect mcon $cut0 [expr {$across - 0.085}] $cut1 [expr {$across + 0.085}]
                }
            } else {
                rect m1 [expr {$across - 0.115}] $a [expr {$across + 0.115}] $b
                if {$cut1 - $cut0 >= 0.17} {
                    rect mcon [expr {$across - 0.085}] $cut0 [expr {$across + 0.085}] $cut1
                }
            }
        }
    }
}

# Tie places between the rows of one well, each row given by its two tap
# columns: the middle of a gap as narrow as the narrowest, else one place on
# each side at half that gap from the row.
proc gap_centres {rows} {
    set rows [lsort -real -index 0 $rows]
    set gaps {}
    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        lappend gaps [list [lindex $left 1] [lindex $right 0]]
    }
    set widths [lsort -real [lmap gap $gaps {expr {[lindex $gap 1] - [lindex $gap 0]}}]]
    set half [expr {[lindex $widths 0] / 2.0}]
    set centres {}
    foreach gap $gaps {
        lassign $gap a b
        if {$b - $a < 2 * $half + 1.0} {
            lappend centres [expr {($a + $b) / 2.0}]
        } else {
            lappend centres [expr {$a + $half}] [expr {$b - $half}]
        }
    }
    return $centres
}

# the metal 1 of a tie {net x y0 y1 channel}: its strap and the pad of its
# via to the channel's track, if it has one
proc tie_boxes {tie} {
    lassign $tie net x y0 y1 channel
    set boxes [list [list [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]]]
    if {$channel ne ""} {
        set y $::track($channel,$net)
        lappend boxes [list [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]]
    }
    return $boxes
}

# band banks

proc draw_band {k cx cell} {
    global stage part track y_holder y_switch y_unit y_double holder_pitch d2s_copies holder_wells pitch spread gap jog_low jog_high bank_sides
    lassign $stage($k) - - - - outp outn
    set inner [expr {[span holder] / 2.0 + 0.55}]

    tap_column n $cx [expr {$y_holder - 0.3}] [expr {$y_holder + 0.3}]
    stub [list $cx $y_holder] C vdd

    foreach net [dict get $bank_sides $k] sign {-1 1} {
        set mirrored [expr {$sign > 0}]
        set segment $k$net
        set near [expr {$cx + $sign * $inner}]
        set far [expr {$near + $sign * $holder_pitch}]

        # holders, the double's inside
        foreach x [list $far $near] plate {botu botd} gate {band0 band1} {
            set ends [finger holder $x $y_holder 0 $mirrored]
            stub [dict get $ends gate] C $gate
            stub [dict get $ends drain] D $plate $segment
            stub [dict get $ends source] D out $segment
            lappend holder_wells [dict get $ends well]
        }

        # switches under their holders, gates down and drains up to the bottom plates
        set ends [finger switch_unit [expr {$far + $sign * 0.6}] $y_switch 1 $mirrored]
        stub [dict get $ends gate] E band0
        stub [dict get $ends drain] D botu $segment
        stub [dict get $ends source] D vss
        set ends [finger switch_double [expr {$near + $sign * 0.6}] $y_switch 1 $mirrored]
        stub [dict get $ends gate] E band1
        stub [dict get $ends drain] D botd $segment
        stub [dict get $ends source] D vss
        if {$k in $d2s_copies} {
            set ends [finger d2s_copy [expr {$near - $sign * 0.8}] $y_switch 0 $mirrored]
            stub [dict get $ends gate] D out $segment
            stub [dict get $ends drain] E vss
            stub [dict get $ends source] E vss
        }
        set x [expr {$far - $sign * 1.0}]
        tap_column p $x [expr {$y_switch - 0.6}] [expr {$y_switch + 0.6}]
        stub [list $x $y_switch] D vss
        stub [list $x $y_switch] E vss

        # capacitors, top plates on the node and bottom plates down to the switches
        set edge [expr {$cx + $sign * $gap / 2.0}]
        foreach size {unit double} y [list $y_unit $y_double] {
            lassign [cap_size $size] width height
            set placed [capacitor $size [expr {$mirrored ? $edge : $edge - $width}] $y [expr {!$mirrored}]]
            lappend plates($net) [dict get $placed mim]
            set strip [dict get $placed strip]
            set from $track(D,bot[string index $size 0])
            stack $strip $from 1
            note D bot[string index $size 0] $segment $strip
            rect m4 [expr {$strip - 0.15}] [expr {$from + $pitch}] [expr {$strip + 0.15}] [expr {$y + $height / 2.0}]
        }
    }

    # The stage spine comes down to its jog level, and metal 4 takes the node
    # across to the nearest point over both top plates and on down over them
    # to the holders and the d2s copy. A jog that passes over the other
    # output's landing runs higher.
    foreach net {outn outp} sign {-1 1} {
        set start($net) [expr {$cell + $sign * $spread(node)}]
        set on_right [lsearch [dict get $bank_sides $k] $net]
        lassign [union $plates($net)] lo - hi
        foreach plate $plates($net) {
            set lo [expr {max($lo, [lindex $plate 0] + ($on_right ? 0.3 : $::strip_margin))}]
            set hi [expr {min($hi, [lindex $plate 2] - ($on_right ? $::strip_margin : 0.3))}]
        }
        set landing($net) [grid [expr {min(max($start($net), $lo), $hi)}]]
    }
    foreach net {outn outp} other {outp outn} {
        set x $landing($net)
        set from_x $start($net)
        set level $jog_low
        if {$landing($other) > min($x, $from_x) - 0.6 && $landing($other) < max($x, $from_x) + 0.6} {
            set level $jog_high
        }
        set ::jogs([set $net]) [list $x $level]
        set segment $k$net
        rect m3 [expr {$from_x - 0.165}] $level [expr {$from_x + 0.165}] $track(C1,$net)
        via 3 $from_x $level
        rect m4 [expr {min($x, $from_x) - 0.15}] [expr {$level - 0.15}] [expr {max($x, $from_x) + 0.15}] [expr {$level + 0.15}]
        set from $track(D,out)
        stack $x $from 1
        note D out $segment $x
        rect m4 [expr {$x - 0.15}] [expr {$from + $pitch}] [expr {$x + 0.15}] $level
    }
}

# well drive

# The n-well clamp: rows of diode-connected fingers in the loads' well, each
# row two mirrored halves with n-tap columns at its ends and between them.
# The rows face each other in pairs across channels of one track, vnw where
# the gates meet and vdd where the sources do.
proc draw_clamp {} {
    global clamp_rows clamp_y clamp_x clamp_tap clamp_half_row clamp_boxes clamp_spine
    set fingers_per_row [expr {2 * $clamp_half_row}]
    set items(vnw) {{A vnw all}}
    set items(vdd) {{A vdd all}}
    for {set k 1} {$k <= $clamp_rows} {incr k} {
        set flipped [expr {$k % 2}]
        set y [lindex $clamp_y [expr {$k - 1}]]
        set above [expr {$k == 1 ? "A" : "c[expr {$k - 1}]"}]
        set gate_channel [expr {$flipped ? "c$k" : $above}]
        set sd_channel [expr {$flipped ? $above : "c$k"}]
        set first [expr {($k - 1) * $fingers_per_row}]
        foreach sign {-1 1} {
            set fingers {}
            for {set n 1} {$n <= $clamp_half_row} {incr n} {
                lappend fingers [list clamp.[expr {$first + $n + ($sign > 0 ? $clamp_half_row : 0)}] vnw gate vdd]
            }
            foreach placed [row $fingers [expr {$clamp_x + $sign * $clamp_tap / 2.0}] $y $flipped $gate_channel $sd_channel clamp {} 0 $clamp_x] {
                lappend clamp_boxes [dict get $placed well]
            }
        }
        foreach x [list [expr {$clamp_x - $clamp_tap}] $clamp_x [expr {$clamp_x + $clamp_tap}]] {
            tap_column n $x [expr {$y - 0.6}] [expr {$y + 0.6}]
            lappend clamp_boxes [list [expr {$x - 0.385}] [expr {$y - 0.78}] [expr {$x + 0.385}] [expr {$y + 0.78}]]
            stub [list $x $y] $gate_channel vnw
        }
        lappend items([expr {$flipped ? "vnw" : "vdd"}]) [list c$k [expr {$flipped ? "vnw" : "vdd"}] all]
    }
    foreach net {vnw vdd} {
        spine $clamp_spine($net) $items($net)
    }
}

# The follower's deep n-well: rows of fingers facing each other across
# channels d0 to d8, p taps on pwd at the ends of every row, and the set
# well in the middle of the first row inside an n-well ring of its own.
proc draw_follower {} {
    global follower_rows follower_y full_rows part_left set_well part_right part_offset axis tap_half half_offset
    global island_tap island_ring ring_centre deep_bottom
    for {set k 1} {$k <= [llength $follower_rows]} {incr k} {
        lassign [follower_row $k] gate_channel sd_channel flipped
        set y [lindex $follower_y [expr {$k - 1}]]
        if {$k == 1} {
            foreach fingers [list $part_left $set_well $part_right] centre [list [expr {$axis - $part_offset}] $axis [expr {$axis + $part_offset}]] {
                row $fingers $centre $y $flipped $gate_channel $sd_channel follower {} 0 $axis
            }
            foreach sign {-1 1} {
                set x [expr {$axis + $sign * $island_tap}]
                tap_column p $x [expr {$y - 0.6}] [expr {$y + 0.6}]
                stub [list $x $y] $sd_channel pwset
                set x [expr {$axis + $sign * $ring_centre}]
                tap_column n $x [expr {$y - 0.6}] [expr {$y + 0.6}]
                stub [list $x $y] $sd_channel vdd
            }
        } else {
            foreach fingers [lindex $full_rows [expr {$k - 2}]] sign {-1 1} {
                row $fingers [expr {$axis + $sign * $half_offset}] $y $flipped $gate_channel $sd_channel follower {} 0 $axis
            }
            tap_column p $axis [expr {$y - 0.6}] [expr {$y + 0.6}]
            stub [list $axis $y] $sd_channel pwd
        }
        foreach sign {-1 1} {
            set x [expr {$axis + $sign * $tap_half}]
            tap_column p $x [expr {$y - 0.6}] [expr {$y + 0.6}]
            stub [list $x $y] $sd_channel pwd
        }
    }

    # The set well's ring: two n-well columns from the deep n-well's own ring
    # up through the first row, and a strip between the first two rows, each
    # 0.35 um from the n diffusion on either side.
    set island_top -1e9
    set row_y [lindex $follower_y 0]
    foreach finger $set_well {
        lassign [finger_diffusion [lindex $finger 0] $row_y 0] - top
        set island_top [expr {max($island_top, $top)}]
    }
    set above_bottom 1e9
    set next_y [lindex $follower_y 1]
    foreach finger [concat {*}[lindex $full_rows 0]] {
        lassign [finger_diffusion [lindex $finger 0] $next_y 1] bottom -
        set above_bottom [expr {min($above_bottom, $bottom)}]
    }
    set low [expr {$island_top + 0.35}]
    set high [expr {$above_bottom - 0.35}]
    if {$high - $low < 0.84} {
        error "no room for the set well's ring between the first two follower rows ($low to $high um)"
    }
    set strip_bottom [expr {($low + $high) / 2.0 - 0.42}]
    lassign $island_ring inner outer
    rect nwell [expr {$axis - $outer}] $strip_bottom [expr {$axis + $outer}] [expr {$strip_bottom + 0.84}]
    foreach sign {-1 1} {
        rect nwell [expr {$axis + $sign * $inner}] [expr {$deep_bottom + 0.5}] [expr {$axis + $sign * $outer}] [expr {$strip_bottom + 0.84}]
    }
    return [list $strip_bottom [expr {$strip_bottom + 0.84}]]
}

# The bottom and top of a finger's diffusion placed at y.
proc finger_diffusion {kind y flipped} {
    global part
    device_cell $kind
    lassign $part($kind,diffusion) - d0 - d1
    set middle $part($kind,middle)
    if {$flipped} {
        return [list [expr {$y + $middle - $d1}] [expr {$y + $middle - $d0}]]
    }
    return [list [expr {$y - $middle + $d0}] [expr {$y - $middle + $d1}]]
}

# The long pull-up chains, each stacked in a column of its own with its
# devices in series through jumpers, from VDD at the top device to the
# chain's net. The second column is mirrored, so that both send their gates
# and supplies to the spines between them.
proc draw_chains {} {
    global drive_chains chain_x chain_reach chain_top chain_spine track chain_wells
    set count 0
    set chain_wells {}
    foreach {kind length net} $drive_chains mirrored {0 1} {
        set x $chain_x($net)
        lassign [reach $kind 0] below above
        set step [expr {$below + $above + 0.3}]
        set y [expr {$chain_top - 0.9 - $above}]
        set boxes {}
        for {set index 1} {$index <= $length} {incr index} {
            set ends($index) [finger $kind $x $y 0 [expr {($index % 2 == 0) != $mirrored}]]
            lappend boxes [dict get $ends($index) well]
            lassign [dict get $ends($index) gate] gx gy
            set track(gate[incr count],vss) $gy
            via 1 $gx $gy
            note gate$count vss all $gx
            lappend gates [list gate$count vss all]
            set y [expr {$y - $step}]
        }
        # jumpers on alternate sides: each device's drain strip meets the next one's source
        for {set index 1} {$index < $length} {incr index} {
            lassign [dict get $ends($index) drain] jx ya
            lassign [dict get $ends([expr {$index + 1}]) source] - yb
            rect m1 [expr {$jx - 0.13}] $ya [expr {$jx + 0.13}] $yb
        }
        lassign [dict get $ends(1) source] sx y1
        set track(supply$count,vdd) $y1
        via 1 $sx $y1
        note supply$count vdd all $sx
        lappend supplies [list supply$count vdd all]
        lassign [dict get $ends($length) drain] dx yn
        set track($net$count,$net) $yn
        via 1 $dx $yn
        note $net$count $net all $dx
        set ending($net) [list $net$count $net all]

        # Well taps at both ends, since the devices are longer than the
        # latch-up distance allows, joined above the top device to the supply
        # spine.
        lassign [union $boxes] wx0 wy0 wx1 wy1
        set tap_y [expr {[lindex [dict get $ends(1) gate] 1] + 0.6}]
        set track(taps$count,vdd) $tap_y
        foreach tap [list [expr {$x - $chain_reach}] [expr {$x + $chain_reach}]] {
            tap_column n $tap [expr {$wy0 + 0.2}] [expr {$tap_y + 0.2}]
            via 1 $tap $tap_y
            note taps$count vdd all $tap
        }
        lappend supplies [list taps$count vdd all]
        set box [list [expr {$x - $chain_reach - 0.385}] $wy0 [expr {$x + $chain_reach + 0.385}] [expr {max($wy1, $tap_y + 0.4)}]]
        rect nwell {*}$box
        well nwell vdd $box
        lappend chain_wells $box
    }
    spine $chain_spine(vss) [concat $gates {{ms vss all}}]
    spine $chain_spine(vdd) [concat $supplies {{ms vdd all}}]
    spine $chain_spine(level) [list $ending(level) {ms level all}]
    spine $chain_spine(ref) [list $ending(ref) {mg ref all}]
}

# The drive's row below the band banks: each group of fingers with tap
# columns at its ends, in an n-well of its own unless on the substrate.
proc draw_drive_row {} {
    global group_places y_misc
    foreach place $group_places {
        lassign $place well fingers centre first_tap last_tap
        set boxes {}
        foreach placed [row $fingers $centre $y_misc 1 mg ms drive {} 1] {
            if {[dict exists $placed well]} {
                lappend boxes [dict get $placed well]
            }
        }
        foreach x [list $first_tap $last_tap] {
            tap_column [expr {$well eq "vss" ? "p" : "n"}] $x [expr {$y_misc - 0.6}] [expr {$y_misc + 0.6}]
            stub [list $x $y_misc] ms $well
            lappend boxes [list [expr {$x - 0.385}] [expr {$y_misc - 0.78}] [expr {$x + 0.385}] [expr {$y_misc + 0.78}]]
        }
        if {$well ne "vss"} {
            set box [union $boxes]
            rect nwell {*}$box
            well nwell $well $box
            lappend ::drive_wells $box
        }
    }
}

# three stages with their band banks

set wells {}
set holder_wells {}
set vnw_boxes {}
set clamp_boxes {}
set drive_wells {}
set metal1 {}
set track(ring,vdd) $y_nmos
# The cells stand closer together than their band banks, to shorten the bus,
# so stages 1 and 3 reach their banks through jogs. The cells sit left of
# bank 2's centre by cell_shift: stage 3 has no d2s copy, and the longer
# jogs of stage 3 and the shorter ones of stage 1 make up for its load.
foreach k {1 2 3} {
    draw_stage $k $cell($k)
    draw_band $k $bank($k) $cell($k)
}
set first [expr {$left + 0.5 * $column}]
set last [expr {$left + 2.5 * $column}]

# well drive

draw_clamp
lassign [draw_follower] strip_bottom strip_top
draw_chains
draw_drive_row
# the left block's spines come with the stages' below
foreach {x items} $drive_spines {
    if {$x in {0.6 1.4 3.8}} {
        continue
    }
    if {$x == $x_vnw} {
        lappend items {A vnw}
    } elseif {$x == $x_vpw} {
        lappend items {B2 vpw}
    }
    spine $x [lmap item $items {list {*}$item all}]
}

# The level's capacitor lies over the follower's rows, its plates taken
# sideways in metal 4 to the level and VSS spines. The drive node's lies
# over the clamp, its top plate taken down to the pwd spine and its bottom
# plate to the VSS track between the clamp and the deep n-well.
lassign [cap_size hold_level] width height
set placed [capacitor hold_level [expr {$axis - $width / 2.0}] [expr {($deep_bottom + $deep_top - $height) / 2.0}]]
lassign [dict get $placed mim] mx0 my0 mx1 my1
set y [expr {($my0 + $my1) / 2.0}]
rect m4 [expr {$drive_spine(left,level) - 0.15}] [expr {$y - 0.15}] [expr {$mx0 + 1.0}] [expr {$y + 0.15}]
via 3 $drive_spine(left,level) $y
rect m4 [dict get $placed strip] [expr {$y - 0.15}] [expr {$drive_spine(right,vss) + 0.15}] [expr {$y + 0.15}]
via 3 $drive_spine(right,vss) $y

lassign [cap_size hold_drive] width height
set placed [capacitor hold_drive [expr {$clamp_x - $width / 2.0}] $clamp_bottom]
lassign [dict get $placed mim] mx0 my0 mx1 my1
set x $drive_spine(left,pwd)
set exit [expr {$clamp_bottom - 1.6}]
rect m4 [expr {$x - 0.15}] $exit [expr {$x + 0.15}] [expr {$my0 + 1.0}]
via 3 $x $exit
rect m3 [expr {$x - 0.165}] $track($last_channel,pwd) [expr {$x + 0.165}] $exit
set strip [dict get $placed strip]
rect m4 [expr {$strip - 0.15}] [expr {$track(gap,vss) + $pitch}] [expr {$strip + 0.15}] [expr {$clamp_bottom + $height / 2.0}]
stack $strip $track(gap,vss) 1
note gap vss all $strip

# The p-well's capacitor lies over channel E, left of the VPW spine and 1.2
# um from it, centred between the drive row's S/D channel and bank 3's
# switches, and may reach 0.4 um into either. Its top plate runs right in
# metal 4 to the spine, and its bottom plate meets the VSS track of channel E
# by a via2 under its strip, so it is raised from the centre where the track
# would come nearer than 0.4 um to the plate's top edge (when the banks grow
# taller than the drive rows beside them).
lassign [cap_size hold_pwell] width height
set switches_bottom [expr {$track(E,vss) + $pitch / 2.0 + 0.4}]
if {$height > $switches_bottom - $ms_top + 0.8} {
    error "no room for the p-well's capacitor between $ms_top and $switches_bottom um"
}
set y [expr {max(($ms_top + $switches_bottom - $height) / 2.0, $track(E,vss) + 0.4 - $height)}]
if {$y > $track(E,vss) - 0.4 || $y < $ms_top - 0.4} {
    error "the p-well's capacitor at $y um misses the VSS track at $track(E,vss) um or the drive row"
}
set placed [capacitor hold_pwell [expr {$x_vpw - 0.165 - 1.2 - $width}] $y 1]
lassign [dict get $placed mim] mx0 my0 mx1 my1
set y [expr {($my0 + $my1) / 2.0}]
rect m4 [expr {$mx1 - 1.0}] [expr {$y - 0.15}] [expr {$x_vpw + 0.15}] [expr {$y + 0.15}]
via 3 $x_vpw $y
set strip [dict get $placed strip]
via 2 $strip $track(E,vss)
note E vss all $strip

# wells

# The loads' n-well runs on to the clamp, whose rows hang below it.
lassign [union $vnw_boxes] bx0 by0 - by1
lassign [union $clamp_boxes] cx0 - cx1 cy1
set vnw_top [expr {max($by1, $cy1)}]
set vnw_corners [list [list $bx0 $by0] [list $cx0 $by0] [list $cx0 $clamp_bottom] [list $cx1 $clamp_bottom] \
    [list $cx1 $vnw_top] [list $bx0 $vnw_top]]
rect nwell $bx0 $by0 $cx0 $vnw_top
rect nwell $cx0 $clamp_bottom $cx1 $vnw_top
outline_well nwell vnw $vnw_corners

set holder_well [union [concat $holder_wells [list [list $first [expr {$y_holder - 0.48}] $last [expr {$y_holder + 0.48}]]]]]
rect nwell {*}$holder_well
well nwell vdd $holder_well

# The main pairs share one p-well over deep n-well, inside the kit's n-well ring.
set edge [expr {([llength $nmos] + 1) / 2.0 * [row_pitch $nmos] + 0.205 + 0.4 + 1.03}]
set deep [list [expr {$cell(1) - $edge}] [expr {$nmos_bottom - 1.5}] [expr {$cell(3) + $edge}] [expr {$nmos_top + 1.5}]]
box values {*}[lmap value $deep {um $value}]
sky130::deep_nwell_draw
lassign $deep x0 y0 x1 y1
well pwell vpw [list [expr {$x0 + 1.03}] [expr {$y0 + 1.03}] [expr {$x1 - 1.03}] [expr {$y1 - 1.03}]]
well dnwell vdd $deep [list [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]]
# the kit's ring has its tap lines 0.03 um outside the deep n-well
set dnw_lines [list [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]]

# The drive's deep n-well holds the drive node's p-well and, inside a ring of
# its own, the set well. Their nets are named as in the extraction.
set deep2 [list $deep_left $deep_bottom $deep_right $deep_top]
box values {*}[lmap value $deep2 {um $value}]
sky130::deep_nwell_draw
lassign $island_ring inner outer
set inside [list [expr {$deep_left + 1.03}] [expr {$deep_bottom + 1.03}] [expr {$deep_right - 1.03}] [expr {$deep_top - 1.03}]]
lassign $inside ix0 iy0 ix1 iy1
set notch [expr {$strip_top - $iy0}]
lappend wells [list pwell xbias_pwd [format %.3f [expr {($ix1 - $ix0) * ($iy1 - $iy0) - 2 * $outer * $notch}]] \
    [format %.3f [expr {2 * ($ix1 - $ix0 + $iy1 - $iy0) + 2 * $notch}]]]
well pwell xbias_pwset [list [expr {$axis - $inner}] $iy0 [expr {$axis + $inner}] $strip_bottom]
well dnwell vdd $deep2 [list [expr {$deep_left - 0.4}] [expr {$deep_bottom - 0.4}] [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}]]
set dnw2_lines [list [expr {$deep_left - 0.03}] [expr {$deep_bottom - 0.03}] [expr {$deep_right + 0.03}] [expr {$deep_top + 0.03}]]

# the replica load's n-well, named as in the extraction
set wells [lmap entry $wells {
    lassign $entry kind net area edge
    list $kind [expr {$net eq "repa" ? "xbias_repa" : $net}] $area $edge
}]

# the n-well's edge keeps 4.5 um from both deep n-wells (nwell.7)
foreach box [concat $drive_wells $chain_wells] {
    lassign $box wx0 wy0 wx1 wy1
    if {$wx1 > $deep_left - 4.5 && $wy1 > $deep_bottom - 4.5} {
        error "the drive row's n-well at $box comes within 4.5 um of the deep n-well"
    }
}
if {$cx0 - 2.17 < $x1 + 4.5} {
    error "the clamp's n-well ring comes within 4.5 um of the main pairs' deep n-well"
}

# footer and start kick

row $footer_fingers $footer_x $y_nmos 0 B2 C1 0
foreach x [list [expr {$footer_x - $footer_reach}] [expr {$footer_x + $footer_reach}]] {
    tap_column p $x [expr {$y_nmos - 0.6}] [expr {$y_nmos + 0.6}]
    stub [list $x $y_nmos] C1 vss
}

# The kick sits at the end of the s1p jog, left of its landing on bank 1,
# and its top plate rises in metal 4 to the ring_en track of channel B2.
lassign $jogs(s1p) landing level
lassign [cap_size kick] kick_width kick_height
set placed [capacitor kick [expr {$landing - 0.3 - $kick_width}] [expr {$level - $kick_height / 2.0}]]
set strip [dict get $placed strip]
lassign [dict get $placed box] - ky0 - ky1
rect m4 $strip [expr {$ky0 + 0.06}] [expr {$landing + 0.15}] [expr {$ky1 - 0.06}]
lassign [dict get $placed mim] mx0 my0 mx1 my1
set x [expr {($mx0 + $mx1) / 2.0}]
rect m4 [expr {$x - 0.15}] [expr {($my0 + $my1) / 2.0}] [expr {$x + 0.15}] [expr {$track(B2,ring_en) - $pitch}]
stack $x $track(B2,ring_en)
note B2 ring_en all $x

# supplies and band pins

spine 0.6 {{Ch1 vss all} {C1 vss all} {D vss all} {E vss all} {ms vss all} {mg vss all}}
spine 1.4 {{A vdd all} {ring vdd all} {C1 vdd all} {C vdd all} {ms vdd all}}
spine 2.2 {{C band0 all} {E band0 all}}
spine 3.0 {{C band1 all} {E band1 all}}
spine 3.8 {{B2 ring_en all} {mg ring_en all}}
note Ch0 vc all 0.6
note B2 ring_en all 0.6

# guard rings

# VNW gets a p tap ring to VSS and, outside it, an n-well ring to VDD. The
# n-well ring's long sides over the loads run where no stub crosses: between
# channels A and Ch1, and between the bus and channel B1. Around the clamp
# both rings follow the well.
set d 0.36
set p_corners [list [list [expr {$bx0 - $d}] [expr {$by0 - $d}]] [list [expr {$cx0 - $d}] [expr {$by0 - $d}]] \
    [list [expr {$cx0 - $d}] [expr {$clamp_bottom - $d}]] [list [expr {$cx1 + $d}] [expr {$clamp_bottom - $d}]] \
    [list [expr {$cx1 + $d}] [expr {$vnw_top + $d}]] [list [expr {$bx0 - $d}] [expr {$vnw_top + $d}]]]
set ny0 [expr {$track(B1,aux1) - 0.5}]
set ny1 [expr {($track(A,vnw) + $track(Ch1,outn)) / 2.0}]
set nx0 [expr {$bx0 - 1.72}]
set nx1 [expr {$cx1 + 1.72}]
set n_bottom [expr {$clamp_bottom - 1.72}]
set n_corners [list [list $nx0 $ny0] [list [expr {$cx0 - 1.72}] $ny0] [list [expr {$cx0 - 1.72}] $n_bottom] \
    [list $nx1 $n_bottom] [list $nx1 $ny1] [list $nx0 $ny1]]
tap_ring p $p_corners
tap_ring n $n_corners
ring_well $n_corners 0.9

# Ties: a VSS and a VDD strap across VNW in every gap between the stage rows
# and right of stage 3, at the same distance from each stage, and the
# rings' short sides. Below the clamp, VSS straps run from the p tap ring
# down to the VSS track of the gap and VDD straps join the n-well ring to
# the drive's deep n-well ring.
set ties {}
set py0 [expr {$by0 - $d}]
set py1 [expr {$vnw_top + $d}]
set centres [gap_centres $taps(vnw)]
set rows [lsort -real -index 0 $taps(vnw)]
lappend centres [expr {[lindex $rows end 1] + ([lindex $centres 0] - [lindex $rows 0 1])}]
foreach centre $centres {
    lappend ties [list vss [expr {$centre - 0.3}] $py0 $track(Ch1,vss) Ch1]
    lappend ties [list vdd [expr {$centre + 0.3}] $ny0 $ny1 A]
}
foreach x [list [expr {$bx0 - $d}] [expr {$cx1 + $d}]] {
    lappend ties [list vss $x $py1 $track(Ch1,vss) Ch1]
}
foreach x [list $nx0 $nx1] {
    lappend ties [list vdd $x $track(A,vdd) $track(A,vdd) A]
}
set step [expr {$clamp_tap / 2.0}]
foreach n {-2 -1 0 1 2} {
    set x [expr {$clamp_x + $n * $step + ($n < 0 ? -0.4 : 0.4)}]
    lappend ties [list vss [expr {$n == -2 ? $cx0 - $d : ($n == 2 ? $cx1 + $d : $x)}] [expr {$clamp_bottom - $d}] $track(gap,vss) gap]
}
foreach n {-1.5 -0.5 0.5 1.5} {
    lappend ties [list vdd [expr {$clamp_x + $n * $step}] $n_bottom [expr {$deep_top + 0.03}] {}]
}

# The deep n-well ring is tied in the gaps between the main pairs: down to
# the VDD track of channel C1, and up across the bus to the n-well ring of
# VNW. Its sides are tied at the four corners and the left one to the ring
# track as well.
lassign $dnw_lines dx0 dy0 dx1 dy1
foreach centre [gap_centres $taps(vpw)] {
    lappend ties [list vdd $centre $dy1 $ny0 {}]
    lappend ties [list vdd $centre $dy0 $track(C1,vdd) C1]
}
foreach x [list $dx0 $dx1] {
    lappend ties [list vdd $x $dy0 $track(C1,vdd) C1]
    lappend ties [list vdd $x $dy1 $ny0 {}]
}
lappend ties [list vdd $dx0 $y_nmos $y_nmos ring]

# The drive's deep n-well ring: its sides at the VDD tracks of three of its
# channels, its bottom up to the VDD track of d0 beside the p taps of the
# first row, and its top by the straps from the clamp's n-well ring above.
lassign $dnw2_lines ex0 ey0 ex1 ey1
foreach name $tie_channels {
    foreach x [list $ex0 $ex1] {
        lappend ties [list vdd $x $track($name,vdd) $track($name,vdd) $name]
    }
}
foreach sign {-1 1} {
    lappend ties [list vdd [expr {$axis + $sign * $tap_half}] $ey0 $track(d0,vdd) d0]
}

# Each ring's metal keeps clear of the other net's ties and joins the
# straps of its own net where they cross it.
set rings [list vss $p_corners vdd $n_corners vdd [box_corners $dnw_lines] vdd [box_corners $dnw2_lines]]
foreach {net corners} $rings {
    set others {}
    set joins {}
    foreach tie $ties {
        lassign $tie tie_net x y0 y1
        if {$tie_net ne $net} {
            lappend others {*}[tie_boxes $tie]
            continue
        }
        foreach edge [edges $corners] {
            lassign $edge across along from to
            if {$along eq "x" && $y0 != $y1 && $across >= min($y0, $y1) && $across <= max($y0, $y1)
                    && $x >= $from && $x <= $to} {
                lappend joins $x $across
            }
        }
    }
    ring_metal $corners $others $joins
}
foreach tie $ties {
    lassign $tie net x y0 y1 channel
    if {$y0 != $y1} {
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
    if {$channel ne ""} {
        via 1 $x $track($channel,$net)
        note $channel $net all $x
    }
}

draw_tracks

# ports on metal 2
foreach {name channel net x} [list VC Ch0 vc 0.6 BAND0 C band0 2.6 BAND1 C band1 3.4 RING_EN B2 ring_en 0.6 \
        VDD A vdd 1.8 VSS Ch1 vss 1.0 S3P B0 s3p [expr {$cell(3) + $spread(node) - 0.5}] S3N B0 s3n [expr {$cell(3) - $spread(node) - 0.5}] \
        vnw A vnw [expr {$cell(3) + 1.0}] vpw B2 vpw [expr {$cell(3) + 1.0}]] {
    box values [um $x] [um $track($channel,$net)] [um $x] [um $track($channel,$net)]
    label $name c m2
}

# outputs

select top cell
set size [to_um [box values]]
gds write $out/tileclock_ring.gds
set file [open $out/tileclock_ring.wells w]
puts $file "# kind net area_um2 perimeter_um, written by layout/tileclock_ring.tcl"
foreach entry $wells {
    puts $file [join $entry " "]
}
close $file
lassign $size sx0 sy0 sx1 sy1
puts [format "block %.2f by %.2f um, from (%.2f, %.2f)" [expr {$sx1 - $sx0}] [expr {$sy1 - $sy0}] $sx0 $sy0]
quit -noprompt
