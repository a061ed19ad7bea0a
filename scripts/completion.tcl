namespace eval completion {
    # equal within a tenth of a per mille and a thousandth of a um or um2
    variable relative 1e-4
    variable absolute 1e-3
}

proc completion::fail {message} {
    error "completion: $message"
}

proc completion::near {value expected} {
    variable relative
    variable absolute
    return [expr {abs($value - $expected) <= $relative * abs($expected) + $absolute}]
}

# A number with a scale suffix from SCALES (suffix -> factor), as {number factor}, or empty when
# the word is not one
proc completion::scaled {word scales} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $word - number scale]
        || ![string is double -strict $number] || ![dict exists $scales [string tolower $scale]]} {
        return {}
    }
    return [list $number [dict get $scales [string tolower $scale]]]
}

proc completion::farads {word} {
    set parsed [scaled $word {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}]
    if {$parsed eq ""} {
        fail "cannot read the capacitance '$word'"
    }
    lassign $parsed number factor
    return [expr {$number * $factor}]
}

# A parameter value, with the scale suffix that Magic writes on a large one
# (ps=1.29482k)
proc completion::number {word} {
    set parsed [scaled $word {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}]
    if {$parsed eq ""} {
        error "not a number"
    }
    lassign $parsed number factor
    return [expr {$factor == 1 ? $number : [format %.12g [expr {$number * $factor}]]}]
}

proc completion::mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

proc completion::mim {model} {
    return [regexp {^sky130_fd_pr__cap_mim_m3_[12]$} $model]
}

# Magic's netlist

# One subcircuit of devices (X), capacitors (C) and comments. Returns a dict of
# name, ports and items, one item a line in order: {comment LINE}, {device NAME
# NETS MODEL PARAMETERS} or {capacitor NAME A B FARADS}.
proc completion::read_netlist {text} {
    set name ""
    set ports {}
    set items {}
    set inside 0
    set ended 0
    foreach line [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $words 0]]
        if {[llength $words] == 0 || [string match {\**} $first]} {
            lappend items [list comment $line]
            continue
        }
        if {$first eq ".subckt"} {
            if {$inside || $ended || [llength $words] < 2} {
                fail "unexpected subcircuit line '$line'"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set inside 1
            lappend items [list comment $line]
            continue
        }
        if {!$inside} {
            fail "unread line '$line' outside the subcircuit"
        }
        if {$first eq ".ends"} {
            if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $name)} {
                fail "unread line '$line'"
            }
            set inside 0
            set ended 1
            lappend items [list comment $line]
            continue
        }
        switch -glob -- $first {
            x* {lappend items [read_device $line $words]}
            c* {
                if {[llength $words] != 4} {
                    fail "unread capacitor line '$line'"
                }
                lassign $words element a b value
                lappend items [list capacitor $element $a $b [farads $value]]
            }
            default {fail "unread line '$line'"}
        }
    }
    if {$inside || !$ended} {
        fail "the netlist ends before .ends"
    }
    return [dict create name $name ports $ports items $items]
}

proc completion::read_device {line words} {
    set count [lsearch -glob $words *=*]
    if {$count < 0} {
        set count [llength $words]
    }
    set model [lindex $words $count-1]
    set nets [lrange $words 1 $count-2]
    if {[mos $model]} {
        set needed {ad as pd ps w l}
        set allowed {ad as pd ps w l nf m mult}
        set terminals 4
    } elseif {[mim $model]} {
        set needed {w l}
        set allowed {w l}
        set terminals 2
    } else {
        fail "unknown device in '$line'"
    }
    if {[llength $nets] != $terminals} {
        fail "unread device line '$line'"
    }
    set parameters {}
    foreach word [lrange $words $count end] {
        if {![regexp {^(\w+)=(\S+)$} $word - key value] || $key ni $allowed
            || [catch {number $value} value] || [dict exists $parameters $key]} {
            fail "unread parameter '$word' in '$line'"
        }
        dict set parameters $key $value
    }
    foreach key $needed {
        if {![dict exists $parameters $key]} {
            fail "no $key in '$line'"
        }
    }
    return [list device [lindex $words 0] $nets $model $parameters]
}

