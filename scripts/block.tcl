#!/usr/bin/env tclsh
# Runs a hand-run block bench at a named corner, in build/blocks/CORNER/BENCH/.

namespace eval block {
    # process, supply, temperature, resistor and capacitor corner
    variable corners {
        tt         {tt 1.8  27 nom  nom}
        ss_cold    {ss 1.62 -10 high high}
        ss_hot     {ss 1.62 70 high high}
        ff_hot     {ff 1.98 70 low  low}
        ss_cold_hv {ss 1.98 -10 high high}
        ff_hot_lv  {ff 1.62 70 low  low}
        ff_cold    {ff 1.98 -10 low  low}
        ss_rc_low  {ss 1.62 70 low  low}
        ff_rc_high {ff 1.98 70 high high}
        tt_hot     {tt 1.8  70 nom  nom}
    }
}

proc block::names {} {
    variable corners
    return [dict keys $corners]
}

# model set, temperature and vdd for one corner, as ngspice lines
proc block::header {pdk_root corner} {
    variable corners
    if {![dict exists $corners $corner]} { error "unknown corner $corner (have [names])" }
    lassign [dict get $corners $corner] process vdd temp res cap
    set combined $pdk_root/sky130A/libs.tech/combined
    if {![file isdirectory $combined]} { error "no sky130A models under $pdk_root" }
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines [list "* $corner: $process, $vdd V, $temp C, res $res, cap $cap"]
    foreach switch {MC_MM_SWITCH MC_PR_SWITCH} { lappend lines ".param $switch=0" }
    foreach factor {corner_factor process_mc_factor mismatch_factor} { lappend lines ".param $factor=1" }
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include $combined/continuous/$file.spice"
    }
    lappend lines ".include $combined/corners/$process.spice" \
        ".include $combined/corners/$process/specialized_cells.spice" \
        ".include $combined/rescap/$rescap.spice" \
        ".include $combined/rescap/${rescap}__lin.spice" \
        ".temp $temp" ".param vdd=$vdd"
    return [join $lines "\n"]
}

# the bench with its own model line, temperature and supply parameter taken out
proc block::deck {bench_text header} {
    set lines [split $bench_text "\n"]
    set title [lindex $lines 0]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|temp)\s} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*[0-9.]+\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            error "put vdd alone on its .param line: $line"
        }
        lappend kept $line
    }
    return [join [concat [list $title $header] $kept] "\n"]
}

# ngspice settings of a run folder
proc block::spiceinit {folder root} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

proc block::run {root bench corner pdk_root} {
    set source [file join $root benches $bench.sp]
    if {![file readable $source]} { error "no bench $source" }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set folder [file join $root build blocks $corner $bench]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle [deck $text [header $pdk_root $corner]]
    close $handle
    spiceinit $folder $root
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message]
    puts [file join $folder run.log]
    if {$status} { error "ngspice failed at $corner: $message" }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: block.tcl BENCH CORNER (corners: [block::names])"
        exit 2
    }
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {block::run $root {*}$argv $pdk_root} message]} {
        puts stderr $message
        exit 1
    }
}
