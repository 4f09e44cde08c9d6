#!/usr/bin/env tclsh
# Codes and conversion margin of the convert bench.
source [file join [file dirname [info script]] waves.tcl]

namespace eval convert {
    variable lsb 0.0125
    variable bits {d5 d4 d3 d2 d1 d0}
}

# code k covers (k - 32) to (k - 31) LSB, clipped to 0 and 63
proc convert::ideal_code {differential} {
    variable lsb
    set code [expr {int(floor($differential / $lsb)) + 32}]
    return [expr {min(63, max(0, $code))}]
}

# code on the bit levels at time read, or "" where done is low then; levels in bit order d5 to d0
proc convert::code_at {time done levels read half} {
    if {[waves::at $time $done $read] <= $half} { return "" }
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ([waves::at $time $level $read] > $half)}]
    }
    return $code
}

# one record per sampling edge between from and to: {input ideal code margin_ns}
# code is "" where done was low when the bits were read
proc convert::records {table vdd {from -1} {to Inf}} {
    variable bits
    set time [waves::column $table time]
    set half [expr {$vdd / 2.0}]
    set clock [waves::column $table v(clk)]
    set samples [waves::crossings $time $clock $half fall]
    set rises [waves::crossings $time $clock $half rise]
    set ends [waves::crossings $time [waves::column $table v(xdut.eoc)] $half rise]
    set done [waves::column $table v(done)]
    set levels [lmap bit $bits {waves::column $table v($bit)}]
    set positive [waves::column $table v(inp_src)]
    set negative [waves::column $table v(inn_src)]
    set records {}
    foreach sample $samples {
        if {$sample < $from || $sample > $to} continue
        set next [waves::next_after $rises $sample]
        if {$next eq ""} break
        set end [waves::next_after $ends $sample]
        if {$end eq ""} { error "no end of conversion after the sampling edge at $sample s" }
        set input [expr {[waves::at $time $positive $sample] - [waves::at $time $negative $sample]}]
        set code [code_at $time $done $levels [expr {$next - 0.5e-9}] $half]
        lappend records [list $input [ideal_code $input] $code [expr {($next - $end) * 1e9}]]
    }
    if {[llength $records] == 0} { error "no whole conversion in the record" }
    return $records
}

# worst code error in LSB (64 where a conversion gave no code) and least margin
proc convert::figures {records} {
    set error 0
    set margin ""
    foreach record $records {
        lassign $record input ideal code slack
        set miss [expr {$code eq "" ? 64 : abs($code - $ideal)}]
        set error [expr {max($error, $miss)}]
        set margin [expr {$margin eq "" ? $slack : min($margin, $slack)}]
    }
    return [list $error $margin]
}

# mean power in mW over the whole periods of the record, from the supply and
# both references; a reference that sinks current still costs its magnitude
proc convert::power_mw {table vdd} {
    set time [waves::column $table time]
    set rises [waves::crossings $time [waves::column $table v(clk)] [expr {$vdd / 2.0}] rise]
    if {[llength $rises] < 2} { error "fewer than two rising clock edges" }
    set from [lindex $rises 0]
    set to [lindex $rises end]
    set supply [waves::mean $time [waves::column $table supply] $from $to]
    set positive [waves::mean $time [waves::column $table refp_power] $from $to]
    set negative [waves::mean $time [waves::column $table refn_power] $from $to]
    return [expr {1e3 * ($vdd * $supply + abs($positive) + abs($negative))}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 2
    }
    set table [waves::read [file join $env(SIGNOFF_DIR) convert.txt]]
    set records [convert::records $table $env(SIGNOFF_VDD)]
    set index 0
    foreach record $records {
        lassign $record input ideal code slack
        puts [format "conversion %d: input %.2f mV, ideal %d, code %s, margin %.2f ns" [incr index] [expr {$input * 1e3}] $ideal $code $slack]
    }
    lassign [convert::figures $records] error margin
    puts "code_error_lsb = $error"
    puts [format "margin_ns = %.3f" $margin]
    puts [format "power_mw = %.4f" [convert::power_mw $table $env(SIGNOFF_VDD)]]
}
