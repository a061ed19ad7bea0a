source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts completion.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# lone cells: a 1 um and a 3 um nfet, an unequal 2 um pfet and a 5.85 um mim
set cells [dict create \
    drawn [dict create \
        [list $nfet w=1 l=0.15 nf=1] {{0.29 0.29 2.58 2.58}} \
        [list $nfet w=3 l=0.15 nf=1] {{0.87 0.87 6.58 6.58}} \
        [list $pfet w=2 l=0.15 nf=1] {{0.5 0.7 4.5 4.7}}] \
    plates [dict create [list $mim w=5.85 l=5.85] 3.5e-15] \
    classes [dict create $nfet n $pfet p] \
    taps {}]

proc netlist {lines} {
    return [completion::read_netlist ".subckt cut a b c d VSS VDD\n[join $lines \n]\n.ends cut\n"]
}

# ad as pd ps of every device
proc junctions {netlist} {
    set result {}
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] device] {
        lassign $item - element - - parameters
        lappend result $element [lmap key {ad as pd ps} {dict get $parameters $key}]
    }
    return $result
}

proc complete {lines {cells {}}} {
    if {$cells eq ""} {
        set cells $::cells
    }
    lassign [completion::complete_junctions [netlist $lines] $cells] netlist report
    return [junctions $netlist]
}

# Magic writes the net's whole diffusion, 2 x 0.29 + 2 x 0.87 um2, on the first
# terminal it meets, whichever device that is.
set small "X0 VSS a VSS VSS $nfet ad=0.29 pd=2.58 as=%s ps=%s w=1 l=0.15"
set large "X1 VSS b VSS VSS $nfet ad=0.87 pd=6.58 as=%s ps=%s w=3 l=0.15"
set drawn {X0 {0.29 0.29 2.58 2.58} X1 {0.87 0.87 6.58 6.58}}

test lump-small-first {a lump on the smaller device is shared out} -body {
    complete [list [format $small 2.32 18.32] [format $large 0 0]]
} -result $drawn

test lump-large-first {a lump on the larger device is shared out} -body {
    complete [list [format $large 2.32 18.32] [format $small 0 0]]
} -result {X1 {0.87 0.87 6.58 6.58} X0 {0.29 0.29 2.58 2.58}}

test lump-with-taps {a lump may hold the net's taps besides} -body {
    set taps [dict replace $cells taps [dict create [list vss n] {0.5 3}]]
    complete [list [format $small 2.82 21.32] [format $large 0 0]] $taps
} -result $drawn

test lump-report {the report gives what Magic lumped and what replaces it} -body {
    lassign [completion::complete_junctions [netlist [list [format $small 2.32 18.32] [format $large 0 0]]] $cells] - report
    set report
} -match glob -result {{vss * Magic lumped 2.32 um2 and 18.32 um on X0 source * now 4 terminals with 2.32 um2 and 18.32 um}}

test own-terminals {terminals that Magic gives their own diffusion keep it} -body {
    complete [list "X0 a b c VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"]
} -result {X0 {0.29 0.29 2.58 2.58}}

test unequal-straight {an unequal cell keeps the side that Magic measured} -body {
    complete [list "X0 a b c VDD $pfet ad=0.5 pd=4.5 as=0.7 ps=4.7 w=2 l=0.15"]
} -result {X0 {0.5 0.7 4.5 4.7}}

test unequal-turned {an unequal cell placed the other way round} -body {
    complete [list "X0 a b c VDD $pfet ad=0.7 pd=4.7 as=0.5 ps=4.5 w=2 l=0.15"]
} -result {X0 {0.7 0.5 4.7 4.5}}

test unequal-lumped {an unequal cell with both sides on one net} -body {
    complete [list "X0 VSS b VSS VDD $pfet ad=0.5 pd=4.5 as=1.2 ps=9.2 w=2 l=0.15"]
} -result {X0 {0.5 0.7 4.5 4.7}}

test more-than-drawn {a terminal of its own with more than its cell draws fails} -body {
    error_of {complete [list "X0 a b c VSS $nfet ad=0.5 pd=3 as=0.29 ps=2.58 w=1 l=0.15"]}
} -match glob -result {completion: X0 drain on a carries 0.5 um2 and 3 um, more than is drawn under it*}

