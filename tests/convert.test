package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts convert.tcl]

# a table sampled every 0.1 ns from 0 to 120 ns; each signal is a list of
# {time level} steps with 0.1 ns edges
proc table {signals} {
    set times {}
    for {set i 0} {$i <= 1200} {incr i} { lappend times [expr {$i * 1e-10}] }
    set table [dict create names [list time {*}[dict keys $signals]] time $times]
    dict for {name steps} $signals {
        set column {}
        foreach t $times {
            set level 0.0
            foreach {start value} $steps {
                if {$t >= $start} { set level $value }
            }
            lappend column $level
        }
        dict set table $name $column
    }
    return $table
}

# one conversion sampled at 10 ns, next track at 60 ns, code 33 for 13 mV
proc one {args} {
    set signals [dict create \
        v(clk) {0 1.8 10e-9 0 60e-9 1.8 110e-9 0} \
        v(inp_src) {0 0.9065} v(inn_src) {0 0.8935} \
        v(done) {0 0 30e-9 1.8} \
        v(d5) {0 0 30e-9 1.8} v(d4) {0 0} v(d3) {0 0} v(d2) {0 0} v(d1) {0 0} v(d0) {0 0 30e-9 1.8} \
        v(xdut.eoc) {0 0 40e-9 1.8}]
    foreach {name steps} $args { dict set signals $name $steps }
    return [table $signals]
}

test convert-ideal-1 {codes either side of the middle transition} -body {
    list [convert::ideal_code 0.0004] [convert::ideal_code -0.0004] [convert::ideal_code 0.0129]
} -result {32 31 33}

test convert-ideal-2 {codes clip at full scale} -body {
    list [convert::ideal_code 0.39922] [convert::ideal_code 0.5] [convert::ideal_code -0.39922] [convert::ideal_code -0.5]
} -result {63 63 0 0}

test convert-record-1 {code, ideal code and margin of one conversion} -body {
    lassign [lindex [convert::records [one] 1.8] 0] input ideal code margin
    list [format %.4f $input] $ideal $code [format %.2f $margin]
} -result {0.0130 33 33 20.00}

test convert-record-2 {a later end of conversion shrinks the margin} -body {
    lassign [lindex [convert::records [one v(xdut.eoc) {0 0 50e-9 1.8}] 1.8] 0] - - - margin
    format %.2f $margin
} -result 10.00

test convert-record-3 {bits are read most significant first} -body {
    set table [one v(d5) {0 0} v(d4) {0 0} v(d0) {0 0} v(d1) {0 0 30e-9 1.8}]
    lindex [convert::records $table 1.8] 0 2
} -result 2

test convert-record-4 {no code where done is low} -body {
    set table [one v(done) {0 0}]
    lassign [convert::figures [convert::records $table 1.8]] error margin
    list $error [format %.2f $margin]
} -result {64 20.00}

test convert-record-5 {a conversion that never ends fails} -body {
    convert::records [one v(xdut.eoc) {0 0}] 1.8
} -returnCodes error -match glob -result {no end of conversion*}

test convert-figures-1 {worst error and least margin, in either order} -body {
    list [convert::figures {{0 33 33 5.0} {0 40 42 20.0}}] [convert::figures {{0 40 42 20.0} {0 33 33 5.0}}]
} -result {{2 5.0} {2 5.0}}

test convert-figures-2 {a code below its ideal counts as much as one above} -body {
    lindex [convert::figures {{0 33 31 9.0}}] 0
} -result 2

# 0.1 mA from 1.8 V and 10 uW from each reference, one drawn and one sunk
proc powered {args} {
    set table [one v(clk) {0 0 10e-9 1.8 22.5e-9 0 60e-9 1.8 72.5e-9 0} supply {0 1e-4} refp_power {0 -10e-6} refn_power {0 10e-6}]
    foreach {name steps} $args { dict set table $name [dict get [table [dict create $name $steps]] $name] }
    return $table
}

test convert-power-1 {supply and both references, in mW} -body {
    format %.4f [convert::power_mw [powered] 1.8]
} -result 0.2000

test convert-power-2 {only whole periods between the first and last rising edges count} -body {
    format %.3f [convert::power_mw [powered supply {0 1e-4 20e-9 2e-4 70e-9 1e-4}] 1.8]
} -result 0.344

test convert-power-3 {a record with one rising edge fails} -body {
    set table [powered]
    dict set table v(clk) [dict get [table {v(clk) {0 0 50e-9 1.8}}] v(clk)]
    convert::power_mw $table 1.8
} -returnCodes error -match glob -result {fewer than two*}

cleanupTests
