package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts wakeup.tcl]

test wakeup-count-1 {pulses after the release and before ready} -body {
    wakeup::cycles_to_ready {1 2 3 4 5 6 7} {5.5} 2.5
} -result 3

test wakeup-count-2 {the first ready after the release counts, not an earlier one} -body {
    wakeup::cycles_to_ready {1 2 3 4 5 6 7 8 9} {1.5 8.5} 4.5
} -result 4

test wakeup-count-3 {no ready after the release fails} -body {
    wakeup::cycles_to_ready {1 2 3} {0.5} 1.5
} -returnCodes error -match glob -result {ready never rises*}

test wakeup-missing-1 {every code once leaves none missing} -body {
    set records {}
    for {set code 0} {$code < 64} {incr code} { lappend records [list 0 $code $code 10] }
    wakeup::missing_codes $records
} -result 0

test wakeup-missing-2 {two codes never seen, and a conversion with no code} -body {
    set records {{0 0 "" 10}}
    for {set code 0} {$code < 64} {incr code} {
        if {$code ni {17 47}} { lappend records [list 0 $code $code 10] }
    }
    wakeup::missing_codes $records
} -result 2

cleanupTests
