# the drawn leaves placed and wired, run by make layout after the leaves

set top channel
set out_dir build/layout
set leaves {squarer delay_pair ladder oneshot taps shaper header}

# clearances between leaves and widths of the top-level wires, in um
set tier_gap 1.5
set pin_gap 1.3
set column_gap 2.0
set track_pitch 0.6
set track_w 0.3
set spine_w 2.0
set spine_pitch 3.0

cellname rename (UNNAMED) $top
snap internal
source [file join [file dirname [info script]] drawing.tcl]

gds readonly true
foreach leaf $leaves { gds read $out_dir/$leaf.gds }

# bounding box and port rectangles of each leaf, in its own um
proc leaf {name ports} {
    global leaf_box leaf_pin
    load $name
    select top cell
    set leaf_box($name) [lmap v [box values] { expr {$v * 0.005} }]
    foreach port $ports {
        findlabel $port
        set leaf_pin($name,$port) [lmap v [box values] { expr {$v * 0.005} }]
    }
}
leaf squarer {in out vdd vss}
leaf delay_pair {in out src vdd vss}
leaf ladder {src d0 d1 d2 d3 vdd vss}
leaf oneshot {in arm pulse vdd vss}
leaf taps {pulse a b c d e vdd vss}
leaf shaper {a b c d e arm out vdd vdd_ungated vss}
leaf header {vdd vddv sleep vss}

load $top

# a leaf with its bounding box's lower left at x y, upside down if flip
proc place {name x y {flip 0}} {
    global placed
    box [grid $x] [grid $y] [grid $x] [grid $y]
    if {$flip} { getcell $name v } else { getcell $name }
    set placed($name) [list [expr {round($x * 200.0) / 200.0}] [expr {round($y * 200.0) / 200.0}] $flip]
}

proc width {name} { global leaf_box; return [expr {[lindex $leaf_box($name) 2] - [lindex $leaf_box($name) 0]}] }
proc height {name} { global leaf_box; return [expr {[lindex $leaf_box($name) 3] - [lindex $leaf_box($name) 1]}] }

# a placed leaf's outline or port, x1 y1 x2 y2 in the channel's um
proc outline {name} {
    global placed
    lassign $placed($name) x y
    return [list $x $y [expr {$x + [width $name]}] [expr {$y + [height $name]}]]
}
proc terminal {name port} {
    global leaf_box leaf_pin placed
    lassign $placed($name) x y flip
    lassign $leaf_box($name) bx1 by1 bx2 by2
    lassign $leaf_pin($name,$port) px1 py1 px2 py2
    set x1 [expr {$x + $px1 - $bx1}]
    set x2 [expr {$x + $px2 - $bx1}]
    if {$flip} {
        return [list $x1 [expr {$y + $by2 - $py2}] $x2 [expr {$y + $by2 - $py1}]]
    }
    return [list $x1 [expr {$y + $py1 - $by1}] $x2 [expr {$y + $py2 - $by1}]]
}

# a port's height above its leaf's lower edge once placed, before the leaf is placed
proc rise {name port {flip 0}} {
    global leaf_box leaf_pin
    lassign $leaf_box($name) bx1 by1 bx2 by2
    lassign $leaf_pin($name,$port) px1 py1 px2 py2
    if {$flip} { return [expr {$by2 - ($py1 + $py2) / 2.0}] }
    return [expr {($py1 + $py2) / 2.0 - $by1}]
}
proc inset {name port} {
    global leaf_box leaf_pin
    return [expr {([lindex $leaf_pin($name,$port) 0] + [lindex $leaf_pin($name,$port) 2]) / 2.0 - [lindex $leaf_box($name) 0]}]
}
proc mid_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc mid_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc west {name} { return [lindex [outline $name] 0] }
proc east {name} { return [lindex [outline $name] 2] }
proc south {name} { return [lindex [outline $name] 1] }
proc north {name} { return [lindex [outline $name] 3] }

# pulse generator: shaper at the bottom, the tap chain over it with the tap pins in line,
# and the oneshot west of the tap chain with its pulse pin level
place shaper 0 0
set x [expr {[inset shaper a] - [inset taps a]}]
place taps $x [expr {[north shaper] + $tier_gap}]
set y [expr {[mid_y [terminal taps pulse]] - [rise oneshot pulse]}]
place oneshot [expr {[west taps] - $pin_gap - [width oneshot]}] $y

