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

cleanupTests
