#!/usr/bin/env tclsh
# CPU of every ngspice run of a sign-off, from the rusage line that each deck prints.
source [file join [file dirname [info script]] waves.tcl]

namespace eval cpu {}

# analysis CPU of one run in seconds, the last rusage line of its log
proc cpu::seconds {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text "\n"] {
        if {![string match "Total analysis time*" $line]} continue
        if {![regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]
                || ![waves::is_number $value] || $value < 0} {
            error "$log: unreadable CPU line '$line'"
        }
        lappend found $value
    }
    if {![llength $found]} { error "$log: no CPU line" }
    return [lindex $found end]
}

# bench folder => list of run seconds, for every ngspice run folder (run.sp and
# run.log) below root; a fault's own run.log sits beside no deck
proc cpu::collect {root} {
    if {![file isdirectory $root]} { error "no folder $root" }
    set runs [dict create]
    set pending [list $root]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        foreach entry [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $entry]} {
                lappend pending $entry
            } elseif {[file tail $entry] eq "run.log" && [file exists [file join $folder run.sp]]} {
                set bench [file dirname [file dirname $entry]]
                set relative [string range $bench [string length $root] end]
                dict lappend runs [string trimleft $relative /] [seconds $entry]
            }
        }
    }
    if {![dict size $runs]} { error "no run.log below $root" }
    return $runs
}

# one line a bench and a total, in CPU-minutes
proc cpu::report {runs} {
    set lines {}
    set total 0.0
    foreach bench [lsort [dict keys $runs]] {
        set seconds [dict get $runs $bench]
        set sum [tcl::mathop::+ {*}$seconds]
        set total [expr {$total + $sum}]
        lappend lines [format "%-40s %3d runs  %7.1f min  %5.1f to %5.1f min a run" $bench \
            [llength $seconds] [expr {$sum / 60.0}] \
            [expr {[tcl::mathfunc::min {*}$seconds] / 60.0}] [expr {[tcl::mathfunc::max {*}$seconds] / 60.0}]]
    }
    lappend lines [format "%-40s %3s       %7.1f min" total "" [expr {$total / 60.0}]]
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: cpu_report.tcl FOLDER ..."
        exit 2
    }
    set runs [dict create]
    foreach root $argv {
        dict for {bench seconds} [cpu::collect $root] {
            dict set runs [file join [file tail $root] $bench] $seconds
        }
    }
    puts [cpu::report $runs]
}