# delay: ladder upside down over the tap chain, so that its code pins face north, and the pair
# upside down west of it with src level, which brings its output nearest the oneshot's input;
# the squarer west of the pair with its output level with the pair's input
set y [expr {[north oneshot] + [rise delay_pair src 1] - [rise ladder src 1]}]
if {$y < [north taps] + $tier_gap} { error "the ladder would overlap the tap chain" }
place ladder [west taps] $y 1
set y [expr {[mid_y [terminal ladder src]] - [rise delay_pair src 1]}]
place delay_pair [expr {[west ladder] - $pin_gap - [width delay_pair]}] $y 1

set y [expr {[mid_y [terminal delay_pair in]] - [rise squarer out]}]
place squarer [expr {[west delay_pair] - $column_gap - [width squarer]}] $y

# the pair stands on the oneshot, so their vdd rails meet and one well spans the seam
set x1 [expr {max([west delay_pair], [west oneshot])}]
set x2 [expr {min([east delay_pair], [east oneshot])}]
rect nwell $x1 [expr {[north oneshot] - 1.0}] $x2 [expr {[south delay_pair] + 1.0}]

# supply spines on metal3 down both sides, vdd outermost on the west
set west_edge [expr {min([west squarer], [west oneshot], [west shaper]) - 2.5 - 3 * $spine_pitch}]
set spine(vdd) [expr {$west_edge + 1.5}]
set spine(vss) [expr {$spine(vdd) + $spine_pitch}]
set spine(vddv) [expr {$spine(vss) + $spine_pitch}]
set east_spine(vss) [expr {max([east taps], [east ladder], [east shaper]) + 2.5}]
set east_spine(vddv) [expr {$east_spine(vss) + $spine_pitch}]
set east_edge [expr {$east_spine(vddv) + 1.5}]

# header strip over the delay, above the code tracks, between the vss and vddv spines
set tracks [expr {[north ladder] + 0.8 + 4 * $track_pitch}]
set y [expr {max([north delay_pair], [north squarer], $tracks) + $tier_gap}]
place header [expr {$spine(vss) + $spine_w / 2.0 + 1.0}] $y

# squared and src, straight across their gaps
set a [terminal squarer out]
set b [terminal delay_pair in]
hwire m2 [mid_y $b] [lindex $a 0] [lindex $b 2] 0.3
set a [terminal delay_pair src]
set b [terminal ladder src]
hwire m1 [mid_y $b] [lindex $a 0] [lindex $b 2] 0.5

# delayed down a metal4 column between the squarer and the pair to the oneshot, because
# metal4 carries less of its 2 fF budget than metal3 over the rails it crosses
set column [expr {[west delay_pair] - $column_gap / 2.0}]
set a [terminal delay_pair out]
set b [terminal oneshot in]
hwire m2 [mid_y $a] $column [lindex $a 2] 0.3
hwire m2 [mid_y $b] $column [lindex $b 2] 0.3
via2 $column [mid_y $a]
via2 $column [mid_y $b]
via3 $column [mid_y $a]
via3 $column [mid_y $b]
vwire m4 $column [mid_y $b] [mid_y $a] 0.3

# pulse across to the tap chain, with a jog if the pins are not level
set a [terminal oneshot pulse]
set b [terminal taps pulse]
hwire m2 [mid_y $a] [lindex $a 0] [mid_x $b] 0.3
if {abs([mid_y $a] - [mid_y $b]) > 0.01} {
    vwire m2 [mid_x $b] [mid_y $a] [mid_y $b] 0.3
}

# taps to pre-drivers, straight down
foreach tap {a b c d e} {
    set a [terminal taps $tap]
    set b [terminal shaper $tap]
    vwire m2 [mid_x $a] [lindex $b 1] [lindex $a 3] 0.3
}

# a leaf's supply rail carried on metal1 from its edge to a spine
proc strap {name port side x} {
    set r [terminal $name $port]
    set y [mid_y $r]
    set w [expr {[lindex $r 3] - [lindex $r 1]}]
    if {$side eq "west"} {
        hwire m1 $y [expr {$x - 0.25}] [expr {[west $name] + 0.5}] $w
    } else {
        hwire m1 $y [expr {[east $name] - 0.5}] [expr {$x + 0.25}] $w
    }
    stack $x $y
    return $y
}

# rails onto the spines; each spine spans the rails that it serves
proc spine {x ys} {
    global spine_w
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] $spine_w
}
set ys {}
foreach {name port} {squarer vdd delay_pair vdd ladder vdd oneshot vdd shaper vdd} {
    lappend ys [strap $name $port west $spine(vddv)]
}
set r [terminal header vddv]
set y [expr {[lindex $r 1] + 0.5}]
via2 $spine(vddv) $y
lappend ys $y
spine $spine(vddv) $ys

