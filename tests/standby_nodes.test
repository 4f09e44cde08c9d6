package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts standby_nodes.tcl]

proc cells {} {
    set handle [open [file join [file dirname [info script]] cases nodes_two_levels.spice]]
    set text [read $handle]
    close $handle
    return [standby_nodes::subcircuits $text]
}

test standby_nodes-1 {inner gate nets of both levels, no stack node, port or rail} -body {
    standby_nodes::inner [cells] top xdut.
} -result {xdut.mid xdut.x1.kick xdut.q xdut.x2.kick}

test standby_nodes-2 {an unknown cell fails} -body {
    standby_nodes::inner [cells] nokit top.
} -returnCodes error -result {no subcircuit nokit}

test standby_nodes-3 {an element that is not a device or a cell fails} -body {
    standby_nodes::inner [dict create top {{a} {{q1 a b c npn}}}] top x.
} -returnCodes error -match glob -result {cannot read element line*}

test standby_nodes-4 {the deck lines save and dump every node} -body {
    set lines [standby_nodes::deck_lines {x.a x.b}]
    list [regexp -all {\.save v\(} $lines] [regexp {let node_2 = \{\$record\}\.v\(x\.b\)\[last\]} $lines] \
        [regexp {wrdata standby_nodes_1\.txt node_1 node_2} $lines]
} -result {2 1 1}

cleanupTests
