#!/usr/bin/env tclsh
# Ready counts and missing codes of the wakeup bench.
source [file join [file dirname [info script]] convert.tcl]

namespace eval wakeup {}

# caldone pulses from a release to the first rise of ready after it
proc wakeup::cycles_to_ready {caldone_rises ready_rises release} {
    set ready [waves::next_after $ready_rises $release]
    if {$ready eq ""} { error "ready never rises after the release at $release s" }
    set count 0
    foreach rise $caldone_rises {
        if {$rise > $release && $rise < $ready} { incr count }
    }
    return $count
}

# codes from 0 to 63 that no conversion gave
proc wakeup::missing_codes {records} {
    foreach record $records {
        set code [lindex $record 2]
        if {$code ne ""} { set seen($code) 1 }
    }
    set missing 0
    for {set code 0} {$code < 64} {incr code} {
        if {![info exists seen($code)]} { incr missing }
    }
    return $missing
}

proc wakeup::figures {table vdd} {
    set time [waves::column $table time]
    set half [expr {$vdd / 2.0}]
    set resets [waves::crossings $time [waves::column $table v(rst_n)] $half rise]
    set sleeps [waves::crossings $time [waves::column $table v(pd)] $half rise]
    set wakes [waves::crossings $time [waves::column $table v(pd)] $half fall]
    if {[llength $resets] != 1 || [llength $sleeps] != 1 || [llength $wakes] != 1} {
        error "expected one reset release, one power-down and one wake"
    }
    set caldone [waves::crossings $time [waves::column $table v(xdut.caldone)] $half rise]
    set ready [waves::crossings $time [waves::column $table v(ready)] $half rise]
    set after_reset [cycles_to_ready $caldone $ready [lindex $resets 0]]
    if {[waves::next_after $ready [lindex $resets 0]] > [lindex $sleeps 0]} {
        error "ready did not rise before the power-down"
    }
    set after_wake [cycles_to_ready $caldone $ready [lindex $wakes 0]]
    set records [convert::records $table $vdd [lindex $resets 0] [lindex $sleeps 0]]
    return [list [missing_codes $records] $after_reset $after_wake]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 2
    }
    set table [waves::read [file join $env(SIGNOFF_DIR) wakeup.txt]]
    lassign [wakeup::figures $table $env(SIGNOFF_VDD)] missing after_reset after_wake
    puts "missing_codes = $missing"
    puts "ready_after_reset = $after_reset"
    puts "ready_after_wake = $after_wake"
}