test lump-more-than-drawn {a lump over the net's devices and taps fails} -body {
    error_of {complete [list [format $small 2.5 18.32] [format $large 0 0]]}
} -match glob -result {completion: X0 source on vss carries 2.5 um2 *more than is drawn*}

test lump-less-than-drawn {a lump short of the net's devices fails} -body {
    error_of {complete [list [format $small 2.0 16] [format $large 0 0]]}
} -match glob -result {completion: X0 source on vss carries 2 um2 and 16 um, less than*}

test two-lumps {two lumps on one net fail} -body {
    error_of {complete [list [format $small 2.32 18.32] [format $large 2.32 18.32]]}
} -match glob -result {completion: * more than is drawn under it*}

test less-than-drawn {a terminal with part of its diffusion fails} -body {
    error_of {complete [list "X0 a b c VSS $nfet ad=0.2 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"]}
} -match glob -result {completion: X0 drain on a carries 0.2 um2 and 2.58 um, where its cell draws 0.29 um2 and 2.58 um}

test empty-without-lump {a terminal with nothing and no lump on its net fails} -body {
    error_of {complete [list [format $small 0 0]]}
} -match glob -result {completion: Magic gives no diffusion to X0 source on vss*}

test no-lone-cell {a device without a lone cell of its size fails} -body {
    error_of {complete [list "X0 a b c VSS $nfet ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15"]}
} -match glob -result {completion: no lone cell of sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1}

test ambiguous-lone-cells {two lone cells of one size with unequal junctions fail} -setup {
    set folder [makeDirectory lone]
    foreach {name ad} {one 0.29 two 0.3} {
        makeFile ".subckt $name\nX0 a b c VSUBS $nfet ad=$ad pd=2.58 as=$ad ps=2.58 w=1 l=0.15\n.ends" $name.spice $folder
    }
    makeFile "cell one\ncell two\nclass $nfet 4" cells.txt $folder
} -body {
    error_of {complete [list "X0 a b c VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"] [completion::read_cells $folder]}
} -cleanup {
    removeDirectory lone
} -match glob -result {completion: lone cells of sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 differ: *}

test lone-cells-read {the lone cells' table and netlists} -setup {
    set folder [makeDirectory lone]
    makeFile ".subckt one\nX0 a b c VSUBS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nC0 a c 0.1f\n.ends" one.spice $folder
    makeFile "* lone\n.subckt cap\nX0 t m $mim l=5.85 w=5.85\nC0 t m 3.48f\nC1 t VSUBS 0.5f \$ **FLOATING\n.ends" cap.spice $folder
    makeFile "cell one\ncell cap\nclass $nfet 4\ntap VSS 4 4.92 32.2" cells.txt $folder
} -body {
    set read [completion::read_cells $folder]
    list [dict get $read drawn] [dict get $read plates] [dict get $read classes] [dict get $read taps]
} -cleanup {
    removeDirectory lone
} -result [list [list [list $nfet w=1 l=0.15 nf=1] {{0.29 0.29 2.58 2.58}}] [list [list $mim w=5.85 l=5.85] 3.48e-15] \
    [list $nfet 4] {{vss 4} {4.92 32.2}}]

test lone-cells-garbled {an unread line in the table of lone cells fails} -setup {
    set folder [makeDirectory lone]
    makeFile "class $nfet 4\ntap VSS 4 4.92" cells.txt $folder
} -body {
    error_of {completion::read_cells $folder}
} -cleanup {
    removeDirectory lone
} -match glob -result {completion: unread line 'tap VSS 4 4.92'*}

test lone-cells-missing {a missing table of lone cells fails} -body {
    error_of {completion::read_cells [file join [temporaryDirectory] nowhere]}
} -match glob -result {completion: no table of lone cells*}

# mim plate terms

proc plates {lines} {
    lassign [completion::take_plate_terms [netlist $lines] $::cells] netlist
    set result {}
    foreach item [lsearch -all -inline -index 0 [dict get $netlist items] capacitor] {
        lappend result [lindex $item 1] [format %.4g [expr {[lindex $item 4] * 1e15}]]
    }
    return $result
}

test plate-term {the lone cell's term comes off the line between the plates} -body {
    plates [list "X0 a b $mim l=5.85 w=5.85" "C0 b a 4.1f" "C1 a VSS 2f"]
} -result {C0 0.6 C1 2}

