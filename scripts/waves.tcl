# Reading ngspice wrdata tables and measuring on them.

namespace eval waves {}

# a plain decimal or exponent number, as wrdata writes it (no nan or inf)
proc waves::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# wrdata file with one shared time column (set wr_singlescale, set wr_vecnames)
proc waves::read {path} {
    if {![file readable $path]} { error "no waveform file $path" }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} { error "$path holds no samples" }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} { error "$path does not start with a time column" }
    set width [llength $names]
    foreach name $names { set column($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} { error "$path line $row has [llength $line] values, not $width" }
        foreach name $names value $line {
            if {![is_number $value]} { error "$path line $row: '$value' is not a number" }
            lappend column($name) $value
        }
    }
    set table [dict create names $names]
    foreach name $names { dict set table $name $column($name) }
    return $table
}

proc waves::column {table name} {
    if {![dict exists $table $name]} { error "no column $name (have [dict get $table names])" }
    return [dict get $table $name]
}

# times where a signal crosses a level going up (rise) or down (fall)
proc waves::crossings {times values level edge} {
    if {$edge ni {rise fall}} { error "edge must be rise or fall, not $edge" }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / double($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# value at one time, linear between samples
proc waves::at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} { error "time $time lies outside $first to $last" }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
}

# trapezoidal mean over a window
proc waves::mean {times values from to} {
    if {$to <= $from} { error "empty window $from to $to" }
    set area 0.0
    set previous_time $from
    set previous [at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# first crossing after a time, or "" where there is none
proc waves::next_after {crossings time} {
    foreach crossing $crossings {
        if {$crossing > $time} { return $crossing }
    }
    return ""
}

# largest mean over any window of a given length that starts at from and ends
# by to, with window starts every step
proc waves::largest_mean {times values from to length step} {
    if {$to - $from < $length} { error "record from $from to $to is shorter than one window of $length" }
    set integral {0.0}
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend integral $total
    }
    set largest ""
    for {set start $from} {$start + $length <= $to * (1 + 1e-12)} {set start [expr {$start + $step}]} {
        set end [expr {min($start + $length, $to)}]
        set mean [expr {([at $times $integral $end] - [at $times $integral $start]) / ($end - $start)}]
        if {$largest eq "" || $mean > $largest} { set largest $mean }
    }
    return $largest
}
