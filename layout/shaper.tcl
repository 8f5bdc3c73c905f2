# drawn with the kit's device generators, run by make layout

set top shaper
set out_dir build/layout
set device_dir $out_dir/devices

# sizes in um, totals over fingers as in the schematic
set length 0.15
set taps {a b c d e}
array set pre_p_w {a 1.4 b 5.6 c 8.4 d 5.6 e 1.4}
array set pre_p_nf {a 1 b 2 c 2 d 2 e 1}
array set pre_n_w {a 0.55 b 2.2 c 3.3 d 2.2 e 0.55}
array set lobe_p_w {a 2.5 b 10.0 c 15.0 d 10.0 e 2.5}
array set lobe_p_nf {a 1 b 3 c 4 d 3 e 1}
array set lobe_n_w {a 1.0 b 4.0 c 6.0 d 4.0 e 1.0}
array set lobe_n_nf {a 1 b 1 c 2 d 1 e 1}
array set hold_kind {a n b p c n d p e n}
array set hold_w {a 0.84 b 8.4 c 5.04 d 8.4 e 0.84}
array set hold_nf {a 1 b 2 c 1 d 2 e 1}
set inverter_p_w 0.84
set inverter_n_w 0.42
set keeper_w 0.35
array set keeper_l {a 42.6 b 9.5 c 5.8 d 9.5 e 42.6}
array set keeper_rail {a vdd b vss c vdd d vss e vdd}
set unit_side 2.0

# supply bands and the via stacks onto them
set stack_w 1.8
set stack_span {17.9 21.8}
set vss_band {17.6 22.3}
set vdd_band_bottom 28.3
set vdd_rail_bottom 29.9
set vdd_entry_bottom 24.0
set edge_drop_w 3.0
set west_stack_top 4.6
set east_stack_top 7.8
set via_patch 1.0
set via_pitch 2.0

# decoupling in the nmos row east of each lobe column but the last, one nfet each
set decap_finger 3.99
set decap_l 0.9
array set decap_nf {a 3 b 2 c 2 d 2}

# capacitor slots west to east; b, c and d in mirrored pairs about the row's centre, and
# the single units of a and e at the two ends, each next to its own driver
set slots {a c b d c b d c c d b c d b c e}
set slot_pitch 3.0

# bus tracks counted from the capacitor row; a, c and e share the first
set bus_track {a 0 c 0 e 0 b 1 d 2}
set bus_pitch 1.4
set bus_w 0.3

# keeper rows counted from the buses, and which end of each keeper meets its lobe
set keeper_row {a 0 e 1 b 2 c 2 d 2}
set keeper_lobe_end {a west e east b west c west d west}

# input pins at the tap chain's pitch, and the legs and length of each input's tail
set input_x0 5.0
set input_pitch 15.0
array set input_tail {a {6 4.6} b {1 2.5} c {1 0.0} d {1 2.5} e {5 4.5}}
set input_pitch_tail 0.7

file mkdir $device_dir
cellname rename (UNNAMED) $top
load $top
snap internal

source [file join [file dirname [info script]] drawing.tcl]

# a device turned a quarter clockwise, its lower left moved to x y; shapes come back turned
proc turned {name generator x y args} {
    set d [device $name $generator 0 0 "" {*}$args]
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    select cell $name
    rotate 90
    lassign [box values] nx1 ny1 nx2 ny2
    set nx1 [expr {$nx1 * 0.005}]
    set ny1 [expr {$ny1 * 0.005}]
    set mx [expr {$x - $nx1}]
    set my [expr {$y - $ny1}]
    if {$mx > 0} { move e [grid $mx] } elseif {$mx < 0} { move w [grid [expr {-$mx}]] }
    if {$my > 0} { move n [grid $my] } elseif {$my < 0} { move s [grid [expr {-$my}]] }
    select clear
    set result [dict create]
    foreach layer {viali metal3 via3 mimcapcontact} {
        set list {}
        foreach r [dict get $d $layer] {
            lassign $r a b c e
            lappend list [list [expr {$x + $b - $by1}] [expr {$y + $bx2 - $c}] \
                               [expr {$x + $e - $by1}] [expr {$y + $bx2 - $a}]]
        }
        dict set result $layer [lsort -real -index 0 $list]
    }
    dict set result bbox [list $x $y [expr {$x + $by2 - $by1}] [expr {$y + $bx2 - $bx1}]]
    return $result
}

