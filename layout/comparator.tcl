# Comparator with its offset loop, drawn from the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set root [pwd]
set build $root/build/layout
file mkdir $build/cells

# poly resistor lengths, as in the schematic
set rbias_length 105
set rdiv_length 48
set rdeg_length 40
set rload_length 17
set rrep_length 17

# Generated device cells are written under build/ so that their shapes can be read back.
cellname rename (UNNAMED) comparator
load comparator
units microns
snap internal
box 0 0 0 0

# geometry helpers

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# move the selection so that its box corner (x1, y1) lands on the grid point (x, y)
proc move_corner {x1 y1 x y} {
    set dx [grid [expr {$x - $x1}]]
    set dy [grid [expr {$y - $y1}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Shapes of a generated cell in its own coordinates, by layer.
proc shapes {cell} {
    global build parsed
    if {[info exists parsed($cell)]} {
        return $parsed($cell)
    }
    load $cell
    save $build/cells/$cell
    load comparator
    set in [open $build/cells/$cell.mag]
    set layer ""
    set found [dict create]
    foreach line [split [read $in] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $in
    set parsed($cell) $found
    return $found
}

proc bounds {found} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $found {
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Places a generated cell with its left edge, right edge or centre (xside) at x and its top or
# bottom (yside) at y. Returns the offset and the flags that map the cell's own coordinates
# into the top cell.
proc place {inst generator params x xside y yside {mirror 0} {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select clear
    set found [shapes $cell]
    lassign [bounds $found] cx1 cy1 cx2 cy2
    select cell $inst
    if {$mirror} {
        sideways
    }
    if {$flip} {
        upsidedown
    }
    lassign [box values] bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    switch $xside {
        left {set left $x}
        right {set left [expr {$x - $width}]}
        center {set left [expr {$x - $width / 2.0}]}
    }
    if {$yside eq "top"} {
        move_corner $bx1 $by2 $left $y
    } else {
        move_corner $bx1 $by1 $left $y
    }
    lassign [box values] bx1 by1 bx2 by2
    select clear
    return [dict create found $found x1 $bx1 y1 $by1 x2 $bx2 y2 $by2 \
        cx1 $cx1 cx2 $cx2 cy1 $cy1 cy2 $cy2 mirror $mirror flip $flip]
}

proc tx {cell x} {
    if {[dict get $cell mirror]} {
        return [expr {[dict get $cell x1] + [dict get $cell cx2] - $x}]
    }
    return [expr {[dict get $cell x1] - [dict get $cell cx1] + $x}]
}

proc ty {cell y} {
    if {[dict get $cell flip]} {
        return [expr {[dict get $cell y1] + [dict get $cell cy2] - $y}]
    }
    return [expr {[dict get $cell y1] - [dict get $cell cy1] + $y}]
}

# Rectangles of one layer in top coordinates, sorted left to right.
proc layer_rects {cell layer} {
    set out {}
    if {![dict exists [dict get $cell found] $layer]} {
        return $out
    }
    foreach r [dict get [dict get $cell found] $layer] {
        lassign $r a b c d
        set xa [tx $cell $a]; set xb [tx $cell $c]
        set ya [ty $cell $b]; set yb [ty $cell $d]
        lappend out [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }
    return [lsort -real -index 0 $out]
}

# The side of the guard ring with vias: the right one, or the left one once mirrored.
proc ring_side {cell} {
    set sides [concat [layer_rects $cell nsubdiffcont] [layer_rects $cell psubdiffcont]]
    set sides [lsort -real -index 0 $sides]
    if {[dict get $cell mirror]} {
        return [lindex $sides 0]
    }
    return [lindex $sides end]
}

# rows and channels

# Every row faces one channel, its near one. A row between two channels sends the nets
# of its near channel there and all others to the far one.
set rows [dict create]
set channel_nets [dict create]
set row ""

proc row {name orient y near {far ""}} {
    global rows row
    dict set rows $name [dict create orient $orient y $y near $near far $far \
        offset 0.0 last "" cursor 0.0 top -1e9 bottom 1e9 right -1e9 left 1e9 rails {} \
        lastleft "" lastright ""]
    set row $name
}

proc use_row {name} {
    global row
    set row $name
}

proc rget {key} {
    global rows row
    return [dict get $rows $row $key]
}

proc rset {key value} {
    global rows row
    dict set rows $row $key $value
}

# channel and device end (top or bottom) for a net of the current row
proc route {net} {
    global channel_nets
    set near_end [expr {[rget orient] eq "down" ? "top" : "bottom"}]
    set far_end [expr {$near_end eq "top" ? "bottom" : "top"}]
    if {[dict exists [rget rails] $net]} {
        return [list [dict get [rget rails] $net] $far_end]
    }
    if {[rget far] eq "" || $net in [dict get $channel_nets [rget near]]} {
        return [list [rget near] $near_end]
    }
    return [list [rget far] $far_end]
}

proc end_y {r end inset} {
    lassign $r x1 y1 x2 y2
    return [expr {$end eq "top" ? $y2 - $inset : $y1 + $inset}]
}

# A tap is a via1 at a terminal, later joined by a vertical met2 to its net's track.
set taps {}
set straps {}

proc tap {channel net x y} {
    global taps
    via1 $x $y
    lappend taps [list $channel $net [grid $x] [grid $y]]
}

proc grow {cell} {
    rset top [expr {max([rget top], [dict get $cell y2])}]
    rset bottom [expr {min([rget bottom], [dict get $cell y1])}]
    rset right [expr {max([rget right], [dict get $cell x2])}]
    rset left [expr {min([rget left], [dict get $cell x1])}]
}

proc kind {spec} {
    lassign $spec what inst generator
    set generator [uplevel #0 [list subst $generator]]
    if {$what eq "res" || $what eq "mim"} {
        return n
    }
    return [expr {[string match *pfet* $generator] ? "p" : "n"}]
}

# Space between two devices. Separate n-wells need 1.27 um; a gate brought out into the gap
# needs 0.8 um.
proc gap {kind last gate} {
    if {$kind eq "p" && $last eq "p"} {
        set gap 1.4
    } elseif {$kind ne $last} {
        set gap 1.0
    } else {
        set gap 0.7
    }
    if {$gate} {
        set gap [expr {max($gap, 0.8)}]
    }
    return $gap
}

# MOSFET: stripes lists the nets of the diffusion stripes from left to right, before mirroring.
# The gate contact goes to the end away from the stripes' vias.
proc mos {inst generator w l nf stripes gate body mirror x xside} {
    if {$mirror} {
        set stripes [lreverse $stripes]
    }
    set ends [lsort -unique [lmap net $stripes {
        expr {[dict exists [rget rails] $net] ? [continue] : [lindex [route $net] 1]}
    }]]
    if {[llength $ends] != 1} {
        error "$inst: stripes go to both ends"
    }
    set up [expr {[rget orient] eq "up"}]
    set gate_end [expr {$ends eq "top" ? "bottom" : "top"}]
    # the generator's bottom is the row's bottom unless the device is flipped
    set bottom_contact [expr {($gate_end eq "bottom") != $up}]
    set params [list w $w l $l nf $nf guard 1 topc [expr {!$bottom_contact}] botc $bottom_contact \
        viagl 0 viagr 100 viagt 0 viagb 0]
    set cell [place $inst $generator $params $x $xside [rget y] [expr {$up ? "bottom" : "top"}] $mirror $up]

    # source and drain
    set contacts [concat [layer_rects $cell ndiffc] [layer_rects $cell pdiffc]]
    set contacts [lsort -real -index 0 $contacts]
    if {[llength $contacts] != [llength $stripes]} {
        error "$inst: [llength $contacts] stripes drawn, [llength $stripes] nets given"
    }
    global straps
    set joined [dict create]
    foreach r $contacts net $stripes {
        lassign [route $net] channel end
        lassign $r x1 y1 x2 y2
        if {$net in $straps && [llength [lsearch -all $stripes $net]] > 1} {
            dict lappend joined $net [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            continue
        }
        tap $channel $net [expr {($x1 + $x2) / 2.0}] [end_y $r $end 0.1]
    }

    # Stripes of one net join on met2 across the device and leave it once, so that fewer
    # verticals run side by side in the channel.
    # The narrower strap lies nearer the channel, so that the wider one's vertical passes it.
    set order [lsort -real -index 1 [lmap {net found} $joined {
        list $net [expr {[lindex $found end 0] - [lindex $found 0 0]}]
    }]]
    set depth 0.9
    foreach item $order {
        set net [lindex $item 0]
        set found [dict get $joined $net]
        lassign [route $net] channel end
        set y [end_y [list 0 [lindex $found 0 1] 0 [lindex $found 0 2]] $end $depth]
        foreach stripe $found {
            via1 [lindex $stripe 0] $y
        }
        rect m2 [lindex $found 0 0] [expr {$y - 0.16}] [lindex $found end 0] [expr {$y + 0.16}]
        set x [lindex [lindex [expr {$mirror ? [lreverse $found] : $found}] 0] 0]
        lappend ::taps [list $channel $net [grid $x] [grid $y]]
        set depth [expr {$depth + 1.2}]
    }

    # gate, brought out beside the device
    set pads [layer_rects $cell polycont]
    set py [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
    if {$mirror} {
        set gx [expr {[dict get $cell x2] + 0.5}]
        rect m1 [lindex $pads 0 0] [expr {$py - 0.115}] [expr {$gx + 0.13}] [expr {$py + 0.115}]
    } else {
        set gx [expr {[dict get $cell x1] - 0.5}]
        rect m1 [expr {$gx - 0.13}] [expr {$py - 0.115}] [lindex $pads end 2] [expr {$py + 0.115}]
    }
    tap [lindex [route $gate] 0] $gate $gx $py

    # body, from the guard ring side that carries metal
    lassign [route $body] channel end
    set r [ring_side $cell]
    tap $channel $body [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [end_y $r $end 0.4]
    grow $cell
    return $cell
}

# Poly resistor, drawn as a snake with both heads toward its channel.
proc res {inst generator w l nx a b mirror x xside} {
    if {$mirror} {
        lassign [list $b $a] a b
    }
    set up [expr {[rget orient] eq "up"}]
    set params [list w $w l $l nx $nx snake 1 guard 1 viagl 0 viagr 100 viagt 0 viagb 0]
    set cell [place $inst $generator $params $x $xside [rget y] [expr {$up ? "bottom" : "top"}] $mirror [expr {!$up}]]
    set heads [layer_rects $cell xpolycontact]
    foreach r [list [lindex $heads 0] [lindex $heads end]] net [list $a $b] {
        lassign [route $net] channel end
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [end_y $r $end 0.45]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        tap $channel $net $x $y
    }
    lassign [route vss] channel end
    set r [ring_side $cell]
    tap $channel vss [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [end_y $r $end 0.4]
    grow $cell
    return $cell
}

# Snake segment that extracts to the given length: Magic counts the bends of the kit's snake
# against the segments, by an amount fitted from its extraction for each width and count.
proc segment {length width nx} {
    set bends [dict create 0.35,4 3.77 0.35,8 2.55 0.69,2 -1.15]
    return [grid [expr {($length + [dict get $bends $width,$nx]) / $nx}]]
}

# A mirrored pair about the row's axis, the left half as given and the right half mirrored,
# each with its gate on its outer side, or on its inner side if inward is set. From the axis
# outward; at sets the least offset, so that pairs in two rows line up.
proc pair {left right {at 0} {inward 0}} {
    set kind [kind $left]
    if {[rget last] eq ""} {
        set offset [expr {[gap $kind $kind 0] / 2.0}]
    } else {
        set gap [gap $kind [rget last] [expr {[rget gate] || $inward}]]
        if {[rget gate] && $inward} {
            set gap [expr {max($gap, 1.5)}]
        }
        set offset [expr {[rget offset] + $gap}]
    }
    set offset [expr {max($offset, $at)}]
    set axis [rget axis]
    uplevel #0 "$left $inward [expr {$axis - $offset}] right"
    set cell [uplevel #0 "$right [expr {!$inward}] [expr {$axis + $offset}] left"]
    rset offset [expr {[dict get $cell x2] - $axis}]
    rset last $kind
    rset gate [expr {[lindex $left 0] eq "mos" && !$inward}]
}

# least offset of the next pair in the current row
proc next_offset {kind} {
    if {[rget last] eq ""} {
        return 0.0
    }
    return [expr {[rget offset] + [gap $kind [rget last] [rget gate]]}]
}

# one device beyond the pairs of a row, on its left or right, with its gate outward
proc outward {side spec} {
    set kind [kind $spec]
    if {[rget last$side] eq ""} {
        rset last$side [rget last]
        rset offset$side [rget offset]
    }
    set offset [expr {[rget offset$side] + [gap $kind [rget last$side] 1]}]
    if {$side eq "left"} {
        set cell [uplevel #0 "$spec 0 [expr {[rget axis] - $offset}] right"]
        rset offset$side [expr {[rget axis] - [dict get $cell x1]}]
    } else {
        set cell [uplevel #0 "$spec 1 [expr {[rget axis] + $offset}] left"]
        rset offset$side [expr {[dict get $cell x2] - [rget axis]}]
    }
    rset last$side $kind
}

# one device on the axis
proc middle {spec} {
    set cell [uplevel #0 "$spec 0 [rget axis] center"]
    rset offset [expr {[dict get $cell x2] - [rget axis]}]
    rset last [kind $spec]
    rset gate 1
}

# one device after the last in a row built from left to right
proc next {spec {mirror 0}} {
    set kind [kind $spec]
    set gate_left [expr {!$mirror && [lindex $spec 0] eq "mos"}]
    if {[rget last] eq ""} {
        set x [rget cursor]
    } else {
        set gap [gap $kind [rget last] [expr {$gate_left || [rget gate]}]]
        if {$gate_left && [rget gate]} {
            set gap [expr {max($gap, 1.5)}]
        }
        set x [expr {[rget cursor] + $gap}]
    }
    set cell [uplevel #0 "$spec $mirror $x left"]
    rset cursor [dict get $cell x2]
    rset last $kind
    rset gate [expr {$mirror && [lindex $spec 0] eq "mos"}]
    return $cell
}

proc space {width} {
    rset cursor [expr {[rget cursor] + $width}]
}

# Channel levels from the bottom up. A stack lists nets, gap for an empty level and shield
# for a ground track.
proc levels {channel y stack} {
    global track_y track_w shields
    set count 0
    foreach level $stack {
        set net [lindex [split $level |] 0]
        if {$net eq "gap"} {
            set y [expr {$y + 0.34}]
            continue
        }
        if {$net eq "shield"} {
            set net shield$count
            dict lappend shields $channel $net
            incr count
        }
        set width [expr {$net in {vdd vss} ? 1.2 : 0.34}]
        set y [expr {$y + $width / 2.0}]
        foreach net [lreplace [split $level |] 0 0 $net] {
            dict set track_y $channel $net $y
            dict set track_w $channel $net $width
        }
        set y [expr {$y + $width / 2.0 + 0.46}]
    }
    return $y
}

set pfet pfet_01v8
set lvt pfet_01v8_lvt
set hvt pfet_01v8_hvt
set nfet nfet_01v8
set nlvt nfet_01v8_lvt
foreach v {pfet lvt hvt nfet nlvt} {
    set $v sky130_fd_pr__[set $v]
}
set track_y [dict create]
set track_w [dict create]
set shields [dict create]

# Fast cluster: the preamplifier as two rows facing its channel, and the StrongARM above
# them on a channel of its own. Every pair is mirrored about one axis, and the input and
# auxiliary pairs are cross-quads across the two preamplifier rows.
# Each half of a fast pair runs between two shields, because a track beside only one half
# gave xp 1.1 fF more to ltail than xn and moved the trip point by several mV.
set pre_stack {vss cal shield inp shield inn shield ampn shield ampp shield tail shield auxsp shield
    auxsn shield calp shield caln shield}
set arm_stack {vdd gap vss gap ltail gap latchb gap shield xp shield xn shield lreset gap shield outp
    shield outn shield bufferp shield buffern shield decidep shield deciden shield}
dict set channel_nets pre {ampn ampp tail auxsp auxsn inp inn calp caln cal}

row lower down 0.0 pre
rset axis 0.0
set pre_top [levels pre 1.5 $pre_stack]

row upper up [expr {$pre_top + 0.5}] pre arm
rset axis 0.0

# upper preamplifier row: StrongARM tail, equalizer, input pair ABBA and reset switches
# The outer half of the input pair turns its gates inward, so that the drains of both halves
# sit between the same two gates. The quad keeps apart from its neighbours, because their
# latchb and lreset verticals beside one half only put 0.25 fF more on xn than on xp and
# moved the trip point by more than 1 mV.
set apart 1.5
use_row upper
pair {mos Mltail1 $pfet 6 0.15 1 {ltail vdd} lreset vdd} {mos Mltail2 $pfet 6 0.15 1 {ltail vdd} lreset vdd}
pair {mos Meq1 $nfet 0.42 0.15 1 {ampp ampn} latchb vss} {mos Meq2 $nfet 0.42 0.15 1 {ampn ampp} latchb vss}
pair {mos Mlatn1 $lvt 2 0.35 1 {xn ltail} ampp vdd} {mos Mlatn2 $lvt 2 0.35 1 {xn ltail} ampp vdd} \
    [expr {[next_offset p] + $apart}]
pair {mos Mlatp1 $lvt 2 0.35 1 {xp ltail} ampn vdd} {mos Mlatp2 $lvt 2 0.35 1 {xp ltail} ampn vdd} 0 1
pair {mos Mresetxp $nfet 2 0.15 1 {xp vss} lreset vss} {mos Mresetxn $nfet 2 0.15 1 {xn vss} lreset vss} \
    [expr {[next_offset n] + $apart}]

# lower row: input short on the axis, the loads beside it
use_row lower
middle {mos Mshort $nfet 4 0.15 1 {inp inn} cal vss}
set rload [segment $rload_length 0.69 2]
pair [list res Rloadp sky130_fd_pr__res_high_po_0p69 0.69 $rload 2 vss ampn] \
    [list res Rloadn sky130_fd_pr__res_high_po_0p69 0.69 $rload 2 vss ampp]

# auxiliary and input cross-quads
# The upper halves sit a little outward, because a drain of one net below and of the other
# above on the same line would need crossing verticals.
set at [tcl::mathfunc::max [next_offset p] [apply {{} {use_row upper; next_offset p}}]]
use_row lower
pair {mos Mauxp1 $lvt 1 1 1 {ampn auxsp} calp auxsp} {mos Mauxn1 $lvt 1 1 1 {ampp auxsn} caln auxsn} $at
use_row upper
pair {mos Mauxn2 $lvt 1 1 1 {ampp auxsn} caln auxsn} {mos Mauxp2 $lvt 1 1 1 {ampn auxsp} calp auxsp} \
    [expr {$at + 0.95}]
set at [tcl::mathfunc::max [next_offset p] [apply {{} {use_row lower; next_offset p}}]]
set straps {tail ampn ampp}
use_row lower
pair {mos Minp1 $lvt 3.5 0.5 4 {tail ampn tail ampn tail} inp tail} \
    {mos Minn1 $lvt 3.5 0.5 4 {tail ampp tail ampp tail} inn tail} $at
use_row upper
pair {mos Minn2 $lvt 3.5 0.5 4 {tail ampp tail ampp tail} inn tail} \
    {mos Minp2 $lvt 3.5 0.5 4 {tail ampn tail ampn tail} inp tail} [expr {$at + 0.395}]
set straps {}

# regeneration and buffers, mirrored about the cross pair
# One axis for the whole StrongARM keeps every kick from lreset and latch equal on both halves;
# with the buffers in a block of their own, 0.1 fF of difference moved the trip point by 1 mV.
set arm_y [expr {[rget top] + 0.5}]
set arm_top [levels arm $arm_y $arm_stack]
row arm up [expr {$arm_top + 0.5}] arm
rset rails {vss crown vdd crown}
rset axis 0.0
pair {mos Mcrossp $lvt 6 0.35 1 {decidep xp} deciden vdd} {mos Mcrossn $lvt 6 0.35 1 {deciden xn} decidep vdd}
pair {mos Mkeepp $nlvt 4 0.15 1 {decidep vss} deciden vss} {mos Mkeepn $nlvt 4 0.15 1 {deciden vss} decidep vss}
pair {mos Mresetop $nfet 2 0.15 1 {decidep vss} lreset vss} {mos Mreseton $nfet 2 0.15 1 {deciden vss} lreset vss}
pair {mos Mbuf1pn $nfet 2.5 0.15 1 {bufferp vss} decidep vss} {mos Mbuf1nn $nfet 2.5 0.15 1 {buffern vss} deciden vss}
pair {mos Mbuf1p $pfet 1.5 0.15 1 {bufferp vdd} decidep vdd} {mos Mbuf1n $pfet 1.5 0.15 1 {buffern vdd} deciden vdd}
pair {mos Mbuf2pn $nfet 2 0.15 1 {outp vss} bufferp vss} {mos Mbuf2nn $nfet 2 0.15 1 {outn vss} buffern vss}
pair {mos Mbuf2p $hvt 8 0.15 1 {outp vdd} bufferp vdd} {mos Mbuf2n $hvt 8 0.15 1 {outn vdd} buffern vdd}

# supplies of the StrongARM row above it, so that its outputs' verticals stay short
set cluster_top [levels crown [expr {[rget top] + 1.0}] {vss vdd}]

set cluster_left 1e9
set cluster_right -1e9
foreach name {lower upper arm} {
    set cluster_left [expr {min($cluster_left, [dict get $rows $name left])}]
    set cluster_right [expr {max($cluster_right, [dict get $rows $name right])}]
}

# Slow parts to the right of the cluster, in one row hanging from the cluster's top with its
# channel above. Nets that leave the cluster climb to that channel in a column between the two.
# The columns come in groups, each pair around a quiet net, with room between the groups.
# The outputs come first, next to the static cal, so that their swing reaches no other pair.
set crossing {{outp vdd outn} {cal} {latchb} {lreset} {calp vss caln} {auxsp tail auxsn}}
set jog_x [dict create]
set x [expr {$cluster_right + 1.5}]
foreach group $crossing {
    foreach net $group {
        dict set jog_x $net $x
        set x [expr {$x + 0.7}]
    }
    set x [expr {$x + 1.3}]
}
set crossing [concat {*}$crossing]

row rest down $cluster_top rest
rset cursor [expr {$x + 2.5}]

# latch timing: inverter and fire gate first, so that lreset and latchb leave the cluster
# short; then the replica delay from its detector back to its head
next {mos Minvp $pfet 4 0.15 1 {latchb vdd} latch vdd}
next {mos Minvn $nfet 4 0.15 1 {latchb vss} latch vss}
next {mos Mfirepa $pfet 8 0.15 1 {lreset vdd} latch vdd}
next {mos Mfirena $nfet 8 0.15 1 {lreset firemid} latch vss}
next {mos Mfirenb $nfet 8 0.15 1 {firemid vss} latchd vss}
next {mos Mfirepb $pfet 2 0.15 1 {lreset vdd} latchd vdd}
next {mos Msetn $nfet 1 0.15 1 {latchd vss} settled_n vss}
next {mos Msetp $hvt 6 0.15 1 {latchd vdd} settled_n vdd}
next {mos Mdetn $nfet 4 0.15 1 {settled_n vss} replica vss}
next {mos Mdetp $pfet 1.5 0.15 1 {settled_n vdd} replica vdd}
next {mos Mrepnpd $nfet 0.42 0.15 1 {replica vss} pd vss}
next {mos Mrepn $nfet 2 0.15 1 {replica vss} latchb vss}

# MIM capacitor in the row. Its bottom plate goes to ground through the guard ring of the
# device on its left, its top plate on met4 straight up to its track.
set plates {}
proc mim {inst size net tie} {
    global plates
    set cell [place $inst sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] [expr {[rget cursor] + 1.2}] left [rget y] top]
    set x1 [dict get $cell x1]
    set y1 [dict get $cell y1]
    set sx [expr {$x1 - 0.6}]
    set sy [expr {$y1 + 0.6}]
    rect m3 [expr {$sx - 0.3}] [expr {$sy - 0.3}] [expr {$x1 + 0.3}] [expr {$sy + 0.3}]
    via2 $sx $sy
    via1 $sx $sy
    lassign [ring_side $tie] rx1 ry1 rx2 ry2
    rect m1 $rx1 [expr {$sy - 0.15}] $sx [expr {$sy + 0.15}]
    lassign [lindex [layer_rects $cell mimcapcontact] 0] mx1 my1 mx2 my2
    lappend plates [list $net [expr {$mx1 + 0.2}] [expr {min($mx1 + 1.2, $mx2)}] [expr {$my2 - 0.5}]]
    rset cursor [dict get $cell x2]
    rset last n
    rset gate 0
    grow $cell
}
set rrep [next [list res Rrep sky130_fd_pr__res_high_po_0p69 0.69 [segment $rrep_length 0.69 2] 2 reptop replica] 1]
mim Crep 5.3 replica $rrep
next {mos Mrepp $pfet 8 0.15 1 {reptop delaymid} latchb vdd}
next {mos Mdelaypd $pfet 2 0.15 1 {delaymid vdd} pd vdd}

# offset loop, mirrored about the dump and lift switches
next {mos Mclearp $nfet 0.42 0.15 1 {calp vcmt} clr vss}
next {mos Msharep $nfet 0.42 0.15 1 {storep calp} share vss}
next {mos Mpdp $nfet 0.42 0.15 1 {storep vss} pd vss}
next {mos Mupp $nlvt 0.84 0.15 1 {lift storep} outn vss}
next {mos Mdownp $nfet 0.42 0.15 1 {storep dump} outp vss}
set dump [next {mos Mdump $nfet 0.42 0.15 1 {dump vss} cal vss}]
next {mos Mlift $nlvt 0.84 0.15 1 {vcalh lift} cal vss}
next {mos Mdownn $nfet 0.42 0.15 1 {storen dump} outn vss} 1
next {mos Mupn $nlvt 0.84 0.15 1 {lift storen} outp vss} 1
next {mos Mpdn $nfet 0.42 0.15 1 {storen vss} pd vss} 1
next {mos Msharen $nfet 0.42 0.15 1 {storen caln} share vss} 1
next {mos Mclearn $nfet 0.42 0.15 1 {caln vcmt} clr vss} 1

# tail mirror, common centroid around the diode, with the auxiliary pair's degeneration
space 2.0
next {mos Mauxtailp $lvt 6.4 1 2 {auxsp vdda auxsp} pbias vdda}
next {mos Mtail1 $lvt 8 1 4 {tail vdda tail vdda tail} pbias vdda}
next {mos Mbias $lvt 4 1 2 {pbias vdda pbias} pbias vdda}
next {mos Mtail2 $lvt 8 1 4 {tail vdda tail vdda tail} pbias vdda} 1
next {mos Mauxtailn $lvt 6.4 1 2 {auxsn vdda auxsn} pbias vdda} 1
next [list res Rdeg sky130_fd_pr__res_high_po_0p35 0.35 [segment $rdeg_length 0.35 4] 4 auxsn auxsp]

# bias and calibration levels
next {mos Mhead1 $hvt 5 0.15 1 {vdda vdd} pd vdd}
next {mos Mhead2 $hvt 5 0.15 1 {vdd vdda} pd vdd} 1
next [list res Rbias sky130_fd_pr__res_high_po_0p35 0.35 [segment $rbias_length 0.35 8] 8 vss pbias]
set rdiv [segment $rdiv_length 0.35 4]
next [list res Rdiv1 sky130_fd_pr__res_high_po_0p35 0.35 $rdiv 4 divmid vdda]
next [list res Rdiv2 sky130_fd_pr__res_high_po_0p35 0.35 $rdiv 4 vcalh divmid]
next [list res Rdiv3 sky130_fd_pr__res_high_po_0p35 0.35 $rdiv 4 vcmt vcalh]
next [list res Rdiv4 sky130_fd_pr__res_high_po_0p35 0.35 $rdiv 4 vss vcmt]
set rest_right [rget right]

# capacitors above the channel: C_s between the two C_cal, centred on the loop's switches,
# the levels to their left. Each C_cal is three 27 um MIMs, because the generator stops at 30 um.
set loop_mid [expr {([dict get $dump x1] + [dict get $dump x2]) / 2.0}]
proc cap_width {size} {
    return [expr {$size + 1.86}]
}
set cal_size 27
set cal_x [expr {$loop_mid - 3.0 - [cap_width 2] - [cap_width $cal_size]}]
set cal2_x [expr {$cal_x - 2.0 - [cap_width $cal_size]}]
set cal3_x [expr {$cal2_x - 2.0 - [cap_width $cal_size]}]
set caps [list \
    Cvcmt 20 vcmt [expr {$cal3_x - 4.0 - [cap_width 10] - [cap_width 20]}] \
    Cvcalh 10 vcalh [expr {$cal3_x - 2.0 - [cap_width 10]}] \
    Ccalp3 $cal_size calp $cal3_x \
    Ccalp2 $cal_size calp $cal2_x \
    Ccalp $cal_size calp $cal_x \
    Cstorep 2 storep [expr {$loop_mid - 1.0 - [cap_width 2]}] \
    Cstoren 2 storen [expr {$loop_mid + 1.0}] \
    Ccaln $cal_size caln [expr {$loop_mid + 3.0 + [cap_width 2]}] \
    Ccaln2 $cal_size caln [expr {$loop_mid + 5.0 + [cap_width 2] + [cap_width $cal_size]}] \
    Ccaln3 $cal_size caln [expr {$loop_mid + 7.0 + [cap_width 2] + 2 * [cap_width $cal_size]}]]

# The slow channel keeps each matched pair of the loop between shields, so that both halves
# see the same neighbours.
set rest_stack {shield storep storen shield replica settled_n latchd firemid reptop delaymid lreset gap latchb gap latch shield outp shield
    outn shield tail shield auxsp shield auxsn shield cal
    shield calp caln shield}
set rest_nets {}
foreach t $taps {
    set net [lindex $t 1]
    if {[lindex $t 0] eq "rest" && $net ni $rest_stack && $net ni $rest_nets && $net ni {vdd vss}} {
        lappend rest_nets $net
    }
}
foreach {inst size net x} $caps {
    if {$net ni $rest_stack && $net ni $rest_nets} {
        lappend rest_nets $net
    }
}
set rest_top [levels rest [expr {[rget top] + 1.5}] [concat $rest_stack $rest_nets vdd vss]]

# capacitor row
set cap_y [expr {$rest_top + 2.0}]
set cap_taps [dict create]
foreach {inst size net cap_x} $caps {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $size l $size
    select cell $inst
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    select clear
    set found [shapes $cell]
    lassign [bounds $found] cx1 cy1 cx2 cy2
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    move_corner $bx1 $by1 $cap_x $cap_y
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set ox [expr {$bx1 - $cx1}]
    set oy [expr {$by1 - $cy1}]
    lassign [lindex [dict get $found mimcapcontact] 0] m1x m1y m2x m2y

    # bottom plate down to the ground track
    rect m3 $bx1 [dict get $track_y rest vss] $bx2 [expr {$by1 + 0.5}]
    dict lappend cap_taps vss $bx1 $bx2

    # top plate down to its own track
    set x1 [expr {$ox + $m1x}]
    set x2 [expr {$x1 + min(1.0, $m2x - $m1x)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set ty [dict get $track_y rest $net]
    rect m4 $x1 [expr {$ty - 0.17}] $x2 [expr {$oy + $m1y + 0.5}]
    via3 $xc $ty
    dict lappend cap_taps $net $xc
}

# verticals and vias onto the tracks
# The nearer net of a pair runs its verticals on to its partner's track, so that both halves
# carry the same length of met2 and cross each other equally. Without this the preamplifier
# outputs, reached by three verticals from below and five from above, differed by 1 fF.
set pairs {{ampn ampp} {xp xn} {decidep deciden} {bufferp buffern} {calp caln} {storep storen}}
set partner [dict create]
foreach pair $pairs {
    lassign $pair a b
    dict set partner $a $b
    dict set partner $b $a
}
set span [dict create]
set verticals {}
set landed [dict create]
foreach t $taps {
    lassign $t channel net x y
    if {![dict exists $track_y $channel $net]} {
        error "$net has a tap in channel $channel but no track"
    }
    set ty [dict get $track_y $channel $net]
    set end $ty
    if {[dict exists $partner $net] && [dict exists $track_y $channel [dict get $partner $net]]} {
        set other [dict get $track_y $channel [dict get $partner $net]]
        if {abs($other - $y) > abs($ty - $y)} {
            set end [expr {$other + ($other > $y ? 0.2 : -0.2)}]
        }
    }
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $end
    set near ""
    foreach other [dict get [dict merge [dict create $channel,$net {}] $landed] $channel,$net] {
        if {abs($other - $x) < 0.6} {
            set near $other
        }
    }
    if {$near eq ""} {
        via2 $x $ty
        dict lappend landed $channel,$net $x
    } else {
        rect m2 $near [expr {$ty - 0.185}] $x [expr {$ty + 0.185}]
    }
    lappend verticals [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    dict lappend span $channel,$net $x
}

# Verticals of different nets must not touch.
set verticals [lsort -real -index 1 $verticals]
for {set i 0} {$i < [llength $verticals]} {incr i} {
    lassign [lindex $verticals $i] net x y1 y2
    for {set j [expr {$i + 1}]} {$j < [llength $verticals]} {incr j} {
        lassign [lindex $verticals $j] other ox oy1 oy2
        if {$ox - $x > 0.36} {
            break
        }
        if {$net ne $other && $oy1 < $y2 + 0.4 && $y1 < $oy2 + 0.4} {
            error "verticals of $net ($x, $y1 to $y2) and $other ($ox, $oy1 to $oy2) touch"
        }
    }
}

dict for {net xs} $cap_taps {
    dict lappend span rest,$net {*}$xs
}
foreach p $plates {
    lassign $p net x1 x2 y
    set ty [dict get $track_y rest $net]
    rect m4 $x1 $y $x2 [expr {$ty + 0.17}]
    via3 [expr {($x1 + $x2) / 2.0}] $ty
    dict lappend span rest,$net [expr {($x1 + $x2) / 2.0}]
}

# columns between the cluster and the slow row
foreach net $crossing {
    set x [dict get $jog_x $net]
    set ys {}
    foreach channel {pre arm crown rest} {
        if {[dict exists $track_y $channel $net]} {
            dict lappend span $channel,$net $x
            lappend ys [dict get $track_y $channel $net]
            via2 $x [dict get $track_y $channel $net]
        }
    }
    rect m2 [expr {$x - 0.07}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.07}] [tcl::mathfunc::max {*}$ys]
}

# A track in the cluster that leaves for the slow row runs as far left as right, so that the
# verticals of both halves of every pair cross it alike.
foreach net $crossing {
    foreach channel {pre arm} {
        if {[dict exists $span $channel,$net]} {
            dict lappend span $channel,$net [expr {-[tcl::mathfunc::max {*}[dict get $span $channel,$net]]}]
        }
    }
}

# Both halves of a pair span the same length. A fast pair takes the mirror image of its
# partner's span too, because the StrongARM's input pair is ABBA in one row and puts the two
# halves' drains and gates at different places. The pairs that leave the cluster take the
# union of both spans.
foreach pair {{ampn ampp} {xp xn} {decidep deciden} {bufferp buffern}} {
    lassign $pair a b
    foreach channel {pre arm} {
        if {[dict exists $span $channel,$a] && [dict exists $span $channel,$b]} {
            set xa [dict get $span $channel,$a]
            set xb [dict get $span $channel,$b]
            dict lappend span $channel,$a {*}[lmap x $xb {expr {-$x}}]
            dict lappend span $channel,$b {*}[lmap x $xa {expr {-$x}}]
        }
    }
}
foreach pair {{outp outn} {calp caln} {auxsp auxsn}} {
    lassign $pair a b
    foreach channel {pre arm crown rest} {
        if {[dict exists $span $channel,$a] && [dict exists $span $channel,$b]} {
            set both [concat [dict get $span $channel,$a] [dict get $span $channel,$b]]
            set ends [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
            dict lappend span $channel,$a {*}$ends
            dict lappend span $channel,$b {*}$ends
        }
    }
}

# Shields span their neighbours and reach the ground track on met2 at the channel's outer end.
# In the cluster that end lies as far left as the crossing columns lie right, so that the
# ties load neither half of a pair more than the other.
set drawn {}
foreach channel {pre arm crown rest} {
    if {![dict exists $shields $channel]} {
        continue
    }
    set index 0
    foreach shield [dict get $shields $channel] {
        set y [dict get $track_y $channel $shield]
        set x1 1e9
        set x2 -1e9
        set outer_left 1e9
        set outer_right -1e9
        dict for {key xs} $span {
            lassign [split $key ,] c net
            if {$c ne $channel} {
                continue
            }
            set outer_left [expr {min($outer_left, [tcl::mathfunc::min {*}$xs] - 1.0)}]
            set outer_right [expr {max($outer_right, [tcl::mathfunc::max {*}$xs] + 1.0)}]
            if {abs([dict get $track_y $c $net] - $y) < 1.5} {
                set x1 [expr {min($x1, [tcl::mathfunc::min {*}$xs])}]
                set x2 [expr {max($x2, [tcl::mathfunc::max {*}$xs])}]
            }
        }
        if {$channel eq "rest"} {
            set x [expr {$outer_right + 0.6 * $index}]
            set x2 [expr {$x + 0.4}]
            dict lappend span rest,vss $x
        } else {
            set x [expr {-max(-$outer_left, $outer_right) - 0.6 * $index}]
            set x1 [expr {$x - 0.4}]
            dict lappend span $channel,vss $x
        }
        rect m3 [expr {$x1 - 0.4}] [expr {$y - 0.17}] [expr {$x2 + 0.4}] [expr {$y + 0.17}]
        lappend drawn [list $channel $shield [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $y]
        via2 $x $y
        via2 $x [dict get $track_y $channel vss]
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [dict get $track_y $channel vss]
        incr index
    }
}

# tracks, with the ports labelled on them
set ports {vdd vss inp inn vcmt latch cal share clr pd outp outn}
set label_at [dict create]
dict for {key xs} $span {
    lassign [split $key ,] channel net
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0) - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    set y [dict get $track_y $channel $net]
    foreach other $drawn {
        lassign $other oc name ox1 ox2 oy
        if {abs($oy - $y) < 0.01 && $x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} {
            error "tracks of $net ($x1 $x2) and $name ($ox1 $ox2) overlap"
        }
    }
    lappend drawn [list $channel $net $x1 $x2 $y]
    set w [dict get $track_w $channel $net]
    rect m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    box values [grid $x1]um [grid [expr {$y - 0.15}]]um [grid [expr {$x1 + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    if {![dict exists $label_at $net]} {
        dict set label_at $net [list $x1 $y]
    }
}
set index 1
foreach net $ports {
    lassign [dict get $label_at $net] x1 y
    box values [grid $x1]um [grid [expr {$y - 0.15}]]um [grid [expr {$x1 + 0.3}]]um [grid [expr {$y + 0.15}]]um
    port make $index
    incr index
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "comparator: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"

gds write $build/comparator.gds
quit -noprompt