set ys {}
foreach {name port} {squarer vss delay_pair vss oneshot vss shaper vss header vss} {
    lappend ys [strap $name $port west $spine(vss)]
}
spine $spine(vss) $ys

set ys [list [strap header vdd west $spine(vdd)]]
set r [terminal shaper vdd_ungated]
hwire m2 [mid_y $r] $spine(vdd) [lindex $r 2] 0.3
via2 $spine(vdd) [mid_y $r]
lappend ys [mid_y $r]
spine $spine(vdd) $ys

set ys {}
foreach {name port} {ladder vdd taps vdd shaper vdd} {
    lappend ys [strap $name $port east $east_spine(vddv)]
}
# the header's vddv rail carried on to the east spine, whatever the header's length
set r [terminal header vddv]
set y [expr {[lindex $r 1] + 0.5}]
rect m2 [expr {[east header] - 0.5}] [lindex $r 1] [expr {$east_spine(vddv) + $spine_w / 2.0}] [lindex $r 3]
via2 $east_spine(vddv) $y
lappend ys $y
spine $east_spine(vddv) $ys

set ys {}
foreach {name port} {ladder vss taps vss shaper vss} {
    lappend ys [strap $name $port east $east_spine(vss)]
}
spine $east_spine(vss) $ys

# arm from the west edge to the shaper, and up a column to the oneshot
set r [terminal shaper arm]
set arm_y [mid_y $r]
hwire m2 $arm_y $west_edge [lindex $r 2] 0.3
set arm_column [expr {[west oneshot] - 5.0}]
set r [terminal oneshot arm]
via2 $arm_column $arm_y
via2 $arm_column [mid_y $r]
vwire m3 $arm_column $arm_y [mid_y $r] 0.3
hwire m2 [mid_y $r] $arm_column [lindex $r 2] 0.3
pin arm m2 $west_edge [expr {$arm_y - 0.15}] [expr {$west_edge + 0.5}] [expr {$arm_y + 0.15}]

# trig and sleep straight in from the west edge
set r [terminal squarer in]
hwire m2 [mid_y $r] $west_edge [lindex $r 2] 0.3
pin trig m2 $west_edge [expr {[mid_y $r] - 0.15}] [expr {$west_edge + 0.5}] [expr {[mid_y $r] + 0.15}]
set r [terminal header sleep]
hwire m2 [mid_y $r] $west_edge [lindex $r 2] 0.3
pin sleep m2 $west_edge [expr {[mid_y $r] - 0.15}] [expr {$west_edge + 0.5}] [expr {[mid_y $r] + 0.15}]

# code tracks over the ladder, the westmost pin on the lowest track
set order [lsort -real -index 1 [lmap bit {0 1 2 3} { list $bit [mid_x [terminal ladder d$bit]] }]]
set index 0
foreach item $order {
    lassign $item bit x
    set y [expr {[north ladder] + 0.8 + $index * $track_pitch}]
    vwire m2 $x [lindex [terminal ladder d$bit] 1] [expr {$y + $track_w / 2.0}] $track_w
    hwire m2 $y $west_edge $x $track_w
    pin d$bit m2 $west_edge [expr {$y - 0.15}] [expr {$west_edge + 0.5}] [expr {$y + 0.15}]
    incr index
}

# out east on metal4 over the spines
set r [terminal shaper out]
rect m3 [lindex $r 0] [lindex $r 1] [expr {[east shaper] + 0.8}] [lindex $r 3]
rect via3 [expr {[east shaper] + 0.2}] [expr {[lindex $r 1] + 0.2}] [expr {[east shaper] + 0.6}] [expr {[lindex $r 3] - 0.2}]
rect m4 [east shaper] [lindex $r 1] $east_edge [lindex $r 3]
pin out m4 [expr {$east_edge - 0.5}] [lindex $r 1] $east_edge [lindex $r 3]

# supply ports at the edges
set r [terminal header vdd]
pin vdd m1 $west_edge [lindex $r 1] [expr {$west_edge + 0.5}] [lindex $r 3]
hwire m1 [mid_y $r] $west_edge $spine(vdd) [expr {[lindex $r 3] - [lindex $r 1]}]
set r [terminal shaper vss]
pin vss m1 [lindex $r 0] [lindex $r 1] [expr {[lindex $r 0] + 0.5}] [lindex $r 3]

finish $top $out_dir
