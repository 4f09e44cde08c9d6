# Calibration steps of the whole core, from benches/loop.sp

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval loop {
    variable conversions 6
    # a step smaller than this, at the ADC input, is no step
    variable least 0.05e-3
}

# C_cal imbalance of one part at every rising clock edge, the first before
# conversion 1
proc loop::imbalances {table part} {
    variable conversions
    set times [waves::column $table time]
    set clock [waves::column $table clk]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high <= 0} { error "the clock never rises" }
    set rises [waves::crossings $times $clock [expr {$high / 2.0}] rise]
    if {[llength $rises] < $conversions + 1} {
        error "[llength $rises] rising clock edges, not [expr {$conversions + 1}]"
    }
    set values [waves::column $table $part]
    set found {}
    foreach time [lrange $rises 0 $conversions] {
        lappend found [waves::at $times $values $time]
    }
    return $found
}

# steps of both parts, at the ADC input: a step is right when it moves the
# imbalance toward zero by at least the least step. The mean size counts
# only conversions that stepped, since a conversion without a share is
# already missing from the count of right steps.
proc loop::figures {path} {
    variable least
    set table [waves::read $path]
    set gains [lsort -unique -real [waves::column $table gain]]
    if {[llength $gains] != 1 || [lindex $gains 0] <= 0} { error "gain is not one positive value: $gains" }
    set gain [lindex $gains 0]
    set right 0
    set sizes {}
    foreach part {plus minus} {
        set imbalances [imbalances $table $part]
        set start [lindex $imbalances 0]
        if {$start == 0} { error "part $part starts balanced" }
        foreach before [lrange $imbalances 0 end-1] after [lrange $imbalances 1 end] {
            set step [expr {($after - $before) * $gain}]
            if {abs($step) < $least} continue
            if {$step * $start < 0} { incr right }
            lappend sizes [expr {abs($step)}]
        }
    }
    if {[llength $sizes] == 0} { error "no conversion stepped C_cal" }
    set mean [expr {[tcl::mathop::+ {*}$sizes] / [llength $sizes]}]
    return [list steps_right $right step_mv [expr {$mean * 1e3}]]
}

proc loop::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    lassign [figures [file join $::env(SIGNOFF_DIR) loop_cal.txt]] - right - step
    puts "steps_right = $right"
    puts [format "step_mv = %.3f" $step]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch loop::main message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
