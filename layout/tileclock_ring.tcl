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
    pullup        {pfet 0.42 20   1}
    reference     {pfet 0.42 20   1}
    replica_p     {pfet 0.42 0.15 1}
    sense         {nfet 0.5  20   1}
    replica_n     {nfet 0.42 0.25 1}
    mirror        {nfet 1.7  0.25 2}
    clamp_pwell   {nfet 0.6  2    1}
    ref_diode     {nfet 0.42 1    1}
    sink          {nfet 0.42 1    1}
    clamp_nwell   {pfet 0.42 0.15 1}
}

# mim capacitors in um: w, l
array set capacitor {
    unit   {5.85 5.85}
    double {8.27 8.27}
    kick   {2 2}
    bypass {24 24}
    ramp   {12 12}
}

# well bypass capacitors from left to right: kind, top plate, bottom plate
set bypass_row {bypass vpw vss ramp vnw vss ramp vdd vpw bypass vdd vnw}

# well bias generator, by well: {kind gate drain source}, a drain of "gate"
# tied to the gate beside the device
set bias_rows {
    vnw       {{replica_p repa repa vdd} {clamp_nwell vnw vnw vdd}}
    vpw       {{replica_n repb repb vss} {mirror repb vpw vss}}
    substrate {{sense repa repa repb} {clamp_pwell vpw vpw vss} {sink ref vnw vss} {ref_diode ref gate vss}}
}
# its series chains of long pull-ups: kind, length, the net at the end
set bias_chains {pullup 5 vpw reference 5 ref}
# the stage slots that carry its local nets, and the spines that join them
set bias_slots {A:repa outp B1:repa outn B2:repa in2 C1:repa outn B2:repb in1 C1:repb outp C1:vnw foot B2:ref ring_en}
set bias_spines {
    vnw  {{A vnw all} {B1 vnw all} {C1 foot bias} {F vnw all}}
    vpw  {{C1 vpw all} {B2 vpw all} {F vpw all}}
    repa {{A outp bias} {B1 outn bias} {B2 in2 bias} {C1 outn bias}}
    repb {{B2 in1 bias} {C1 outp bias}}
    ref  {{B2 ring_en bias}}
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

# A kind such as diode.2 is the second finger of the diode load. Fingers
# are drawn on the 0.01 um grid, the last one taking what is left, and a
# kind without an index (a dummy) is drawn as the first finger.
# Each cell is measured once: the S/D contacts, the top poly contact, the
# diffusion and a p-channel device's well, all relative to the cell origin,
# which Magic puts at the bbox centre.
proc device_cell {kind} {
    global device part
    if {[info exists part($kind,cell)]} {
        return $part($kind,cell)
    }
    lassign [split $kind .] base index
    lassign $device($base) model width length fingers
    set each [expr {floor($width / double($fingers) / 0.01 + 1e-6) * 0.01}]
    if {$index eq $fingers} {
        set each [expr {$width - $each * ($fingers - 1)}]
    }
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
        set part($kind,$name) [to_um $found]
    }
    lassign $part($kind,contact) cx0 cy0 cx1 cy1
    lassign $part($kind,diffusion) dx0 dy0 dx1 dy1
    set part($kind,left) [expr {$cx0 + 0.085}]
    set part($kind,right) [expr {$cx1 - 0.085}]
    set part($kind,middle) [expr {($cy0 + $cy1) / 2.0}]
    set part($kind,diffusion) [list [expr {min($cx0, $dx0)}] [expr {min($cy0, $dy0)}] \
        [expr {max($cx1, $dx1)}] [expr {max($cy1, $dy1)}]]
    if {$model eq "pfet"} {
        select top cell
        select clear
        select area nwell
        set part($kind,well) [to_um [select bbox]]
    }
    set part($kind,cell) $cell
    load tileclock_ring
    return $cell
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
    set gate [list [expr {$x + $sx * ($px0 + $px1) / 2.0}] [expr {$origin_y + $sy * ($py0 + $py1) / 2.0}]]
    set drain [list [expr {$x + $sx * $part($kind,left)}] $y]
    set source [list [expr {$x + $sx * $part($kind,right)}] $y]
    set placed [list gate $gate drain $drain source $source]
    foreach name {box well} {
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

# Fingers in a row, centred on cx, the right half mirrored. Each finger is
# {kind gate drain source}, with nets named by their track slots or mapped
# onto one by slots, as channel:net or net. A mapped net is local to k.
# Matched rows keep one pitch; packed rows of unlike fingers keep one gap.
# The outer diffusion edges are left in row_span.
proc row {fingers cx y flipped gate_channel sd_channel k {slots {}} {packed 0}} {
    global part row_span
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
    set first [lindex $fingers 0 0]
    set last [lindex $fingers end 0]
    set row_span [list [expr {[lindex $centres 0] - [span $first] / 2.0}] [expr {[lindex $centres end] + [span $last] / 2.0}]]
    set placed {}
    set index 0
    foreach finger $fingers x $centres {
        lassign $finger kind gate drain source
        set ends [finger $kind $x $y $flipped [expr {$index >= $count / 2}]]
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
        incr index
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
foreach kind {unit double kick bypass ramp} {
    cap_cell $kind
}

# columns

proc span {kind} {
    device_cell $kind
    lassign $::part($kind,diffusion) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}
proc cap_size {kind} {
    lassign $::part(cap_$kind,box) x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# The band half holds two holders side by side, their common well tapped
# between the halves, and its two capacitors stacked above them. The cells
# need less width than the banks and stand at a pitch of their own.
set holder_pitch [expr {[span holder] + 0.3}]
set half [expr {max(0.55 + 2 * $holder_pitch, $gap / 2.0 + [lindex [cap_size double] 0] + 0.3)}]
lassign $part(varactor,box) vx0 - vx1
set cell_pitch [expr {ceil(max([width_of $pmos] + 3.0, 2 * ($vx1 - $vx0) + 2.5) / 0.2) * 0.2}]
set column [expr {max(ceil(2 * $half / 0.2) * 0.2, $cell_pitch)}]

# y plan, from the bottom

lassign [cap_size double] - double_height
lassign [cap_size unit] - unit_height
set y_bypass 0
set y [expr {$y_bypass + max([lindex [cap_size bypass] 1], [lindex [cap_size ramp] 1])}]
set y [channel F [expr {$y + 2.0}] {vss vnw vdd vpw}]
set y [channel E [expr {$y + 0.6}] {band0 band1 vss}]

lassign [row_reach {{switch_unit} {switch_double}} 1] below above
lassign [row_reach {{d2s_copy}} 0] below2 above2
set y_switch [expr {$y + max($below, $below2)}]
set y [expr {$y_switch + max($above, $above2)}]
set y [channel D $y {vss botd botu out}]

lassign [row_reach {{holder}} 0] below above
set y_holder [expr {$y + $below}]
set holder_top [expr {$y_holder + $above}]
set y [channel C $holder_top {vdd band0 band1}]

# The capacitors sit right under the main pairs, so the stage spines reach
# their top plates first and run on over them in metal 4 down to channel D.
# Between the capacitors and channel C1 lie the two levels of the metal 4
# jogs. The lower one keeps the spines' metal 3 pads 1.34 um (capm.11) from
# the mims.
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
# The two outputs' drain segments in channel A lie on separate halves of the
# row, so they share the track nearest the row.
set y [channel A $pmos_top {outp vdd vnw}]
set track(A,outn) $track(A,outp)
set y [channel Ch1 $y {outn vss outp}]

lassign $part(varactor,diffusion) dx0 dy0 dx1 dy1
set tap_drop [expr {$part(varactor,middle) - $dy0 + 0.3 + 0.205}]
lassign [reach varactor 0] below above
set y_varactor [expr {$y + max($below, $tap_drop + 0.4)}]
set y [channel Ch0 [expr {$y_varactor + $above}] {vc}]
set top $y

# The left block holds four spines, then the footer.
set footer_reach [expr {([llength $footer_fingers] + 1) / 2.0 * [row_pitch $footer_fingers]}]
set footer_x [expr {3.8 + $footer_reach}]
set left [expr {ceil($footer_x + $footer_reach + 1.5)}]
set right [expr {$left + 3 * $column}]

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

# A ring well's junction: the area between the outline and the same outline
# shrunk by the width, and both edges.
proc ring_well {outline width} {
    lassign $outline x0 y0 x1 y1
    set outer [expr {($x1 - $x0) * ($y1 - $y0)}]
    set inner [expr {($x1 - $x0 - 2 * $width) * ($y1 - $y0 - 2 * $width)}]
    set edge [expr {4 * ($x1 - $x0 + $y1 - $y0) - 8 * $width}]
    rect nwell $x0 $y0 $x1 [expr {$y0 + $width}]
    rect nwell $x0 [expr {$y1 - $width}] $x1 $y1
    rect nwell $x0 $y0 [expr {$x0 + $width}] $y1
    rect nwell [expr {$x1 - $width}] $y0 $x1 $y1
    lappend ::wells [list nwell vdd [format %.3f [expr {$outer - $inner}]] [format %.3f $edge]]
}

# guard rings

# A tap ring on the centre lines {x0 y0 x1 y1}, with diffusion, contacts and
# li all round. The contacts stop short of the corners, as in the kit's deep
# n-well ring.
proc tap_ring {type lines} {
    lassign $lines x0 y0 x1 y1
    set contact [dict get {p psc n nsc} $type]
    set implant [dict get {p psd n nsd} $type]
    rect $contact [expr {$x0 + 0.215}] [expr {$y0 - 0.085}] [expr {$x1 - 0.215}] [expr {$y0 + 0.085}]
    rect $contact [expr {$x0 + 0.215}] [expr {$y1 - 0.085}] [expr {$x1 - 0.215}] [expr {$y1 + 0.085}]
    rect $contact [expr {$x0 - 0.085}] [expr {$y0 + 0.215}] [expr {$x0 + 0.085}] [expr {$y1 - 0.215}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y0 + 0.215}] [expr {$x1 + 0.085}] [expr {$y1 - 0.215}]
    foreach {layer half} [list li 0.085 $implant 0.205] {
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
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

# Metal 1 with contacts along a ring's lines, broken wherever metal 1 drawn so
# far or one of the boxes in others comes near. The li and diffusion under it
# stay whole, so the ring is continuous without it. The metal keeps 0.5 um
# from the stubs that cross the ring, not just the 0.14 um spacing, to keep
# the stage nodes' coupling to the rings low. At each point {x y} of joins on
# a long side a strap crosses, and the metal is carried to it, even into that
# margin, so that the strap lands on a contact.
proc ring_metal {lines others joins} {
    lassign $lines x0 y0 x1 y1
    set blocking [concat $::metal1 $others]
    foreach {across along from to} [list $y0 x $x0 $x1 $y1 x $x0 $x1 $x0 y $y0 $y1 $x1 y $y0 $y1] {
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

# well bias generator

proc packed_width {fingers} {
    set width -0.3
    foreach finger $fingers {
        set width [expr {$width + [span [lindex $finger 0]] + 0.3}]
    }
    return $width
}

# Each device of a list becomes its fingers.
proc expand {devices} {
    set fingers {}
    foreach item $devices {
        lassign $item kind gate drain source
        set count [lindex $::device($kind) 3]
        if {$count == 1} {
            lappend fingers $item
            continue
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend fingers [list $kind.$index $gate $drain $source]
        }
    }
    return $fingers
}

# The generator's local nets ride on the stage slots of its channels, in a
# segment of their own to the right of stage 3. Its long pull-ups are stacked
# in one column, each chain's devices in series through jumpers.
proc draw_bias {x0} {
    global y_pmos y_nmos y_holder nmos_bottom track part row_span vnw_boxes deep_right chain_well
    global bias_rows bias_slots bias_spines bias_chains

    set at $x0
    foreach {net items} $bias_spines {
        set at [expr {$at + 0.8}]
        set spine_x($net) $at
    }
    set start [expr {$at + 1.4}]

    # replica load and n-well clamp, in the loads' well
    set fingers [expand [dict get $bias_rows vnw]]
    set width [packed_width $fingers]
    foreach placed [row $fingers [expr {$start + $width / 2.0}] $y_pmos 1 B1 A bias $bias_slots 1] {
        lappend vnw_boxes [dict get $placed well]
    }
    set columns [list [expr {[lindex $row_span 0] - 0.505}] [expr {[lindex $row_span 1] + 0.505}]]
    lappend ::taps(vnw) $columns
    foreach x $columns {
        tap_column n $x [expr {$y_pmos - 0.6}] [expr {$y_pmos + 0.6}]
        stub [list $x $y_pmos] A vnw
        stub [list $x $y_pmos] B1 vnw
        lappend vnw_boxes [list [expr {$x - 0.385}] [expr {$y_pmos - 0.78}] [expr {$x + 0.385}] [expr {$y_pmos + 0.78}]]
    }

    # replica and mirror, in the main pairs' p-well
    set fingers [expand [dict get $bias_rows vpw]]
    set width [packed_width $fingers]
    row $fingers [expr {$start + $width / 2.0}] $y_nmos 0 B2 C1 bias $bias_slots 1
    set columns [list [expr {[lindex $row_span 0] - 0.505}] [expr {[lindex $row_span 1] + 0.505}]]
    lappend ::taps(vpw) $columns
    foreach x $columns {
        tap_column p $x [expr {$y_nmos - 0.6}] [expr {$y_nmos + 0.6}]
        stub [list $x $y_nmos] C1 vpw
        stub [list $x $y_nmos] B2 vpw
    }
    set deep_right [expr {$x + 0.205 + 0.4 + 1.03}]

    # the rest of the n-channel devices, on the substrate beyond the deep n-well ring
    set fingers [expand [dict get $bias_rows substrate]]
    set width [packed_width $fingers]
    set begin [expr {$deep_right + 0.4 + 0.5 + 0.41 + 0.3}]
    row $fingers [expr {$begin + $width / 2.0}] $y_nmos 0 B2 C1 bias $bias_slots 1
    foreach x [list [expr {[lindex $row_span 0] - 0.505}] [expr {[lindex $row_span 1] + 0.505}]] {
        tap_column p $x [expr {$y_nmos - 0.6}] [expr {$y_nmos + 0.6}]
        stub [list $x $y_nmos] C1 vss
    }

    # long pull-up chains, from VDD at the top device of each to the chain's net
    set kind [lindex $bias_chains 0]
    lassign [reach $kind 0] below above
    set step [expr {$below + $above + 0.3}]
    set centre [expr {$start + 0.6 + [span $kind] / 2.0}]
    set reach [expr {[span $kind] / 2.0 + 0.6}]
    set vss_x [expr {$centre + $reach + 1.2}]
    set vdd_x [expr {$vss_x + 0.8}]
    set y [expr {$nmos_bottom - 7.2 - $above}]
    set boxes {}
    set count 0
    foreach {kind length net} $bias_chains {
        for {set index 1} {$index <= $length} {incr index} {
            set ends($index) [finger $kind $centre $y 0 [expr {$index % 2 == 0}]]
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
            lassign [dict get $ends($index) drain] x ya
            lassign [dict get $ends([expr {$index + 1}]) source] - yb
            rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
        }
        lassign [dict get $ends(1) source] x y1
        set track(supply$count,vdd) $y1
        via 1 $x $y1
        note supply$count vdd all $x
        lappend supplies [list supply$count vdd all]
        lassign [dict get $ends($length) drain] x yn
        set track($net$count,$net) $yn
        via 1 $x $yn
        note $net$count $net all $x
        lappend spine_items($net) [list $net$count $net all]
    }

    # well taps at both ends, since the devices are longer than the latch-up distance allows
    lassign [union $boxes] wx0 wy0 wx1 wy1
    foreach x [list [expr {$centre - $reach}] [expr {$centre + $reach}]] {
        tap_column n $x [expr {$wy0 + 0.2}] [expr {$wy1 - 0.2}]
        stub [list $x [expr {$wy1 - 0.3}]] C vdd
    }
    set chain_well [list [expr {$centre - $reach - 0.385}] $wy0 [expr {$centre + $reach + 0.385}] $wy1]

    spine $vss_x [concat $gates {{F vss all}}]
    spine $vdd_x [concat $supplies {{C vdd all}}]
    foreach {net items} $bias_spines {
        if {[info exists spine_items($net)]} {
            set items [concat $items $spine_items($net)]
        }
        spine $spine_x($net) $items
    }
}

# three stages with their band banks

set wells {}
set holder_wells {}
set vnw_boxes {}
set metal1 {}
# The cells stand closer together than their band banks, to shorten the bus,
# so stages 1 and 3 reach their banks through jogs. The cells sit left of
# bank 2's centre by cell_shift: stage 3 has no d2s copy, and the longer
# jogs of stage 3 and the shorter ones of stage 1 make up for its load.
foreach k {1 2 3} {
    set bank [expr {$left + ($k - 0.5) * $column}]
    set cell($k) [expr {$left + 1.5 * $column + ($k - 2) * $cell_pitch - $cell_shift}]
    draw_stage $k $cell($k)
    draw_band $k $bank $cell($k)
}
set first [expr {$left + 0.5 * $column}]
set last [expr {$left + 2.5 * $column}]
draw_bias $right

# wells

set vnw_well [union $vnw_boxes]
rect nwell {*}$vnw_well
well nwell vnw $vnw_well

set holder_well [union [concat $holder_wells [list [list $first [expr {$y_holder - 0.48}] $last [expr {$y_holder + 0.48}]]]]]
rect nwell {*}$holder_well
well nwell vdd $holder_well
rect nwell {*}$chain_well
well nwell vdd $chain_well

# The main pairs share one p-well over deep n-well, inside the kit's n-well ring.
set edge [expr {([llength $nmos] + 1) / 2.0 * [row_pitch $nmos] + 0.205 + 0.4 + 1.03}]
set deep [list [expr {$cell(1) - $edge}] [expr {$nmos_bottom - 1.5}] $deep_right [expr {$nmos_top + 1.5}]]
box values {*}[lmap value $deep {um $value}]
sky130::deep_nwell_draw
lassign $deep x0 y0 x1 y1
well pwell vpw [list [expr {$x0 + 1.03}] [expr {$y0 + 1.03}] [expr {$x1 - 1.03}] [expr {$y1 - 1.03}]]
well dnwell vdd $deep [list [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]]
# the kit's ring has its tap lines 0.03 um outside the deep n-well
set dnw_lines [list [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]]
set track(ring,vdd) $y_nmos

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

spine 0.6 {{Ch1 vss all} {C1 vss all} {D vss all} {E vss all} {F vss all}}
spine 1.4 {{A vdd all} {ring vdd all} {C1 vdd all} {C vdd all} {F vdd all}}
spine 2.2 {{C band0 all} {E band0 all}}
spine 3.0 {{C band1 all} {E band1 all}}
note Ch0 vc all 0.6
note B2 ring_en all 0.6

# bypass capacitors, each plate taken up to its track in channel F, where
# their stacks must stay clear of the spines that come down to that channel
proc clear {x} {
    foreach other $::spines {
        if {abs($x - $other) < 1.0} {
            return 0
        }
    }
    return 1
}

set x 1.0
foreach {kind upper lower} $bypass_row {
    lassign [cap_size $kind] width
    for {set tries 0} {$tries < 20 && ![clear [expr {$x + $width - 0.26}]]} {incr tries} {
        set x [expr {$x + 0.5}]
    }
    set placed [capacitor $kind $x $y_bypass]
    lassign [dict get $placed mim] mx0 my0 mx1 my1
    set tab [expr {($mx0 + $mx1) / 2.0}]
    for {set tries 0} {$tries < 20 && ![clear $tab]} {incr tries} {
        set tab [expr {$tab - 1.0}]
    }
    foreach net [list $upper $lower] at [list $tab [dict get $placed strip]] {
        if {![clear $at]} {
            error "no room for the $kind capacitor's stack at $at um"
        }
        rect m4 [expr {$at - 0.15}] [expr {($my0 + $my1) / 2.0}] [expr {$at + 0.15}] [expr {$track(F,$net) - $pitch}]
        stack $at $track(F,$net)
        note F $net all $at
    }
    set x [expr {[lindex [dict get $placed box] 2] + $gap}]
}

# guard rings

# VNW gets a p tap ring to VSS and, outside it, an n-well ring to VDD. The
# n-well ring's long sides run where no stub crosses: between channels A and
# Ch1, and between the bus and channel B1. Its right side lies over the deep
# n-well ring's, so that one strap joins their corners.
lassign $vnw_well wx0 wy0 wx1 wy1
lassign $dnw_lines dx0 dy0 dx1 dy1
set p_lines [list [expr {$wx0 - 0.36}] [expr {$wy0 - 0.36}] [expr {$wx1 + 0.36}] [expr {$wy1 + 0.36}]]
set n_lines [list [expr {$wx0 - 1.72}] [expr {$track(B1,aux1) - 0.5}] \
    [expr {max($wx1 + 1.72, $dx1)}] [expr {($track(A,vnw) + $track(Ch1,outn)) / 2.0}]]
tap_ring p $p_lines
tap_ring n $n_lines
lassign $n_lines nx0 ny0 nx1 ny1
ring_well [list [expr {$nx0 - 0.45}] [expr {$ny0 - 0.45}] [expr {$nx1 + 0.45}] [expr {$ny1 + 0.45}]] 0.9

# Ties: a VSS and a VDD strap across VNW in every gap between the rows that
# share it, at the same distance from each stage, and the rings' short sides.
set ties {}
lassign $p_lines px0 py0 px1 py1
foreach centre [gap_centres $taps(vnw)] {
    lappend ties [list vss [expr {$centre - 0.3}] $py0 $track(Ch1,vss) Ch1]
    lappend ties [list vdd [expr {$centre + 0.3}] $ny0 $ny1 A]
}
foreach x [list $px0 $px1] {
    lappend ties [list vss $x $py1 $track(Ch1,vss) Ch1]
}
foreach x [list $nx0 $nx1] {
    lappend ties [list vdd $x $track(A,vdd) $track(A,vdd) A]
}

# The deep n-well ring is tied in the gaps between the main pairs: down to
# the VDD track of channel C1, and up across the bus to the n-well ring of
# VNW. Its sides are tied at the four corners and the left one to the ring
# track as well.
foreach centre [gap_centres $taps(vpw)] {
    lappend ties [list vdd $centre $dy1 $ny0 {}]
    lappend ties [list vdd $centre $dy0 $track(C1,vdd) C1]
}
foreach x [list $dx0 $dx1] {
    lappend ties [list vdd $x $dy0 $track(C1,vdd) C1]
    lappend ties [list vdd $x $dy1 $ny0 {}]
}
lappend ties [list vdd $dx0 $y_nmos $y_nmos ring]

# Each ring's metal keeps clear of the other net's ties and joins the
# straps of its own net where they cross it.
set rings [list vss $p_lines vdd $n_lines vdd $dnw_lines]
foreach {net lines} $rings {
    lassign $lines lx0 ly0 lx1 ly1
    set others {}
    set joins {}
    foreach tie $ties {
        lassign $tie tie_net x y0 y1
        if {$tie_net ne $net} {
            lappend others {*}[tie_boxes $tie]
            continue
        }
        foreach ly [list $ly0 $ly1] {
            if {$y0 != $y1 && $ly >= min($y0, $y1) && $ly <= max($y0, $y1)} {
                lappend joins $x $ly
            }
        }
    }
    ring_metal $lines $others $joins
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
gds write $out/tileclock_ring.gds
set file [open $out/tileclock_ring.wells w]
puts $file "# kind net area_um2 perimeter_um, written by layout/tileclock_ring.tcl"
foreach entry $wells {
    puts $file [join $entry " "]
}
close $file
puts "column $column um, $left to $right um wide, $top um high"
quit -noprompt
