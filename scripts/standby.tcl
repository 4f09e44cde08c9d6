#!/usr/bin/env tclsh
# Largest 1 us average of the supply current in power-down.
source [file join [file dirname [info script]] waves.tcl]

namespace eval standby {
    variable settle 5e-6
    variable window 1e-6
    variable stride 0.25e-6
}

# last value of every node: dump files of one row under a header of node_K
proc standby::node_values {paths names} {
    if {![llength $paths]} { error "no node dump files" }
    set values [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines [split [string trim [read $handle]] "\n"]
        close $handle
        if {[llength $lines] != 2} { error "$path holds [llength $lines] lines, not a header and one row" }
        lassign $lines header row
        if {[llength $header] != [llength $row]} { error "$path has [llength $header] names and [llength $row] values" }
        foreach column $header value $row {
            if {$column eq "last"} continue
            if {![regexp {^node_(\d+)$} $column -> index]} { error "$path: unexpected column $column" }
            if {![waves::is_number $value]} { error "$path: '$value' is not a number" }
            if {$index < 1 || $index > [llength $names]} { error "$path: node_$index has no name" }
            dict set values [lindex $names [expr {$index - 1}]] $value
        }
    }
    if {[dict size $values] != [llength $names]} {
        error "dumps hold [dict size $values] nodes, not [llength $names]"
    }
    return $values
}

# nodes resting strictly between low and high
proc standby::mid_nodes {values low high} {
    set found {}
    dict for {node value} $values {
        if {$value > $low && $value < $high} { lappend found $node }
    }
    return $found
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

    set handle [open build/standby/sar_logic_nodes.spice.nodes]
    set names [split [string trim [read $handle]] "\n"]
    close $handle
    set dumps [lsort -dictionary [glob -nocomplain [file join $env(SIGNOFF_DIR) standby_nodes_*.txt]]]
    set middle [standby::mid_nodes [standby::node_values $dumps $names] 0.3 1.5]
    foreach node $middle { puts "between 0.3 and 1.5 V at the end: $node" }
    puts "mid_nodes = [llength $middle]"
}