proc completion::write_netlist {netlist} {
    set lines {}
    foreach item [dict get $netlist items] {
        switch [lindex $item 0] {
            comment {
                lappend lines [lindex $item 1]
            }
            device {
                lassign $item - element nets model parameters
                set words [list $element {*}$nets $model]
                dict for {key value} $parameters {
                    lappend words $key=$value
                }
                lappend lines [join $words]
            }
            capacitor {
                lassign $item - element a b value
                lappend lines [format "%s %s %s %.6g" $element $a $b $value]
            }
        }
    }
    return "[join $lines \n]\n"
}

# items put in before the .ends
proc completion::append_items {netlist added} {
    set items [dict get $netlist items]
    set end [llength $items]
    while {$end > 0 && ![string match -nocase ".ends*" [lindex $items [incr end -1] 1]]} {}
    dict set netlist items [linsert $items $end {*}$added]
    return $netlist
}

proc completion::key {model parameters {names {w l nf}}} {
    set key [list $model]
    foreach name $names {
        lappend key $name=[format %.6g [expr {[dict exists $parameters $name] ? [dict get $parameters $name] : 1}]]
    }
    return $key
}

# lone cells

# Reads the table of scripts/ring_cells.tcl and the netlists that it lists.
# Returns a dict: drawn (MOS key -> the list of distinct {ad as pd ps}),
# plates (MIM key -> the list of distinct plate-to-plate farads and the
# cells), classes (model -> class) and taps ("net class" -> {area perimeter}).
proc completion::read_cells {folder} {
    set path [file join $folder cells.txt]
    if {[catch {open $path} handle]} {
        fail "no table of lone cells: $handle"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set drawn {}
    set plates {}
    set classes {}
    set taps {}
    set cells 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0]/[llength $words] {
            cell/2 {
                set cell [lindex $words 1]
                if {[catch {open [file join $folder $cell.spice]} handle]} {
                    fail "no netlist of the lone cell $cell: $handle"
                }
                set netlist [read_netlist [read $handle]]
                close $handle
                lone_cell $cell $netlist drawn plates
                incr cells
            }
            class/3 {dict set classes [lindex $words 1] [lindex $words 2]}
            tap/5 {
                lassign $words - net class area perimeter
                if {![string is double -strict $area] || ![string is double -strict $perimeter]} {
                    fail "unread line '$line' in $path"
                }
                dict set taps [list [string tolower $net] $class] [list $area $perimeter]
            }
            default {fail "unread line '$line' in $path"}
        }
    }
    if {$cells == 0} {
        fail "$path lists no cell"
    }
    return [dict create drawn $drawn plates $plates classes $classes taps $taps]
}

proc completion::lone_cell {cell netlist drawnName platesName} {
    upvar 1 $drawnName drawn $platesName plates
    set devices [lsearch -all -inline -index 0 [dict get $netlist items] device]
    if {[llength $devices] == 0} {
        return
    }
    if {[llength $devices] > 1} {
        fail "the lone cell $cell holds [llength $devices] devices"
    }
    lassign [lindex $devices 0] - - nets model parameters
    if {[mos $model]} {
        set value [lmap name {ad as pd ps} {dict get $parameters $name}]
        set key [key $model $parameters]
        if {![dict exists $drawn $key] || $value ni [dict get $drawn $key]} {
            dict lappend drawn $key $value
        }
        return
    }
    # Magic's plate-to-plate term: every capacitor line between the two plates
    set term 0.0
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] capacitor] {
        lassign $item - - a b value
        if {[lsort [list $a $b]] eq [lsort $nets]} {
            set term [expr {$term + $value}]
        }
    }
    set key [key $model $parameters {w l}]
    if {![dict exists $plates $key] || [format %.6g $term] ni [dict get $plates $key]} {
        dict lappend plates $key [format %.6g $term]
    }
}