proc centre {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# strip offset from the gate pickup: single-row gates sit further out
proc offset {nf} { if {$nf == 1} { return 0.63 } else { return 0.43 } }

proc check_gate {device x} {
    set gx [lindex [dict get $device gate] 0]
    if {abs($gx - $x) > 0.01} { error "gate at $gx, wanted $x" }
}

# rows, bottom up; the first bus keeps 3 um from the slab, which halves its coupling to out
set vss_y 0.25
set slab_y [expr {$vss_y + 1.25}]
set cap_h 3.86
set capm_top [expr {$slab_y + 3.66}]
set bus0_y [expr {$capm_top + 3.2}]
set vdd_line_y [expr {$bus0_y + 2 * $bus_pitch + 0.9}]
set keeper0_y [expr {$vdd_line_y + 0.9}]
set keeper_pitch 1.2
set tap_y [expr {$keeper0_y + 2 * $keeper_pitch + 0.35 + 1.0}]
set arm_n_y [expr {$tap_y + 0.6}]
set arm_y [expr {$tap_y - 0.6}]
set n_top [expr {$tap_y + 6.25}]
set p_bottom [expr {$n_top + 2.1}]
set drive_y [expr {$n_top + 1.15}]
set vdd_y [expr {$p_bottom + 5.5}]
set cell_top [expr {$vdd_y + 0.385}]
set out_y [expr {$slab_y + 0.6}]

# tap columns: pre-driver under its input, then the hold, then the lobe driver
set index 0
foreach t $taps {
    set x [expr {$input_x0 + $index * $input_pitch}]
    set input($t) $x
    set g [expr {$x + 0.65}]

    set pp [mos pre_p_$t sky130_fd_pr__pfet_01v8 [list 0 [expr {$g + [offset $pre_p_nf($t)]}] [expr {$p_bottom + $pre_p_w($t) / $pre_p_nf($t)}]] \
        $pre_p_w($t) $length $pre_p_nf($t) 0 0 bottom]
    set pn [mos pre_n_$t sky130_fd_pr__nfet_01v8 [list 0 [expr {$g + 0.63}] $n_top] $pre_n_w($t) $length 1 0 0 top]
    check_gate $pp $g
    check_gate $pn $g
    set p_last [lindex [dict get $pp strips] end]
    set n_last [lindex [dict get $pn strips] end]

    if {$hold_kind($t) eq "p"} {
        set gh [expr {$p_last + 1.4}]
        set h [mos hold_$t sky130_fd_pr__pfet_01v8 [list 0 [expr {$gh + [offset $hold_nf($t)]}] [expr {$p_bottom + $hold_w($t) / $hold_nf($t)}]] \
            $hold_w($t) $length $hold_nf($t) 0 0 bottom]
        set p_last [lindex [dict get $h strips] end]
    } else {
        set gh [expr {$n_last + 1.4}]
        set h [mos hold_$t sky130_fd_pr__nfet_01v8 [list 0 [expr {$gh + 0.63}] $n_top] $hold_w($t) $length 1 0 0 top]
        set n_last [lindex [dict get $h strips] end]
    }
    check_gate $h $gh

    set gl [expr {max($p_last, $n_last) + 1.4}]
    set lp [mos lobe_p_$t sky130_fd_pr__pfet_01v8 [list 0 [expr {$gl + [offset $lobe_p_nf($t)]}] [expr {$p_bottom + $lobe_p_w($t) / $lobe_p_nf($t)}]] \
        $lobe_p_w($t) $length $lobe_p_nf($t) 0 0 bottom]
    set ln [mos lobe_n_$t sky130_fd_pr__nfet_01v8 [list 0 [expr {$gl + [offset $lobe_n_nf($t)]}] $n_top] \
        $lobe_n_w($t) $length $lobe_n_nf($t) [expr {$lobe_n_nf($t) > 1}] 0 top]
    check_gate $lp $gl
    check_gate $ln $gl
    set column_right($t) [expr {max([lindex [dict get $lp strips] end], [lindex [dict get $ln strips] end]) + 0.3}]

    # input: one metal2 column from the north edge past both gates
    foreach d [list $pp $pn] {
        lassign [dict get $d gate] gx gy
        hwire m1 $gy $x $gx 0.29
        via1 $x $gy
    }
    set input_low($t) [lindex [dict get $pn gate] 1]

    # drive: pre-driver drains and the hold drain to both lobe gates
    set lobe_gate_x [expr {$gl - 0.65}]
    set xs {}
    foreach {d side} [list $pp bottom $pn top $h [expr {$hold_kind($t) eq "p" ? "bottom" : "top"}]] {
        lassign [dict get $d $side] bx by
        vwire m1 $bx $by $drive_y 0.3
        lappend xs $bx
    }
    hwire m1 $drive_y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $lobe_gate_x 0.3
    set ys {}
    foreach d [list $lp $ln] {
        lassign [dict get $d gate] gx gy
        hwire m1 $gy $lobe_gate_x $gx 0.29
        lappend ys $gy
    }
    vwire m1 $lobe_gate_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3

    # lobe: both drains, then down to the bus from the nmos drain
    lassign [dict get $lp bottom] px py px1 px2
    lassign [dict get $ln top] nx ny nx1 nx2
    set link [expr {(max($px1, $nx1) + min($px2, $nx2)) / 2.0}]
    vwire m1 $link $ny $py 0.3
    via1 $link $ny
    set drop($t) $link
    set drop_top($t) $ny

    # hold gate up to its arm track
    lassign [dict get $h gate] gx gy
    set sx [expr {$gx - 0.65}]
    set hold_riser($t) $sx
    hwire m1 $gy $sx $gx 0.29
    stack $sx $gy
    if {$hold_kind($t) eq "p"} {
        set y [expr {$arm_n_y + 0.75}]
        vwire m3 $sx $y $gy 0.3
        via2 $sx $y
        vwire m2 $sx $arm_y $y 0.3
        via2 $sx $arm_y
    } else {
        vwire m3 $sx $arm_n_y $gy 0.3
    }

    # sources to the rails; the lobe pmos strap is as wide as its bar, and the lobe nmos
    # strap runs on east of its bar to a via stack onto the vss band, kept under 3 um wide
    # so that the wide metal spacing stays off the drain strips
    lassign [dict get $pp top] bx by
    vwire m1 $bx $by $vdd_y 0.5
    lassign [dict get $lp top] bx by x1 x2
    rect m1 $x1 $by $x2 $vdd_y
    lassign [dict get $pn bottom] bx by
    vwire m1 $bx $tap_y $by 0.5
    lassign [dict get $ln bottom] bx by x1 x2
    vwire m1 $bx $tap_y $by 0.5
    rect m1 [expr {$x2 - 0.5}] $tap_y [expr {min($x2 + 0.15 + $stack_w, $column_right($t) + 0.7)}] [expr {$by + 0.25}]
    set bar_end($t) $x2
    if {$hold_kind($t) eq "p"} {
        lassign [dict get $h top] bx by
        vwire m1 $bx $by $vdd_y 0.5
    } else {
        lassign [dict get $h bottom] bx by
        vwire m1 $bx $tap_y $by 0.5
    }
    incr index
}

set right [expr {max($column_right(e) + 1.0, $bar_end(e) + 0.45 + $stack_w)}]
set left 0.0

# a stack of vias from metal1 to metal4 over one rectangle, each cut layer an array
proc supply_stack {x1 y1 x2 y2} {
    foreach layer {m1 m2 m3 m4} { rect $layer $x1 $y1 $x2 $y2 }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# Cuts along a band are drawn as separate patches, because magic's resistance extraction
# takes a contact area as one lump and the band would carry no current along it.
proc via_patches {layer x1 x2 y1 y2} {
    global via_patch via_pitch
    for {set x $x1} {$x + $via_patch <= $x2} {set x [expr {$x + $via_pitch}]} {
        rect $layer $x $y1 [expr {$x + $via_patch}] $y2
    }
}

# vdd band on metal3 and metal4 over a widened rail, joined to it between the input columns
# and through a tall stack beside the pin, west of column a
set vdd_top [expr {$vdd_y + 0.25}]
rect m1 $left $vdd_rail_bottom $right $vdd_top
rect m3 [expr {$left + 0.3}] $vdd_band_bottom [expr {$right - 0.3}] $vdd_top
rect m4 [expr {$left + 0.3}] $vdd_band_bottom [expr {$right - 0.3}] $vdd_top
via_patches via3 [expr {$left + 0.6}] [expr {$right - 0.6}] [expr {$vdd_band_bottom + 0.3}] [expr {$vdd_top - 0.3}]
set x1 [expr {$left + 0.3}]
set x2 [expr {$input(a) - 0.6}]
foreach layer {m1 m2 m3} { rect $layer $x1 $vdd_entry_bottom $x2 $vdd_top }
foreach layer {via1 via2} { rect $layer [expr {$x1 + 0.15}] [expr {$vdd_entry_bottom + 0.15}] [expr {$x2 - 0.15}] [expr {$vdd_top - 0.15}] }
rect via3 [expr {$x1 + 0.15}] [expr {$vdd_band_bottom + 0.15}] [expr {$x2 - 0.15}] [expr {$vdd_top - 0.15}]
foreach x2 [concat [lmap t $taps { expr {$input($t) - 0.6} }] [expr {$right - 0.3}]] {
    rect m2 $x1 $vdd_rail_bottom $x2 $vdd_top
    foreach layer {via1 via2} {
        via_patches $layer [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] [expr {$vdd_rail_bottom + 0.15}] [expr {$vdd_top - 0.15}]
    }
    set x1 [expr {$x2 + 1.2}]
}

# vss band on metal4 over the nmos sources, clear of the drive and lobe wiring above them, fed from the lobe nmos straps and carried down
# both edges to the south rail
lassign $vss_band band_low band_high
rect m4 [expr {$left + 0.3}] $band_low [expr {$right - 0.3}] $band_high
lassign $stack_span y1 y2

foreach t $taps {
    set x2 [expr {min($bar_end($t) + 0.15 + $stack_w, $right - 0.3)}]
    supply_stack [expr {$bar_end($t) + 0.15}] $y1 $x2 $y2
}
# the drops land on stacks beside the arm inverter in the west and over out's wire in the east
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3 - $edge_drop_w}]] {
    rect m4 $x [expr {$vss_y - 0.2}] [expr {$x + $edge_drop_w}] $band_high
}
supply_stack [expr {$left + 0.3}] [expr {$vss_y - 0.2}] [expr {$left + 0.3 + $edge_drop_w}] $west_stack_top
set x [expr {$right - 0.3 - $edge_drop_w}]
rect m1 $x [expr {$vss_y - 0.25}] $right $east_stack_top
rect m2 $x [expr {$vss_y - 0.2}] [expr {$right - 0.3}] $east_stack_top
rect via1 [expr {$x + 0.15}] [expr {$vss_y - 0.05}] [expr {$right - 0.45}] [expr {$east_stack_top - 0.15}]
supply_stack $x [expr {$out_y + 1.15}] [expr {$right - 0.3}] $east_stack_top

