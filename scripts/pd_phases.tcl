#!/usr/bin/env tclsh
# pd release phases of the whole slice: gated clock, caldone and ready at each wake
source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] block.tcl]
source [file join [file dirname [info script]] convert.tcl]

namespace eval pd_phases {
    variable wake_count 32
}

# high pulses as {rise fall} pairs; a pulse still high at the end is left out
proc pd_phases::pulses {rises falls} {
    set found {}
    foreach rise $rises {
        set fall [waves::next_after $falls $rise]
        if {$fall eq ""} break
        lappend found [list $rise $fall]
    }
    return $found
}

proc pd_phases::median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# time from the last rising clk edge to the release, or a negative time to
# the next one where that lies within an eighth of a period
proc pd_phases::release_offset {clock_rises release} {
    set previous ""
    set next ""
    foreach rise $clock_rises {
        if {$rise <= $release} { set previous $rise } elseif {$next eq ""} { set next $rise }
    }
    if {$previous eq "" || $next eq ""} { error "the release at $release s is not between two rising clk edges" }
    if {$next - $release < ($next - $previous) / 8.0} { return [expr {$release - $next}] }
    return [expr {$release - $previous}]
}

# caldone pulses from a release to the first rise of ready after it
proc pd_phases::cycles_to_ready {caldone_rises ready_rises release limit} {
    set ready [waves::next_after $ready_rises $release]
    if {$ready eq "" || $ready > $limit} { error "ready never rises after the release at $release s" }
    set count 0
    foreach rise $caldone_rises {
        if {$rise > $release && $rise < $ready} { incr count }
    }
    return $count
}

# One dict per wake, from a pd release to the next power-down or the end.
# A runt is a gated clock pulse shorter than 0.9 of the median pulse, or a
# glitch on the gated clock above vdd/4 between the release and its first
# rising edge. Codes are read 0.5 ns before the next gated rising edge.
proc pd_phases::wakes {table vdd} {
    variable wake_count
    set time [waves::column $table time]
    set half [expr {$vdd / 2.0}]
    set clock [waves::column $table v(clk)]
    set gated [waves::column $table v(xdut.clkg)]
    set pd [waves::column $table v(pd)]
    set caldone [waves::column $table v(xdut.caldone)]
    set ready [waves::column $table v(ready)]
    set done [waves::column $table v(done)]
    set positive [waves::column $table v(inp_src)]
    set negative [waves::column $table v(inn_src)]
    set levels [lmap bit $convert::bits {waves::column $table v($bit)}]

    set clock_rises [waves::crossings $time $clock $half rise]
    set clock_falls [waves::crossings $time $clock $half fall]
    set gated_rises [waves::crossings $time $gated $half rise]
    set gated_falls [waves::crossings $time $gated $half fall]
    set sleeps [waves::crossings $time $pd $half rise]
    set releases [waves::crossings $time $pd $half fall]
    set caldone_rises [waves::crossings $time $caldone $half rise]
    set ready_rises [waves::crossings $time $ready $half rise]
    if {[llength $releases] == 0} { error "pd is never released" }
    if {[llength $releases] != [llength $sleeps]} { error "[llength $sleeps] power-downs but [llength $releases] releases" }

    set widths {}
    foreach pulse [pulses $gated_rises $gated_falls] {
        lappend widths [expr {[lindex $pulse 1] - [lindex $pulse 0]}]
    }
    if {[llength $widths] < 3} { error "fewer than three gated clock pulses" }
    set normal [median $widths]
    set end [lindex $time end]

    set results {}
    foreach release $releases {
        set limit [waves::next_after $sleeps $release]
        if {$limit eq ""} { set limit $end }
        set first [waves::next_after $gated_rises $release]
        if {$first eq "" || $first > $limit} { error "no gated clock edge after the release at $release s" }
        if {[waves::at $time $ready $release] > $half} { error "ready is high at the release at $release s" }

        # runts and glitches
        set shortest ""
        foreach pulse [pulses $gated_rises $gated_falls] {
            lassign $pulse rise fall
            if {$fall < $release || $rise > $limit} continue
            set width [expr {$fall - $rise}]
            if {$shortest eq "" || $width < $shortest} { set shortest $width }
        }
        set glitch 0.0
        foreach t $time value $gated {
            if {$t <= $release} continue
            if {$t >= $first - 0.3e-9} break
            set glitch [expr {max($glitch, $value)}]
        }
        set runt [expr {$shortest < 0.9 * $normal || $glitch > $vdd / 4.0}]

        # conversions: one for every clk pulse that starts after the first gated edge
        set errors 0
        set conversions 0
        foreach sample $gated_falls {
            if {$sample < $first || $sample > $limit} continue
            set next [waves::next_after $gated_rises $sample]
            if {$next eq "" || $next > $limit} break
            incr conversions
            set input [expr {[waves::at $time $positive $sample] - [waves::at $time $negative $sample]}]
            set code [convert::code_at $time $done $levels [expr {$next - 0.5e-9}] $half]
            if {$code ne [convert::ideal_code $input]} { incr errors }
        }
        set missed 0
        foreach rise $clock_rises {
            if {$rise <= $first || $rise > $limit} continue
            set fall [waves::next_after $clock_falls $rise]
            if {$fall eq "" || $fall > $limit} continue
            set gate [waves::next_after $gated_rises [expr {$rise - 5e-9}]]
            if {$gate eq "" || $gate > $fall} { incr missed }
        }

        lappend results [dict create \
            offset_ns [expr {[release_offset $clock_rises $release] * 1e9}] \
            first_caldone [waves::at $time $caldone $first] \
            caldone_low [expr {[waves::at $time $caldone $first] < $half}] \
            shortest_ns [expr {$shortest eq "" ? 0.0 : $shortest * 1e9}] \
            normal_ns [expr {$normal * 1e9}] \
            runt $runt \
            to_ready [cycles_to_ready $caldone_rises $ready_rises $release $limit] \
            conversions $conversions \
            missed $missed \
            code_errors $errors]
    }
    return $results
}