proc completion::lookup {table key} {
    if {![dict exists $table $key]} {
        fail "no lone cell of [join $key]"
    }
    set values [dict get $table $key]
    if {[llength $values] > 1} {
        fail "lone cells of [join $key] differ: [join $values {, }]"
    }
    return [lindex $values 0]
}

# source and drain junctions

proc completion::same {pair drawn} {
    return [expr {[near [lindex $pair 0] [lindex $drawn 0]] && [near [lindex $pair 1] [lindex $drawn 1]]}]
}

# Magic gives each source and drain its own diffusion, except that it writes a
# net's whole diffusion of one class (every terminal and tap of that class on
# the net) on one terminal, and nothing on the others, where a device's source
# and drain share the net. Each terminal gets its lone cell's diffusion here.
# A net may carry one such lump, which must equal the diffusion drawn under its
# devices and taps; any other terminal must carry its own or nothing.
# Returns the netlist and a report line for each net that Magic lumped.
proc completion::complete_junctions {netlist cells} {
    set classes [dict get $cells classes]
    set terminals {}
    set items [dict get $netlist items]
    set index 0
    foreach item $items {
        lassign $item kind element nets model parameters
        if {$kind ne "device" || ![mos $model]} {
            incr index
            continue
        }
        if {![dict exists $classes $model]} {
            fail "no lone cell gives the diffusion class of $model"
        }
        lassign [lookup [dict get $cells drawn] [key $model $parameters]] ad as pd ps
        set magic [list [lmap name {ad pd} {dict get $parameters $name}] [lmap name {as ps} {dict get $parameters $name}]]
        set own [list [list $ad $pd] [list $as $ps]]
        # an unequal cell may be placed the other way round
        if {![same [lindex $magic 0] [lindex $own 0]] && ![same [lindex $magic 1] [lindex $own 1]]
            && ([same [lindex $magic 0] [lindex $own 1]] || [same [lindex $magic 1] [lindex $own 0]])} {
            set own [lreverse $own]
        }
        foreach side {0 1} net [lmap position {0 2} {lindex $nets $position}] {
            set group [list [string tolower $net] [dict get $classes $model]]
            dict lappend terminals $group [list $index $element [lindex {drain source} $side] \
                [lindex $magic $side] [lindex $own $side]]
        }
        lassign [lindex $own 0] ad pd
        lassign [lindex $own 1] as ps
        dict set parameters ad $ad
        dict set parameters pd $pd
        dict set parameters as $as
        dict set parameters ps $ps
        lset items $index [list device $element $nets $model $parameters]
        incr index
    }

    set report {}
    dict for {group list} $terminals {
        set line [check_net $group $list $cells]
        if {$line ne ""} {
            lappend report $line
        }
    }
    dict set netlist items $items
    return [list $netlist [lsort -dictionary $report]]
}

