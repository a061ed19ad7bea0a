set root [pwd]
source [file join $root scripts spice.tcl]

# The two loops of tileclock_bias close through device gates inside the block: the p-well level loop at
# the gate of xmirror, the p-well follower at the gate of xshunt. Each run takes a copy of the block with
# that one gate moved to a port of its own, and opens the loop there (Middlebrook's voltage and current
# injection, so the gate's load on the node is kept).
proc open_copy {device} {
    global root
    set chan [open [file join $root ip tileclock_bias.spice]]
    set text [read $chan]
    close $chan
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+tileclock_bias\s+(.*)$} $line -> ports]} {
            set line ".subckt tileclock_bias_open $ports OPEN"
        } elseif {[lindex $line 0] eq $device} {
            set node [lindex $line 2]
            set line [join [lreplace $line 2 2 OPEN]]
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "biasloop: no device $device in ip/tileclock_bias.spice"
    }
    return [list [join $lines \n] $node]
}

proc loop_deck {device} {
    lassign [open_copy $device] copy node
    set vdd [spice::vdd]
    return [string map [list @COPY@ $copy @NODE@ $node @VDD@ $vdd] {
@COPY@

vloop vloopsrc 0 @VDD@
rloop vloopsrc vloop 1
xbias lnw lpw vloop vloop 0 gate tileclock_bias_open

* the loop opened at the gate: the node drives a 0 V probe, then the injection source, then the gate
vdriver xbias.@NODE@ joint 0
vinject joint gate dc 0 ac 1
iinject 0 joint dc 0 ac 0

* cells at balance on the wells, the drawn wells' junction capacitance at their bias (p-well 95.4 fF,
* n-well 59.9 fF, as make pex prints them) and wiring
xcell1 l1n l1p l1n l1p l1p l1n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell2 l2n l2p l2n l2p l2p l2n lvc lfoot lnw lpw vloop 0 tileclock_cell
xcell3 l3n l3p l3n l3p l3p l3n lvc lfoot lnw lpw vloop 0 tileclock_cell
xfooter lfoot vloop 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
vvc lvcsrc 0 0.8
rvc lvcsrc lvc 10k
cpwjunction lpw vloop 95f
cnwjunction lnw 0 60f
cpwwire lpw 0 10f
cnwwire lnw 0 10f

.control
op
let bias_nw = v(vloop) - v(lnw)
let bias_pw = v(lpw)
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
.endc
}]
}

proc figures {text} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

spice::note "tileclock_cell from [spice::env SIGNOFF_NETLIST]"
set level [figures [spice::run level_loop [loop_deck xmirror]]]
set drive [figures [spice::run drive_loop [loop_deck xshunt]]]
foreach name {pm_deg vnw_bias_v vpw_bias_v} {
    if {![dict exists $level $name] || ![dict exists $drive $name]} {
        error "biasloop: no $name in a run"
    }
}

# pm_deg stays the level loop's figure, for the row bias_loop_pm; where the p-well rests on VSS or on the
# set clamp, the level loop's gain stays under 0 dB and the margin is given as 180 degrees
spice::figure vnw_bias_v [dict get $drive vnw_bias_v]
spice::figure vpw_bias_v [dict get $drive vpw_bias_v]
spice::figure pm_deg [dict get $level pm_deg]
spice::figure loop_dc_db [dict get $level loop_dc_db]
if {[dict exists $level ugf_mhz]} {
    spice::figure ugf_khz [expr {1e3 * [dict get $level ugf_mhz]}]
}
spice::figure drive_pm_deg [dict get $drive pm_deg]
spice::figure drive_dc_db [dict get $drive loop_dc_db]
if {[dict exists $drive ugf_mhz]} {
    spice::figure drive_ugf_mhz [dict get $drive ugf_mhz]
}
spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
