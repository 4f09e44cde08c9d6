package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts pd_phases.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc wake_of {name} {
    set wakes [pd_phases::wakes [waves::read [file join $::cases pd_phases_$name.txt]] 1.8]
    if {[llength $wakes] != 1} { error "[llength $wakes] wakes in $name" }
    return [lindex $wakes 0]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# known answers of the helpers
test pd_phases-offset-1 {release just before a rising edge is negative} -body {
    expr {round([pd_phases::release_offset {50e-9 100e-9 150e-9} 99.9e-9] * 1e12)}
} -result -100

test pd_phases-offset-2 {mid-low counts from the edge before} -body {
    expr {round([pd_phases::release_offset {50e-9 100e-9 150e-9} 131.25e-9] * 1e12)}
} -result 31250

test pd_phases-offset-3 {just after a rising edge is positive} -body {
    expr {round([pd_phases::release_offset {50e-9 100e-9 150e-9} 100.1e-9] * 1e12)}
} -result 100

test pd_phases-offset-4 {a release outside the clock record fails} -body {
    pd_phases::release_offset {50e-9 100e-9} 120e-9
} -returnCodes error -match glob -result {*not between two rising clk edges}

test pd_phases-code-1 {middle of codes 12 and 45, and both clips} -body {
    list [convert::ideal_code -0.24375] [convert::ideal_code 0.16875] \
        [convert::ideal_code -0.9] [convert::ideal_code 0.9]
} -result {12 45 0 63}

test pd_phases-median-1 {median does not depend on the order} -body {
    list [pd_phases::median {12.5 3.0 12.4}] [pd_phases::median {3.0 12.4 12.5}]
} -result {12.4 12.4}

test pd_phases-pulses-1 {high pulses pair each rise with the next fall} -body {
    pd_phases::pulses {1 5 9} {3 6 7}
} -result {{1 3} {5 6}}

test pd_phases-ready-1 {no ready before the next power-down fails} -body {
    pd_phases::cycles_to_ready {1 2 3} {8} 0.5 7
} -returnCodes error -match glob -result {ready never rises*}

# known-answer records
test pd_phases-good-1 {a clean wake 0.1 ns after the rising edge} -body {
    set wake [wake_of good]
    list [near [dict get $wake offset_ns] 0.1 0.01] [dict get $wake caldone_low] \
        [dict get $wake runt] [dict get $wake to_ready] [dict get $wake code_errors] \
        [dict get $wake missed] [dict get $wake conversions] [pd_phases::passes $wake]
} -result {1 1 0 32 0 0 35 1}

test pd_phases-good-2 {the normal gated pulse is the quarter period} -body {
    near [dict get [wake_of good] normal_ns] 12.5 0.01
} -result 1

test pd_phases-runt-1 {a gate that opens mid-high gives a pulse of half the normal width} -body {
    set wake [wake_of runt]
    list [near [dict get $wake offset_ns] 6.25 0.01] [near [dict get $wake shortest_ns] 6.175 0.01] \
        [dict get $wake runt] [pd_phases::passes $wake]
} -result {1 1 1 0}

test pd_phases-glitch-1 {a bump of the gated clock that never crosses vdd/2 is a runt} -body {
    set wake [wake_of glitch]
    list [dict get $wake runt] [pd_phases::passes $wake]
} -result {1 0}

test pd_phases-count-1 {ready after 31 pulses fails} -body {
    set wake [wake_of count_31]
    list [dict get $wake to_ready] [pd_phases::passes $wake]
} -result {31 0}

test pd_phases-count-2 {ready after 33 pulses fails} -body {
    set wake [wake_of count_33]
    list [dict get $wake to_ready] [pd_phases::passes $wake]
} -result {33 0}

test pd_phases-caldone-1 {caldone held through the power-down is high at the first gated edge} -body {
    set wake [wake_of stale_caldone]
    list [dict get $wake caldone_low] [near [dict get $wake first_caldone] 1.8 0.01] [pd_phases::passes $wake]
} -result {0 1 0}

test pd_phases-code-2 {one wrong code after the wake fails} -body {
    set wake [wake_of wrong_code]
    list [dict get $wake code_errors] [pd_phases::passes $wake]
} -result {1 0}

# broken inputs
test pd_phases-garbled-1 {a cut line fails} -body {
    wake_of garbled
} -returnCodes error -match glob -result {*line 41 has 9 values*}

test pd_phases-missing-1 {a missing record fails} -body {
    wake_of absent
} -returnCodes error -match glob -result {no waveform file*}

test pd_phases-release-1 {a record in which pd is never released fails} -body {
    set table [waves::read [file join $cases pd_phases_good.txt]]
    dict set table v(pd) [lmap value [dict get $table v(pd)] { expr {0.0} }]
    pd_phases::wakes $table 1.8
} -returnCodes error -result {pd is never released}

test pd_phases-ready-2 {ready high at the release fails} -body {
    set table [waves::read [file join $cases pd_phases_good.txt]]
    dict set table v(ready) [lmap value [dict get $table v(ready)] { expr {1.8} }]
    pd_phases::wakes $table 1.8
} -returnCodes error -match glob -result {ready is high at the release*}

cleanupTests