# The terminals of one net in one class, each {index element side magic own}
# with {area perimeter} pairs. Returns a report line where Magic lumped.
proc completion::check_net {group terminals cells} {
    lassign $group net class
    set lumps {}
    set drawn {0.0 0.0}
    set empty {}
    foreach terminal $terminals {
        lassign $terminal - element side magic own
        lassign $magic area perimeter
        lset drawn 0 [expr {[lindex $drawn 0] + [lindex $own 0]}]
        lset drawn 1 [expr {[lindex $drawn 1] + [lindex $own 1]}]
        if {[same $magic $own]} {
            continue
        }
        if {[same $magic {0 0}]} {
            lappend empty "$element $side"
        } elseif {$area > [lindex $own 0] && $perimeter > [lindex $own 1]} {
            lappend lumps $terminal
        } else {
            fail [format "%s %s on %s carries %.6g um2 and %.6g um, where its cell draws %.6g um2 and %.6g um" \
                $element $side $net $area $perimeter {*}$own]
        }
    }
    if {[llength $lumps] == 0 && [llength $empty] == 0} {
        return ""
    }
    if {[llength $lumps] == 0} {
        fail "Magic gives no diffusion to [join $empty {, }] on $net and lumps none onto another terminal there"
    }
    set taps [dict get $cells taps]
    set tap [expr {[dict exists $taps $group] ? [dict get $taps $group] : {0 0}}]
    set expected [list [expr {[lindex $drawn 0] + [lindex $tap 0]}] [expr {[lindex $drawn 1] + [lindex $tap 1]}]]
    lassign [lindex $lumps 0] - element side magic
    if {[llength $lumps] > 1 || ![same $magic $expected]} {
        set than [expr {[llength $lumps] == 1 && [lindex $magic 0] < [lindex $expected 0]
            ? "less than its net's devices and taps draw" : "more than is drawn under it"}]
        fail [format "%s %s on %s carries %.6g um2 and %.6g um, %s; the net's devices draw %.6g um2 and %.6g um in that class and its taps %.6g um2 and %.6g um" \
            $element $side $net {*}$magic $than {*}$drawn {*}$tap]
    }
    set models {}
    dict for {model index} [dict get $cells classes] {
        if {$index eq $class} {
            lappend models [string map {sky130_fd_pr__ ""} $model]
        }
    }
    return [format "%-6s %-10s Magic lumped %.6g um2 and %.6g um on %s %s (taps %.6g um2 and %.6g um), now %d terminals with %.6g um2 and %.6g um" \
        $net [join $models /] {*}$magic $element $side {*}$tap [llength $terminals] {*}$drawn]
}

# mim plate-to-plate terms

# Magic puts a capacitance between a mim's plates that the kit's model already
# holds. The term of the same cell extracted alone comes off the capacitor line
# between the two plate nets, summed over the mims that share them.
proc completion::take_plate_terms {netlist cells} {
    set terms {}
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] device] {
        lassign $item - element nets model parameters
        if {![mim $model]} {
            continue
        }
        set pair [lsort [lmap net $nets {string tolower $net}]]
        set term [lookup [dict get $cells plates] [key $model $parameters {w l}]]
        dict set terms $pair [expr {([dict exists $terms $pair] ? [dict get $terms $pair] : 0.0) + $term}]
    }
    set items [dict get $netlist items]
    set report {}
    dict for {pair term} $terms {
        set found {}
        foreach index [lsearch -all -index 0 -exact $items capacitor] {
            lassign [lindex $items $index] - - a b
            if {[lsort [list [string tolower $a] [string tolower $b]]] eq $pair} {
                lappend found $index
            }
        }
        if {[llength $found] != 1} {
            fail "[llength $found] capacitor lines between the mim plates [join $pair { and }], not one"
        }
        set index [lindex $found 0]
        lassign [lindex $items $index] - element a b value
        if {$value < $term * (1 - 1e-6)} {
            fail [format "%s between %s and %s holds %.4g fF, less than the plate term %.4g fF" \
                $element $a $b [expr {$value * 1e15}] [expr {$term * 1e15}]]
        }
        lset items $index [list capacitor $element $a $b [expr {max(0.0, $value - $term)}]]
        lappend report [format "%-8s %-14s %8.4f fF less the plate term %7.4f fF: %8.4f fF" \
            $a $b [expr {$value * 1e15}] [expr {$term * 1e15}] [expr {($value - $term) * 1e15}]]
    }
    dict set netlist items $items
    return [list $netlist [lsort -dictionary $report]]
}

# well junctions

# Reads the well table of the layout script: kind, net, area (um2) and edge (um) a line.
proc completion::read_wells {path} {
    if {[catch {open $path} handle]} {
        fail "no well table: $handle"
    }
    set wells {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]] || ![string is double -strict [lindex $line 3]]} {
            fail "unread well line '$line'"
        }
        lappend wells $line
    }
    close $handle
    if {[llength $wells] == 0} {
        fail "$path lists no well"
    }
    return $wells
}