# decoupling east of each lobe column, strips to the inner tap row and gate up to the vdd rail
foreach t [lrange $taps 0 end-1] next [lrange $taps 1 end] {
    set x [expr {$bar_end($t) + 0.15 + $stack_w + 1.4}]
    set d [mos decap_$t sky130_fd_pr__nfet_01v8 [list 0 $x $n_top] [expr {$decap_finger * $decap_nf($t)}] $decap_l $decap_nf($t) 0 1 top]
    if {[dict get $d right] > $input($next) - 0.45} { error "decoupling beside $t reaches the $next input" }
    lassign [dict get $d bottom] bx by
    vwire m1 $bx $tap_y $by 0.5
    lassign [gate_stack $d] gx gy
    vwire m2 $gx $gy $vdd_top 0.3
}

# rails; the north well spans the cell, so the tap rows stop short of its edges
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $vss_y
tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $tap_y
tap n [expr {$left + 0.2}] [expr {$right - 0.2}] $vdd_y
foreach y [list $vss_y $tap_y $vdd_y] { hwire m1 $y $left $right 0.5 }
rect nwell $left [expr {$p_bottom - 0.3}] $right $cell_top
foreach x [list [expr {$left + 0.25}] [expr {$right - 0.25}]] { vwire m1 $x $vss_y $tap_y 0.5 }