test plate-terms-summed {two mims on the same nets take off both terms} -body {
    plates [list "X0 a b $mim l=5.85 w=5.85" "X1 b a $mim l=5.85 w=5.85" "C0 a b 7.5f"]
} -result {C0 0.5}

test plate-line-missing {a mim without a line between its plates fails} -body {
    error_of {plates [list "X0 a b $mim l=5.85 w=5.85" "C1 a VSS 2f"]}
} -match glob -result {completion: 0 capacitor lines between the mim plates a and b*}

test plate-line-small {a line smaller than the plate term fails} -body {
    error_of {plates [list "X0 a b $mim l=5.85 w=5.85" "X1 a b $mim l=5.85 w=5.85" "C0 a b 5f"]}
} -match glob -result {completion: C0 between a and b holds 5 fF, less than the plate term 7 fF}

test plate-no-lone-cell {a mim without a lone cell of its size fails} -body {
    error_of {plates [list "X0 a b $mim l=8.27 w=8.27" "C0 a b 7f"]}
} -match glob -result {completion: no lone cell of sky130_fd_pr__cap_mim_m3_1 w=8.27 l=8.27}

# unreadable netlists

foreach {name text} [list \
    truncated-line ".subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1\n.ends cut\n" \
    truncated-end ".subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nC0 a VSS 1f\n" \
    empty "" \
    garbled-value ".subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.2.9 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n.ends cut\n" \
    garbled-terminals ".subckt cut a VSS\nX0 a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n.ends cut\n" \
    garbled-capacitor ".subckt cut a VSS\nC0 a VSS 1.2xf\n.ends cut\n" \
    garbled-capacitor-words ".subckt cut a VSS\nC0 a VSS\n.ends cut\n" \
    unknown-element ".subckt cut a VSS\nR0 a VSS 10k\n.ends cut\n" \
    unknown-device ".subckt cut a VSS\nX0 a VSS sky130_fd_pr__res_high_po_0p35 l=4\n.ends cut\n" \
    continuation ".subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.29 pd=2.58\n+ as=0.29 ps=2.58 w=1 l=0.15\n.ends cut\n" \
    outside "X0 a a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\n" \
    second-end ".subckt cut a VSS\n.ends cut\n.ends cut\n"] {
    test unread-$name "a netlist that cannot be read fails ($name)" -body {
        error_of [list completion::read_netlist $text]
    } -match glob -result {completion: *}
}

test read-netlist {a netlist as Magic writes it} -body {
    set read [completion::read_netlist "* cut\n.subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nC0 a VSS 1.5e-15\n.ends cut\n"]
    list [dict get $read name] [dict get $read ports] [lrange [dict get $read items] 2 3]
} -result [list cut {a VSS} [list [list device X0 {a a VSS VSS} $nfet {ad 0.29 pd 2.58 as 0.29 ps 2.58 w 1 l 0.15}] \
    {capacitor C0 a VSS 1.5e-15}]]

test read-scaled {a large value that Magic writes with a scale suffix} -body {
    set read [completion::read_netlist ".subckt cut a VSS\nX0 a a a a $nfet ad=0.1653 pd=1.72 as=176.5636 ps=1.29482k w=0.57 l=0.15\n.ends cut\n"]
    dict get [lindex [dict get $read items] 1 4] ps
} -result 1294.82

test write-netlist {a netlist written back reads the same} -body {
    set text ".subckt cut a VSS\nX0 a a VSS VSS $nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15\nC0 a VSS 1.5e-15\n.ends cut\n"
    expr {[completion::write_netlist [completion::read_netlist $text]] eq $text}
} -result 1

# kit junctions

test kit-parameters {.param statements with continuations and comments, outside subcircuits} -body {
    set text ".param a = {1+b} + c*GAUSS(0,1,1) ; comment\n.param\n+ b = 2 c = 0\n.subckt x d\n.param b = 5\n.ends x\n"
    set parameters [completion::parameters $text]
    list [dict get $parameters b] [completion::evaluate {{a*3}} $parameters]
} -result {2 9}

