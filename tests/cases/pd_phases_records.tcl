#!/usr/bin/env tclsh
# Writes the synthetic wake records of tests/pd_phases.test into tests/cases/.

namespace eval records {
    variable period 50e-9
    variable edge 0.15e-9
    variable delay 0.3e-9
    variable vdd 1.8
    variable lsb 0.0125
}

# level of a signal made of {time from to} steps with a linear edge
proc records::level {steps initial time} {
    variable edge
    set value $initial
    foreach step $steps {
        lassign $step start from to
        if {$time <= $start} break
        if {$time >= $start + $edge} {
            set value $to
        } else {
            set value [expr {$from + ($to - $from) * ($time - $start) / $edge}]
        }
    }
    return $value
}

proc records::pulse {listname rise fall} {
    variable vdd
    upvar $listname steps
    lappend steps [list $rise 0 $vdd] [list $fall $vdd 0]
}

# One power-down 3 cycles in, released at kind's offset from the rising edge
# of cycle 7, then 36 cycles. Options: release (ns from the rising edge),
# runt (the gate opens while clk is high), count (caldone pulses to ready),
# stale (caldone held through the power-down), wrong (wake conversion with
# its code one too high, from 1), glitch (a bump on the gated clock).
proc records::write {path args} {
    variable period
    variable edge
    variable delay
    variable vdd
    variable lsb
    set options [dict merge {release 0.1 runt 0 count 32 stale 0 wrong 0 glitch 0 garble 0} $args]
    dict with options {}
    set down [expr {3 * $period + 45e-9}]
    set up [expr {7 * $period + $release * 1e-9}]
    set stop [expr {43 * $period + 45e-9}]
    set high [expr {$period / 4}]
    set before -56.25e-3
    set after -243.75e-3
    set clk {}
    set clkg {}
    set pd {}
    set caldone {}
    set done {}
    set ready {}
    foreach bit {5 4 3 2 1 0} { set bits($bit) {} }
    lappend pd [list [expr {$down - $edge / 2}] 0 $vdd] [list [expr {$up - $edge / 2}] $vdd 0]

    # clock and gated clock
    set starts {}
    for {set k 1} {$k <= 43} {incr k} {
        set rise [expr {$k * $period - $edge / 2}]
        set fall [expr {$rise + $high}]
        pulse clk $rise $fall
        set open [expr {($k < 4 && $rise + $edge / 2 < $down) || $rise + $edge / 2 > $up + 0.2e-9}]
        if {$open} {
            pulse clkg [expr {$rise + $delay}] [expr {$fall + $delay}]
            lappend starts [list $k [expr {$fall + $delay}]]
        } elseif {$runt && $up > $rise && $up < $fall} {
            pulse clkg [expr {$up + $delay}] [expr {$fall + $delay}]
            lappend starts [list $k [expr {$fall + $delay}]]
        }
    }
    if {$glitch} {
        lappend clkg [list [expr {$up + 1e-9}] 0 0.8] [list [expr {$up + 1.2e-9}] 0.8 0]
        set clkg [lsort -real -index 0 $clkg]
    }

    # conversions, caldone and ready
    set first_sample ""
    foreach start $starts {
        if {[lindex $start 1] > $up} { set first_sample [lindex $start 1]; break }
    }
    set counted 0
    set index 0
    set previous 0
    foreach start $starts {
        lassign $start k sample
        set awake [expr {$sample > $up}]
        set input [expr {$awake ? $after : $before}]
        set code [expr {int(floor($input / $lsb)) + 32}]
        if {$awake && [incr index] == $wrong} { incr code }
        set end [expr {$k * $period + 30e-9}]
        set next [expr {($k + 1) * $period - $edge / 2 + $delay}]
        pulse done $end $next
        if {$code != $previous} {
            foreach bit {5 4 3 2 1 0} {
                set from [expr {($previous >> $bit) & 1}]
                set to [expr {($code >> $bit) & 1}]
                if {$from != $to} { lappend bits($bit) [list $end $from $to] }
            }
            set previous $code
        }
        set clear [expr {$next + $high}]
        if {!$awake && $clear > $down} {
            set clear [expr {$stale ? $first_sample + 1e-9 : $down + 1e-9}]
        }
        pulse caldone $end $clear
        if {$awake && [incr counted] == $count} {
            pulse ready [expr {$next + 0.5e-9}] [expr {$stop + 1e-9}]
        }
    }
    # the union of every corner, then one row for each
    set times [list 0.0 $stop]
    foreach name {clk clkg pd caldone done ready} {
        foreach step [set $name] { lappend times [lindex $step 0] [expr {[lindex $step 0] + $edge}] }
    }
    foreach bit {5 4 3 2 1 0} {
        foreach step $bits($bit) { lappend times [lindex $step 0] [expr {[lindex $step 0] + $edge}] }
    }
    set times [lsort -real -unique [lmap t $times { expr {$t <= $stop ? $t : [continue]} }]]
    set handle [open $path w]
    puts $handle "time v(clk) v(xdut.clkg) v(pd) v(xdut.caldone) v(ready) v(inp_src) v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"
    set row 0
    foreach time $times {
        set input [expr {$time < $down + 100e-9 ? $before : $after}]
        set values [list $time]
        foreach name {clk clkg pd caldone ready} { lappend values [level [set $name] 0 $time] }
        lappend values [expr {0.9 + $input / 2}] [expr {0.9 - $input / 2}] [level $done 0 $time]
        foreach bit {5 4 3 2 1 0} {
            lappend values [expr {$vdd * [level $bits($bit) 0 $time]}]
        }
        set line [join [concat [format %.8g $time] [lmap value [lrange $values 1 end] { format %.4g $value }]] " "]
        if {$garble && [incr row] == 40} {
            puts $handle [string range $line 0 40]
            break
        }
        puts $handle $line
    }
    close $handle
}

set folder [file dirname [file normalize [info script]]]
records::write [file join $folder pd_phases_good.txt]
records::write [file join $folder pd_phases_runt.txt] release 6.25 runt 1
records::write [file join $folder pd_phases_glitch.txt] glitch 1
records::write [file join $folder pd_phases_count_31.txt] count 31
records::write [file join $folder pd_phases_count_33.txt] count 33
records::write [file join $folder pd_phases_stale_caldone.txt] stale 1
records::write [file join $folder pd_phases_wrong_code.txt] wrong 5
records::write [file join $folder pd_phases_garbled.txt] garble 1
