#!/usr/bin/env tclsh
# Largest 1 us average of the supply current in power-down.
source [file join [file dirname [info script]] waves.tcl]

namespace eval standby {
    variable settle 5e-6
    variable window 1e-6
    variable stride 0.25e-6
}

# in uA, from settle after pd rises to the end of the record
proc standby::idd_ua {table vdd} {
    variable settle
    variable window
    variable stride
    set time [waves::column $table time]
    set rises [waves::crossings $time [waves::column $table v(pd)] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] != 1} { error "pd rises [llength $rises] times, not once" }
    set from [expr {[lindex $rises 0] + $settle}]
    set mean [waves::largest_mean $time [waves::column $table supply] $from [lindex $time end] $window $stride]
    return [expr {$mean * 1e6}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 2
    }
    set table [waves::read [file join $env(SIGNOFF_DIR) standby.txt]]
    puts [format "idd_ua = %.4f" [standby::idd_ua $table $env(SIGNOFF_VDD)]]
}
