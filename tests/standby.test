package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts standby.tcl]

# pd rises at 1 us; 0.2 uA of leakage with a 1 us burst of 2 uA at 30 us
proc record {burst_start} {
    set times {0 1e-6 1.0001e-6}
    set pd {0 0 1.8}
    set supply {50e-6 50e-6 0.2e-6}
    foreach t [list $burst_start [expr {$burst_start + 1e-9}] [expr {$burst_start + 1e-6}] [expr {$burst_start + 1.001e-6}] 40e-6] \
            level {0.2e-6 2e-6 2e-6 0.2e-6 0.2e-6} {
        lappend times $t
        lappend pd 1.8
        lappend supply $level
    }
    return [dict create names {time v(pd) supply} time $times v(pd) $pd supply $supply]
}

test standby-1 {a 1 us burst sets the figure, in uA} -body {
    format %.2f [standby::idd_ua [record 30e-6] 1.8]
} -result 2.00

test standby-2 {current before pd and its settling is left out} -body {
    format %.2f [standby::idd_ua [record 3e-6] 1.8]
} -result 0.20

test standby-3 {a record where pd never rises fails} -body {
    set table [record 30e-6]
    dict set table v(pd) [lrepeat [llength [dict get $table time]] 0]
    standby::idd_ua $table 1.8
} -returnCodes error -match glob -result {pd rises 0 times*}

proc dump {name text} {
    set path [makeFile $text $name]
    return $path
}

test standby-4 {one node of three rests mid-rail, and it is named} -body {
    set path [dump nodes_a.txt " last node_1 node_2 node_3\n 9 0.02 0.91 1.78\n"]
    standby::mid_nodes [standby::node_values [list $path] {a b c}] 0.3 1.5
} -result b

test standby-5 {names follow the node index, not the column order} -body {
    set path [dump nodes_b.txt " last node_3 node_1 node_2\n 9 1.2 1.79 0.01\n"]
    standby::mid_nodes [standby::node_values [list $path] {a b c}] 0.3 1.5
} -result c

test standby-6 {the band is open at both ends} -body {
    set path [dump nodes_c.txt " last node_1 node_2\n 9 0.3 1.5\n"]
    standby::mid_nodes [standby::node_values [list $path] {a b}] 0.3 1.5
} -result {}

test standby-7 {two dump files together cover the names} -body {
    set first [dump nodes_d.txt " last node_1\n 9 0.5\n"]
    set second [dump nodes_e.txt " last node_2\n 9 1.8\n"]
    standby::mid_nodes [standby::node_values [list $first $second] {a b}] 0.3 1.5
} -result a

test standby-8 {a node left out of the dumps fails} -body {
    set path [dump nodes_f.txt " last node_1\n 9 0.5\n"]
    standby::node_values [list $path] {a b}
} -returnCodes error -match glob -result {dumps hold 1 nodes, not 2}

test standby-9 {a garbled value fails} -body {
    set path [dump nodes_g.txt " last node_1\n 9 nan\n"]
    standby::node_values [list $path] {a}
} -returnCodes error -match glob -result {*is not a number}

test standby-10 {no dump file at all fails} -body {
    standby::node_values {} {a}
} -returnCodes error -result {no node dump files}

cleanupTests