# the reverse bias at tt of a junction from an n-type net to a p-type net
proc completion::reverse {n p} {
    return [expr {[volts $n] - [volts $p]}]
}

proc completion::volts {net} {
    variable bias
    dict for {pattern value} $bias {
        if {[regexp -nocase "^$pattern\$" $net]} {
            return $value
        }
    }
    fail "no tt bias is known for the net $net (completion::bias)"
}

proc completion::nets {netlist} {
    set nets {}
    foreach item [dict get $netlist items] {
        switch [lindex $item 0] {
            device {set list [lindex $item 2]}
            capacitor {set list [lrange $item 2 3]}
            default {continue}
        }
        foreach net $list {
            dict set nets [string tolower $net] $net
        }
    }
    return $nets
}

# Each well junction goes in as the kit's capacitance at its bias, less the
# area capacitance that Magic gives the well, between the well's net and the
# net on the junction's other side. Returns the capacitor items and a report.
proc completion::well_capacitors {netlist wells} {
    variable well_junctions
    variable magic_well_area
    set nets [nets $netlist]
    set items {}
    set report {}
    set count 0
    foreach well $wells {
        lassign $well kind name area edge
        switch $kind {
            nwell {set pair [list $name vss]}
            pwell {set pair [list vdd $name]}
            dnwell {set pair [list $name vss]}
            default {fail "unknown well kind $kind"}
        }
        foreach net $pair {
            if {![dict exists $nets [string tolower $net]]} {
                fail "the well net $net is not in Magic's netlist"
            }
        }
        set volts [reverse {*}$pair]
        lassign [dict get $well_junctions $kind] cj mj pb cjsw mjsw pbsw
        set kit [expr {$area * $cj * pow(1 + $volts / $pb, -$mj) + $edge * $cjsw * pow(1 + $volts / $pbsw, -$mjsw)}]
        set magic [expr {$magic_well_area * $area}]
        set more [expr {max(0, $kit - $magic)}]
        lappend report [format "%-6s %-4s %8.1f um2 %7.1f um  kit %6.2f fF at %.2f V, Magic %6.2f fF, added %6.2f fF" \
            $kind $name $area $edge $kit $volts $magic $more]
        if {$more > 0} {
            lappend items [list capacitor Cwell[incr count] \
                {*}[lmap net $pair {dict get $nets [string tolower $net]}] [format %.4g [expr {$more * 1e-15}]]]
        }
    }
    return [list $items $report]
}

# kit junctions of the MOS devices

# Every .param assignment of a model file outside its subcircuits, names in
# lower case; a ; or $ starts a comment.
proc completion::parameters {text} {
    set parameters {}
    set statement ""
    set inside 0
    foreach line [split "$text\n.end" \n] {
        set line [lindex [split $line {;$}] 0]
        if {[string match +* $line]} {
            append statement " " [string range $line 1 end]
            continue
        }
        set names [regexp -all -indices -inline {[A-Za-z_]\w*\s*=(?!=)} $statement]
        foreach name $names next [lrange $names 1 end] {
            set end [expr {$next eq "" ? [string length $statement] : [lindex $next 0]}]
            set assignment [string range $statement [lindex $name 0] $end-1]
            regexp {^(\w+)\s*=(.*)$} $assignment - key value
            dict set parameters [string tolower $key] [string trim $value]
        }
        set statement ""
        switch -- [string tolower [lindex [regexp -inline {\S+} $line] 0]] {
            .subckt {set inside 1}
            .ends {set inside 0}
            .param {
                if {!$inside} {
                    set statement [string range [string trim $line] 6 end]
                }
            }
        }
    }
    return $parameters
}

namespace eval completion::tcl::mathfunc {}

# the kit's statistical functions at their mean
proc completion::tcl::mathfunc::gauss {mean args} {
    return $mean
}

proc completion::tcl::mathfunc::agauss {mean args} {
    return $mean
}

