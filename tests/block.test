package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts block.tcl]

set kit [makeDirectory kit]
file mkdir [file join $kit sky130A libs.tech combined]

test block-1 {ss_cold takes the slow models, high passives, 1.62 V and -10 C} -body {
    set header [block::header $kit ss_cold]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {res_high__cap_high\.spice} $header] \
        [regexp {\.param vdd=1.62\n} $header\n] [regexp {\.temp -10\n} $header\n]
} -result {1 1 1 1}

test block-2 {ff_hot_lv is fast at the low supply, not the high one} -body {
    set header [block::header $kit ff_hot_lv]
    list [regexp {parameters_fet_ff} $header] [regexp {vdd=1.62} $header] [regexp {vdd=1.98} $header]
} -result {1 1 0}

test block-3 {tt uses the typical passive files} -body {
    regexp {res_typical__cap_typical\.spice} [block::header $kit tt]
} -result 1

test block-4 {an unknown corner fails} -body {
    block::header $kit nokit
} -returnCodes error -match glob -result {unknown corner nokit*}

test block-5 {a kit folder without sky130A fails} -body {
    block::header [makeDirectory empty] tt
} -returnCodes error -match glob -result {no sky130A models*}

test block-6 {the bench loses its .lib, .temp and vdd lines and keeps its title first} -body {
    set deck [block::deck "* title\n.lib \"x\" tt\n.temp 27\n.param vdd=1.8\nv1 a 0 {vdd}\n" "HEADER"]
    split $deck "\n"
} -result {{* title} HEADER {v1 a 0 {vdd}} {}}

test block-7 {vdd sharing a .param line with other values fails} -body {
    block::deck "* title\n.param vdd=1.8 cdac=0.7p\n" "HEADER"
} -returnCodes error -match glob -result {put vdd alone*}

cleanupTests