proc pd_phases::passes {wake} {
    variable wake_count
    return [expr {[dict get $wake caldone_low] && ![dict get $wake runt]
        && [dict get $wake to_ready] == $wake_count && [dict get $wake missed] == 0
        && [dict get $wake code_errors] == 0 && [dict get $wake conversions] >= $wake_count}]
}

proc pd_phases::line {wake} {
    return [format "release %+.2f ns from a rising clk edge: caldone %.3f V at the first gated edge, shortest gated pulse %.2f ns of %.2f (%s), ready after %d caldone pulses, %d code errors in %d conversions, %d missed, %s" \
        [dict get $wake offset_ns] [dict get $wake first_caldone] \
        [dict get $wake shortest_ns] [dict get $wake normal_ns] \
        [expr {[dict get $wake runt] ? "runt" : "no runt"}] [dict get $wake to_ready] \
        [dict get $wake code_errors] [dict get $wake conversions] [dict get $wake missed] \
        [expr {[passes $wake] ? "PASS" : "FAIL"}]]
}

# One deck for each part, with the cosim sequencer's path filled in, because
# ngspice passes $ROOT to Icarus as written.
proc pd_phases::deck {root part header} {
    set handle [open [file join $root benches review_pd_phases.sp]]
    set text [read $handle]
    close $handle
    set handle [open [file join $root spice vicwakesar_cosim.spice]]
    set cosim [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+spice/vicwakesar_cosim\.spice\s*$} $line]} {
            lappend lines $cosim
        } elseif {[regexp -nocase {^\s*\.param\s+part\s*=} $line]} {
            lappend lines ".param part=$part"
        } else {
            lappend lines $line
        }
    }
    return [block::deck [join $lines "\n"] $header]
}

# both parts side by side, each on one ngspice thread
proc pd_phases::run {root corner pdk_root} {
    set header [block::header $pdk_root $corner]
    set channels {}
    foreach part {1 2} {
        set folder [file join $root build blocks $corner review_pd_phases part$part]
        file mkdir $folder
        file delete [file join $folder review_pd_phases.txt]
        set handle [open [file join $folder run.sp] w]
        puts $handle [deck $root $part $header]
        close $handle
        block::spiceinit $folder $root
        lappend channels [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
    }
    set status 0
    foreach channel $channels {
        if {[catch {close $channel}]} { set status 1 }
    }
    if {$status} { error "ngspice failed at $corner, see build/blocks/$corner/review_pd_phases" }
}

proc pd_phases::report {root corner vdd} {
    set pass 1
    set phase 0
    foreach part {1 2} {
        set path [file join $root build blocks $corner review_pd_phases part$part review_pd_phases.txt]
        set wakes [wakes [waves::read $path] $vdd]
        if {[llength $wakes] != 3} { error "$path holds [llength $wakes] wakes, not 3" }
        foreach wake $wakes {
            puts "phase [incr phase]: [line $wake]"
            if {![passes $wake]} { set pass 0 }
        }
    }
    puts "review_pd_phases $corner: [expr {$pass ? "PASS" : "FAIL"}]"
    return $pass
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2 || ([llength $argv] == 2 && [lindex $argv 1] ne "--measure")} {
        puts stderr "usage: pd_phases.tcl CORNER ?--measure? (corners: [block::names])"
        exit 2
    }
    set corner [lindex $argv 0]
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {
        if {[llength $argv] == 1} { pd_phases::run $root $corner $pdk_root }
        set vdd [lindex [dict get $block::corners $corner] 1]
        set pass [pd_phases::report $root $corner $vdd]
    } message]} {
        puts stderr $message
        puts "review_pd_phases $corner: FAIL"
        exit 1
    }
    exit [expr {!$pass}]
}