test kit-undefined {an undefined kit parameter fails} -body {
    error_of {completion::evaluate {{a*3}} {}}
} -match glob -result {completion: the kit's parameter a is not defined}

# BSIM4 junction capacitance against ngspice's capbd and capbs at the models'
# nominal 30 C (a 1/0.15 nfet drain 0.74 V reversed, a 7.44/4 pfet source
# 0.44 V forward)
set nfet_tt {cj 1.35 mj 0.44 pb 0.729 cjsw 0.0367354204 mjsw 0.0009 pbsw 0.2
    cjswg 0.238232788 mjswg 0.8 pbswg 0.95578 permod 1}
set pfet_tt {cj 0.7408 mj 0.34629 pb 0.6587 cjsw 0.099261418303 mjsw 0.29781 pbsw 0.7418
    cjswg 0.240055903738 mjswg 0.9274 pbswg 1.4338 permod 1}

test junction-reverse {a reversed junction} -body {
    format %.5f [completion::junction_ff $nfet_tt 0.29 2.58 1 0.74]
} -result 0.49619

test junction-forward {a forward-biased junction} -body {
    format %.4f [completion::junction_ff $pfet_tt 2.1576 15.46 7.44 -0.44]
} -result 5.1991

test junctions-on-node {junctions on a node and in a body that is the node, none to itself} -body {
    set completion::bias {a 0.9 vss 0 vdd 1.8}
    set kit [dict create $nfet $nfet_tt $pfet $pfet_tt]
    set lone [netlist [list "X0 VSS b VSS a $pfet ad=1 pd=4 as=1 ps=4 w=1 l=4" "X1 a b a a $pfet ad=1 pd=4 as=1 ps=4 w=1 l=4"]]
    set one [completion::junction_ff $pfet_tt 1 4 1 0.9]
    expr {abs([completion::junctions_ff $lone a $kit] - 2 * $one) < 1e-9}
} -result 1

test junction-no-bias {a net without a known bias fails} -body {
    set completion::bias {vss 0}
    error_of {completion::junctions_ff [netlist [list "X0 a b VSS VSS $nfet ad=1 pd=4 as=1 ps=4 w=1 l=1"]] a \
        [dict create $nfet $nfet_tt]}
} -match glob -result {completion: no tt bias is known for the net a *}


# fingers as merge_fingers leaves them: element, m and the nets
proc merged {lines} {
    set result {}
    foreach item [lsearch -all -inline -index 0 [dict get [completion::merge_fingers [netlist $lines]] items] device] {
        lassign $item - element nets - parameters
        lappend result $element [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}] \
            [expr {[dict exists $parameters mult] ? [dict get $parameters mult] : 1}] $nets
    }
    return $result
}

set finger "$nfet ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"

test merge-fingers {parallel fingers become one line with m and mult} -body {
    merged [list "X0 a b c VSS $finger" "X1 a b c VSS $finger" "X2 a b c VSS $finger"]
} -result {X0 3 3 {a b c VSS}}

test merge-flipped {a finger with drain and source the other way is the same finger} -body {
    merged [list "X0 a b c VSS $finger" "X1 c b a VSS $finger"]
} -result {X0 2 2 {a b c VSS}}

test merge-unequal-junctions {fingers with unequal junctions on the same nets merge, in either order} -body {
    set one "$pfet ad=0.5 pd=4.5 as=0.7 ps=4.7 w=2 l=0.15"
    set two "$pfet ad=0.7 pd=4.7 as=0.5 ps=4.5 w=2 l=0.15"
    list [merged [list "X0 a b c VDD $one" "X1 c b a VDD $two"]] [merged [list "X1 c b a VDD $two" "X0 a b c VDD $one"]]
} -result {{X0 2 2 {a b c VDD}} {X1 2 2 {c b a VDD}}}

test merge-junction-swapped {a finger whose larger junction is on the other net stays apart} -body {
    set one "$pfet ad=0.5 pd=4.5 as=0.7 ps=4.7 w=2 l=0.15"
    set two "$pfet ad=0.7 pd=4.7 as=0.5 ps=4.5 w=2 l=0.15"
    merged [list "X0 a b c VDD $one" "X1 a b c VDD $two"]
} -result {X0 1 1 {a b c VDD} X1 1 1 {a b c VDD}}

test merge-apart {another width, gate, body or net pair stays apart} -body {
    merged [list "X0 a b c VSS $finger" "X1 a b c VSS [string map {w=1 w=1.5} $finger]" \
        "X2 a d c VSS $finger" "X3 a b c VDD $finger" "X4 a b d VSS $finger"]
} -result {X0 1 1 {a b c VSS} X1 1 1 {a b c VSS} X2 1 1 {a d c VSS} X3 1 1 {a b c VDD} X4 1 1 {a b d VSS}}

cleanupTests