# input pins, each a metal2 column down to its pre-driver's nmos gate; the smaller
# pre-drivers carry a folded tail below it, so that every tap sees the same wire
foreach t $taps {
    set x $input($t)
    lassign $input_tail($t) legs tail
    set bottom [expr {$input_low($t) - $tail}]
    vwire m2 $x $bottom $cell_top 0.3
    set upper [expr {$input_low($t) - 0.5}]
    for {set leg 1} {$leg < $legs} {incr leg} {
        set x2 [expr {$x - $input_pitch_tail}]
        set y [expr {$leg % 2 ? $bottom : $upper}]
        hwire m2 $y [expr {$x2 - 0.15}] [expr {$x + 0.15}] 0.3
        vwire m2 $x2 $bottom $upper 0.3
        set x $x2
    }
    pin $t m2 [expr {$input($t) - 0.15}] [expr {$cell_top - 0.5}] [expr {$input($t) + 0.15}] $cell_top
}

# arm inverse on the ungated rail, west of column a
set gate_column 1.6
set g [expr {$gate_column + 0.65}]
set inverter_n_top 6.0
set inverter_p_bottom 8.8
set inverter_tap_y 11.0
set ip [mos inverter_p sky130_fd_pr__pfet_01v8 [list 0 [expr {$g + 0.63}] [expr {$inverter_p_bottom + $inverter_p_w}]] $inverter_p_w $length 1 0 0 bottom]
set in [mos inverter_n sky130_fd_pr__nfet_01v8 [list 0 [expr {$g + 0.63}] $inverter_n_top] $inverter_n_w $length 1 0 0 top]
check_gate $ip $g
check_gate $in $g
set ys {}
foreach d [list $ip $in] {
    lassign [dict get $d gate] gx gy
    hwire m1 $gy $gate_column $gx 0.29
    lappend ys $gy
}
vwire m1 $gate_column {*}[lsort -real $ys] 0.3
set arm_pin_y [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
stack $gate_column $arm_pin_y
set arm_column 4.0
hwire m2 $arm_pin_y $gate_column $arm_column 0.3
via2 $arm_column $arm_pin_y
vwire m3 $arm_column $arm_pin_y [expr {$arm_y + 0.15}] 0.3

lassign [dict get $ip bottom] px py px1 px2
lassign [dict get $in top] nx ny nx1 nx2
set link [expr {(max($px1, $nx1) + min($px2, $nx2)) / 2.0}]
vwire m1 $link $ny $py 0.3
stack $link $ny
vwire m3 $link $ny [expr {$arm_n_y + 0.15}] 0.3

tap n 1.4 4.2 $inverter_tap_y
rect nwell 1.2 [expr {$inverter_p_bottom - 0.3}] 4.4 [expr {$inverter_tap_y + 0.4}]
lassign [dict get $ip top] bx by
vwire m1 $bx $by $inverter_tap_y 0.5
lassign [dict get $in bottom] bx by
vwire m1 $bx $vss_y $by 0.5

# arm tracks along the inner tap row, clear of the inputs and the drive wires
set track_end [expr {$right - 1.3}]
hwire m3 $arm_y [expr {$arm_column - 0.15}] $track_end 0.3
hwire m3 $arm_n_y [expr {$link - 0.15}] $track_end 0.3

# capacitor row on one metal3 slab, the out plate
set slab_w [expr {15 * $slot_pitch + 2.4}]
set slab_x [expr {round((($drop(a) + $drop(e)) / 2.0 - $slab_w / 2.0) * 200.0) / 200.0}]
rect m3 $slab_x $slab_y [expr {$slab_x + $slab_w}] [expr {$slab_y + $cap_h}]
set spans [dict create]
set index 0
foreach t $slots {
    incr count($t)
    set c [turned unit_$t$count($t) sky130_fd_pr__cap_mim_m3_1 [expr {$slab_x + $index * $slot_pitch}] $slab_y \
        w $unit_side l $unit_side wmin 1.0 lmin 1.0]
    lassign [centre [lindex [dict get $c mimcapcontact] 0]] cx cy
    set y [expr {$bus0_y + [dict get $bus_track $t] * $bus_pitch}]
    vwire m4 $cx $cy $y 0.5
    via3 $cx $y
    dict lappend spans $t $cx
    incr index
}

# keepers, turned along their rows; the generator adds a 2.08 um head at each end of the
# body, with its contacts centred 1.0825 um from the end
foreach t $taps {
    set y [expr {$keeper0_y + [dict get $keeper_row $t] * $keeper_pitch}]
    set size [expr {$keeper_l($t) + 4.16}]
    if {[dict get $keeper_lobe_end $t] eq "west"} {
        set x [expr {$drop($t) - 1.0825}]
    } else {
        set x [expr {min($drop($t) + 1.0825, $right - 1.2) - $size}]
    }
    set k [turned keeper_$t sky130_fd_pr__res_high_po_0p35 $x $y w $keeper_w l $keeper_l($t) nx 1 m 1 guard 0]
    lassign [lmap r [dict get $k viali] { centre $r }] west east
    if {[dict get $keeper_lobe_end $t] eq "west"} { set lobe $west; set rail $east } else { set lobe $east; set rail $west }
    via1 {*}$lobe

    # a keeper held clear of the east edge reaches its drop on metal2
    lassign $lobe lx ly
    if {abs($lx - $drop($t)) > 0.01} { hwire m2 $ly $lx $drop($t) 0.3 }
    lassign $rail rx ry
    if {$keeper_rail($t) eq "vdd"} {
        vwire m1 $rx $vdd_line_y $ry 0.3
        lappend vdd_ends $rx
    } else {
        vwire m1 $rx $ry $tap_y 0.3
    }
}

# lobe drops and buses
foreach t $taps {
    set y [expr {$bus0_y + [dict get $bus_track $t] * $bus_pitch}]
    vwire m2 $drop($t) $y $drop_top($t) 0.3
    via2 $drop($t) $y
    set xs [concat [dict get $spans $t] $drop($t)]
    hwire m3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $bus_w
}

# keeper supply: one metal1 line under the keepers, fed from the north rail
set straps [list [expr {$input(b) + 11.5}] [expr {$input(d) + 11.5}]]
set xs [concat $vdd_ends $straps]
hwire m1 $vdd_line_y [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] 0.5
foreach x $straps {
    via1 $x $vdd_line_y
    via1 $x $vdd_y
    vwire m2 $x $vdd_line_y $vdd_y 0.3
}

# out leaves east on a wide metal3 wire
hwire m3 $out_y [expr {$slab_x + $slab_w - 0.5}] $right 1.2
pin out m3 [expr {$right - 0.5}] [expr {$out_y - 0.6}] $right [expr {$out_y + 0.6}]

# west pins and supplies
hwire m2 $arm_pin_y $left $gate_column 0.3
pin arm m2 $left [expr {$arm_pin_y - 0.15}] [expr {$left + 0.5}] [expr {$arm_pin_y + 0.15}]
via1 2.0 $inverter_tap_y
hwire m2 $inverter_tap_y $left 2.0 0.3
pin vdd_ungated m2 $left [expr {$inverter_tap_y - 0.15}] [expr {$left + 0.5}] [expr {$inverter_tap_y + 0.15}]
pin vdd m1 $left [expr {$vdd_y - 0.25}] [expr {$left + 0.5}] [expr {$vdd_y + 0.25}]
pin vss m1 $left [expr {$vss_y - 0.25}] [expr {$left + 0.5}] [expr {$vss_y + 0.25}]

finish $top $out_dir
