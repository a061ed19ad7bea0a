set root [pwd]
source [file join $root scripts spice.tcl]

# The two loops of tileclock_bias close through device gates inside the ring: the p-well level loop at
# the gates of xmirror, the p-well follower at the gates of xshunt. Each run takes a copy of the ring's
# own netlist, the drawn extraction or the schematic, with those gates moved to a port of their own,
# and opens the loop there (Middlebrook's voltage and current injection, so the gates' load on the node
# is kept). The loop's nets are named as in ip/tileclock_bias.spice: the gate net, and the net on the
# drain or source that tells the device from others on the same gate.
set loops {
    level  {gate repb drain level}
    follow {gate fold drain VPW}
}

proc subcircuits {text} {
    set found {}
    set name ""
    foreach line [split $text \n] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
            set lines {}
        }
        if {$name ne ""} {
            lappend lines $line
        }
        if {$first eq ".ends" && $name ne ""} {
            dict set found $name [join $lines \n]
            set name ""
        }
    }
    return $found
}

# A net of tileclock_bias as the flattened ring names it: a port by the ring's net on it (from the
# instance in ip/tileclock_ring.spice), an inner net by the instance's name before it.
proc flat_net {net instance} {
    global root
    if {$instance eq ""} {
        return $net
    }
    set ports {}
    foreach {file pattern} [list ip/tileclock_bias.spice {^\.subckt\s+tileclock_bias\s+(.*)$} \
            ip/tileclock_ring.spice "^$instance\\s+(.*)\\s+tileclock_bias\\s*\$"] {
        set chan [open [file join $root $file]]
        set text [read $chan]
        close $chan
        if {![regexp -nocase -line $pattern $text -> names]} {
            error "biasloop: $file has no line for tileclock_bias"
        }
        lappend ports [regexp -all -inline {\S+} $names]
    }
    lassign $ports formal actual
    if {[llength $formal] != [llength $actual]} {
        error "biasloop: $instance has [llength $actual] nets for the [llength $formal] ports of tileclock_bias"
    }
    foreach port $formal ring $actual {
        if {[string equal -nocase $port $net]} {
            return $ring
        }
    }
    return ${instance}_$net
}

# A copy of one subcircuit under NAME_open with the port OPEN, in which every MOS whose gate is on gate
# and whose drain or source is on drain has its gate moved to OPEN. Nets compare without case, as in
# ngspice; inner nets of a flattened block carry its instance name (xbias_fold).
proc open_block {block name gate drain {instance {}} {least 1}} {
    set lines {}
    set opened 0
    lassign [lmap net [list $gate $drain] {string tolower [flat_net $net $instance]}] gate_net drain_net
    foreach line [split $block \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set line ".subckt ${name}_open [join [lrange $words 2 end]] OPEN"
        } elseif {[regexp -nocase {^\.ends} [lindex $words 0]]} {
            set line ".ends ${name}_open"
        } elseif {[string match -nocase x* [lindex $words 0]] && [regexp -nocase {fet_01v8} $line] && [llength $words] >= 6} {
            lassign $words - d g s
            if {[string tolower $g] eq $gate_net && $drain_net in [list [string tolower $d] [string tolower $s]]} {
                set line [join [lreplace $words 2 2 OPEN]]
                incr opened
            }
        }
        lappend lines $line
    }
    if {$opened < $least} {
        error "biasloop: no device in $name has its gate on $gate and its drain or source on $drain"
    }
    return [list [join $lines \n] $opened]
}

# The ring with one loop opened, and the node of the loop as the deck reaches it. With the schematic,
# the loop is inside tileclock_bias, so both it and the ring get an opened copy; with the extraction,
# the ring is flat.
proc open_ring {loop} {
    global loops
    set chan [open [spice::env SIGNOFF_NETLIST]]
    set blocks [subcircuits [read $chan]]
    close $chan
    if {![dict exists $blocks tileclock_ring]} {
        error "biasloop: [spice::env SIGNOFF_NETLIST] holds no tileclock_ring"
    }
    set gate [dict get $loops $loop gate]
    set drain [dict get $loops $loop drain]
    set ring [dict get $blocks tileclock_ring]
    if {[dict exists $blocks tileclock_bias]} {
        lassign [open_block [dict get $blocks tileclock_bias] tileclock_bias $gate $drain] bias opened
        set copy {}
        foreach line [split [lindex [open_block $ring tileclock_ring - - {} 0] 0] \n] {
            if {[regexp -nocase {^(xbias\s.*\s)tileclock_bias\s*$} $line -> head]} {
                set line "${head}OPEN tileclock_bias_open"
            }
            lappend copy $line
        }
        if {[lsearch -regexp $copy {tileclock_bias_open$}] < 0} {
            error "biasloop: tileclock_ring has no xbias instance of tileclock_bias"
        }
        return [list "$bias\n[join $copy \n]" xring.xbias.$gate $opened]
    }
    lassign [open_block $ring tileclock_ring $gate $drain xbias] copy opened
    return [list $copy xring.[string tolower xbias_$gate] $opened]
}