proc completion::evaluate {expression parameters {depth 0}} {
    if {$depth > 20} {
        fail "the kit's parameters refer to each other without end at '$expression'"
    }
    set tokens [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*|\S} [string map {\{ " " \} " " ' " "} $expression]]
    set text ""
    foreach token $tokens next [lrange $tokens 1 end] {
        if {![regexp {^[A-Za-z_]} $token]} {
            append text $token
        } elseif {$next eq "("} {
            append text [string tolower $token]
        } elseif {[dict exists $parameters [string tolower $token]]} {
            append text ([evaluate [dict get $parameters [string tolower $token]] $parameters [expr {$depth + 1}]])
        } else {
            fail "the kit's parameter $token is not defined"
        }
    }
    if {[catch {namespace eval ::completion [list expr $text]} value]} {
        fail "cannot evaluate the kit's '$expression': $value"
    }
    return $value
}

# The junction parameters of a model's subcircuit in models_fet.spice, at one
# process section of sky130.lib.spice, in fF/um2 and fF/um. Every bin must
# give the same value.
proc completion::kit_junctions {folder section models} {
    set read {path {
        if {[catch {open $path} handle]} {
            completion::fail "no kit model file: $handle"
        }
        set text [read $handle]
        close $handle
        return $text
    }}
    set lines [split [apply $read [file join $folder sky130.lib.spice]] \n]
    set first [lsearch -regexp $lines "^\\.lib\\s+$section\\s*\$"]
    set last [lsearch -start [expr {max(0, $first)}] -regexp $lines {^\.endl}]
    if {$first < 0 || $last < 0} {
        fail "sky130.lib.spice has no section $section"
    }
    set body [join [lrange $lines $first+1 $last-1] \n]
    set parameters [parameters $body]
    foreach {- include} [regexp -all -inline -line {^\.include\s+(continuous/\S+)} $body] {
        set parameters [dict merge [parameters [apply $read [file join $folder $include]]] $parameters]
    }
    set cards [apply $read [file join $folder continuous models_fet.spice]]
    set kit {}
    foreach model $models {
        if {![regexp -indices -line "^\\.subckt\\s+$model\\s" $cards first]
            || ![regexp -indices -line -start [lindex $first 1] "^\\.ends\\s+$model\\s*\$" $cards last]} {
            fail "models_fet.spice has no subcircuit $model"
        }
        set body [string map {"\n+" " "} [string range $cards [lindex $first 0] [lindex $last 0]]]
        foreach name {cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs permod} {
            set values [lsort -unique [lmap {- value} [regexp -all -inline -nocase "\\m$name\\s*=\\s*(\{\[^\}\]*\}|'\[^'\]*'|\\S+)" $body] {set value}]]
            if {[llength $values] != 1} {
                fail "$model gives [llength $values] values of $name: [join $values {, }]"
            }
            set found($name) [evaluate [lindex $values 0] $parameters]
        }
        dict set kit $model [dict create \
            cj [expr {$found(cjs) * 1e3}] mj $found(mjs) pb $found(pbs) \
            cjsw [expr {$found(cjsws) * 1e9}] mjsw $found(mjsws) pbsw $found(pbsws) \
            cjswg [expr {$found(cjswgs) * 1e9}] mjswg $found(mjswgs) pbswg $found(pbswgs) \
            permod $found(permod)]
    }
    return $kit
}

# BSIM4's junction capacitance in fF at a reverse bias (negative: forward),
# of the area, the isolation edge (less the gate edge where the perimeter
# holds it, permod 1) and the gate edge, linear in forward bias.
proc completion::junction_ff {kit area perimeter width volts} {
    dict with kit {}
    set edge [expr {$permod ? max(0.0, $perimeter - $width) : $perimeter}]
    set total 0.0
    foreach {zero grading built_in} [list [expr {$cj * $area}] $mj $pb [expr {$cjsw * $edge}] $mjsw $pbsw \
            [expr {$cjswg * $width}] $mjswg $pbswg] {
        if {$volts >= 0} {
            set total [expr {$total + $zero * pow(1 + $volts / $built_in, -$grading)}]
        } else {
            set total [expr {$total + $zero * (1 - $grading * $volts / $built_in)}]
        }
    }
    return $total
}

# node capacitances

# A node's capacitor lines in fF, and the junctions of every source and drain on
# it and of every source and drain in a well or body that it is, at the tt bias.
proc completion::capacitor_ff {netlist node} {
    set total 0.0
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] capacitor] {
        lassign $item - - a b value
        if {[string equal -nocase $a $b]} {
            continue
        }
        if {[string equal -nocase $a $node] || [string equal -nocase $b $node]} {
            set total [expr {$total + $value * 1e15}]
        }
    }
    return $total
}

