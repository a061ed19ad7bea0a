source [file join [file dirname [file normalize [info script]]] .. .. scripts node_nets.tcl]

proc stage_netlist {lines} {
    set capacitors {}
    set index 0
    foreach node {s1p s1n s2p s2n s3p s3n} {
        lappend capacitors "C[incr index] $node VSS 1f"
    }
    return [completion::read_netlist ".subckt tileclock_ring S3P S3N VSS\n[join [concat $capacitors $lines] \n]\n.ends\n"]
}

proc row_of {table key} {
    return [lmap node {s1p s1n s2p s2n s3p s3n} {
        format %.2f [expr {[dict exists $table $key $node] ? [dict get $table $key $node] : 0}]
    }]
}

test node-nets-ports {port names in upper case count as their stage nodes} -body {
    row_of [node_nets::table [stage_netlist {"C9 S3P vnw 2e-15" "C10 vnw S3N 0.5f"}]] vnw
} -result {0.00 0.00 0.00 0.00 2.00 0.50}
test node-nets-groups {band plates share a row and well junctions keep their own} -body {
    set table [node_nets::table [stage_netlist {"C9 s1p xband1_botdp 0.4f" "C10 xband1_botup s1p 0.3f" "Cwell1 s1p VSS 10f"}]]
    list [row_of $table "band plates"] [row_of $table vss] [row_of $table "vss, well junction"]
} -result {{0.70 0.00 0.00 0.00 0.00 0.00} {1.00 1.00 1.00 1.00 1.00 1.00} {10.00 0.00 0.00 0.00 0.00 0.00}}
test node-nets-pairs {a line between two stage nodes counts on both} -body {
    set table [node_nets::table [stage_netlist {"C9 s1p s1n 3f"}]]
    list [row_of $table s1n] [row_of $table s1p]
} -result {{3.00 0.00 0.00 0.00 0.00 0.00} {0.00 3.00 0.00 0.00 0.00 0.00}}
test node-nets-missing {a stage node without capacitor lines fails} -body {
    catch {node_nets::table [completion::read_netlist ".subckt cut s1p VSS\nC1 s1p VSS 1f\n.ends\n"]} message
    set message
} -result {completion: the node s1n has no capacitor line}