proc loop_deck {loop} {
    lassign [open_ring $loop] copy node opened
    set vdd [spice::vdd]
    set deck [string map [list @COPY@ $copy @NODE@ $node @VDD@ $vdd] {
@COPY@

* the ring running in band 0 at VC 0.8 V, held at its balanced point by the operating point
vsupply vsupply 0 @VDD@
rsupply vsupply vdd 1
venable ring_en 0 @VDD@
vcontrol vcsrc 0 0.8
rcontrol vcsrc vc 10k
rband0 band0 0 1k
rband1 band1 0 1k
xring vc band0 band1 ring_en s3p s3n vdd 0 gate tileclock_ring_open

* d2s input on stage 3
xd2sn3p 0 s3p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3p vdd s3p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2sn3n 0 s3n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2sp3n vdd s3n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the loop opened at the gates: the node drives a 0 V probe, then the injection source, then the gates
vdriver @NODE@ joint 0
vinject joint gate dc 0 ac 1
iinject 0 joint dc 0 ac 0

.control
op
let bias_nw = v(vdd) - v(xring.vnw)
let bias_pw = v(xring.vpw)
echo "vnw_bias_v = $&bias_nw"
echo "vpw_bias_v = $&bias_pw"

* voltage injection, then current injection
ac dec 20 1 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 10g
let tv = -ac1.v(joint)/ac1.v(gate)
let ti = -ac2.i(vdriver)/ac2.i(vinject)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180*cph(loopgain)/pi
meas ac loop_dc_db find gain_db at=1
let loop_max_db = vecmax(gain_db)
echo "loop_dc_db = $&loop_dc_db"
echo "loop_max_db = $&loop_max_db"
if loop_max_db > 0
  meas ac loop_ugf when gain_db=0 fall=LAST
  meas ac loop_phase find phase_deg when gain_db=0 fall=LAST
  let pm = 180 + loop_phase
  let ugf_mhz = loop_ugf/1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
else
  echo "gain under 0 dB at every frequency"
  echo "pm_deg = 180"
end
rusage time
.endc
}]
    return [list $deck $opened]
}

proc figures {text} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

spice::note "tileclock_ring from [spice::env SIGNOFF_NETLIST]"
foreach loop [dict keys $loops] {
    lassign [loop_deck $loop] deck opened
    spice::note "$loop loop: opened at the gates of $opened devices"
    set result($loop) [figures [spice::run ${loop}_loop $deck]]
    foreach name {pm_deg loop_dc_db vnw_bias_v vpw_bias_v} {
        if {![dict exists $result($loop) $name]} {
            error "biasloop: no $name in the $loop run"
        }
    }
}

# pm_deg stays the level loop's figure, for the row bias_loop_pm; where the p-well rests on VSS or on the
# set clamp, the level loop's gain stays under 0 dB and the margin is given as 180 degrees
spice::figure vnw_bias_v [dict get $result(follow) vnw_bias_v]
spice::figure vpw_bias_v [dict get $result(follow) vpw_bias_v]
spice::figure pm_deg [dict get $result(level) pm_deg]
spice::figure loop_dc_db [dict get $result(level) loop_dc_db]
if {[dict exists $result(level) ugf_mhz]} {
    spice::figure ugf_khz [expr {1e3 * [dict get $result(level) ugf_mhz]}]
}
spice::figure drive_pm_deg [dict get $result(follow) pm_deg]
spice::figure drive_dc_db [dict get $result(follow) loop_dc_db]
if {[dict exists $result(follow) ugf_mhz]} {
    spice::figure drive_ugf_mhz [dict get $result(follow) ugf_mhz]
}
spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