proc completion::junctions_ff {netlist node kit} {
    set total 0.0
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] device] {
        lassign $item - element nets model parameters
        if {![mos $model]} {
            continue
        }
        set body [lindex $nets 3]
        foreach net [list [lindex $nets 0] [lindex $nets 2]] area {ad as} perimeter {pd ps} {
            if {[string equal -nocase $net $body]
                || !([string equal -nocase $net $node] || [string equal -nocase $body $node])} {
                continue
            }
            if {![dict exists $kit $model]} {
                fail "no kit junction parameters of $model ($element)"
            }
            set volts [expr {[string match *nfet* $model] ? [reverse $net $body] : [reverse $body $net]}]
            set total [expr {$total + [junction_ff [dict get $kit $model] [dict get $parameters $area] \
                [dict get $parameters $perimeter] [dict get $parameters w] $volts]}]
        }
    }
    return $total
}

# rows of node, Magic's capacitors, the completed netlist's, junctions and total, in fF
proc completion::node_table {magic completed nodes kit} {
    set nets [nets $completed]
    set rows {}
    foreach node $nodes {
        if {![dict exists $nets [string tolower $node]]} {
            fail "the node $node is not in the netlist"
        }
        set lines [capacitor_ff $completed $node]
        set junctions [junctions_ff $completed $node $kit]
        lappend rows [list $node [capacitor_ff $magic $node] $lines $junctions [expr {$lines + $junctions}]]
    }
    return $rows
}

# Parallel fingers of one device (the same model, size and junctions, gate and
# body, and the same two source and drain nets) become one line with m and
# mult. ngspice multiplies the finger by m, and the kit's model divides its
# mismatch by the square root of mult, as for that many fingers of their own;
# a wide device with nf would be binned by its whole width instead.
proc completion::merge_fingers {netlist} {
    set items {}
    set index {}
    set count {}
    foreach item [dict get $netlist items] {
        lassign $item kind element nets model parameters
        if {$kind ne "device" || ![mos $model] || [dict exists $parameters m] || [dict exists $parameters mult]
            || ([dict exists $parameters nf] && [dict get $parameters nf] != 1)} {
            lappend items $item
            continue
        }
        lassign [lmap net $nets {string tolower $net}] drain gate source body
        set sides [lsort [list [list $drain {*}[lmap name {ad pd} {format %.6g [dict get $parameters $name]}]] \
            [list $source {*}[lmap name {as ps} {format %.6g [dict get $parameters $name]}]]]]
        set key [list $model [format %.6g [dict get $parameters w]] [format %.6g [dict get $parameters l]] $gate $body {*}$sides]
        if {[dict exists $index $key]} {
            dict incr count $key
            continue
        }
        dict set index $key [llength $items]
        dict set count $key 1
        lappend items $item
    }
    dict for {key at} $index {
        set fingers [dict get $count $key]
        if {$fingers > 1} {
            lassign [lindex $items $at] kind element nets model parameters
            dict set parameters m $fingers
            dict set parameters mult $fingers
            lset items $at [list $kind $element $nets $model $parameters]
        }
    }
    dict set netlist items $items
    return $netlist
}
