proc grid {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc via1 {x y} { pad m1 $x $y 0.5 0.5; pad via1 $x $y 0.26 0.26; pad m2 $x $y 0.5 0.5 }
proc via2 {x y} { pad m2 $x $y 0.5 0.5; pad via2 $x $y 0.28 0.28; pad m3 $x $y 0.5 0.5 }
proc via3 {x y} { pad m3 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32; pad m4 $x $y 0.5 0.5 }
proc stack {x y} { via1 $x $y; via2 $x $y }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# shapes are read back from the saved device cell, because magic has no command that lists
# the shapes of a child
proc device {name generator x y align args} {
    global top device_dir
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    set here [pwd]
    load $def
    cd $device_dir
    save $def
    cd $here
    load $top
    set shapes [dict create]
    set layer ""
    set file [open $device_dir/$def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list $a $b $c $d]
        }
    }
    close $file
    set child {}
    dict for {layer list} $shapes {
        if {$layer eq "checkpaint"} { continue }
        foreach r $list {
            if {$child eq {}} { set child $r }
            lassign $child a b c d
            lassign $r e f g h
            set child [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
    }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set dx [expr {($bx1 - [lindex $child 0]) * 0.005}]
    set dy [expr {($by1 - [lindex $child 1]) * 0.005}]

    # align {strip x top}: move the instance so that one contact's centre and top land there
    if {$align ne ""} {
        lassign $align index ax ay
        set contacts [lsort -real -index 0 [dict get $shapes viali]]
        lassign [lindex $contacts $index] a b c d
        set mx 0.0
        set my 0.0
        if {$ax ne ""} { set mx [expr {round(($ax - (($a + $c) * 0.0025 + $dx)) * 200.0) / 200.0}] }
        if {$ay ne ""} { set my [expr {round(($ay - ($d * 0.005 + $dy)) * 200.0) / 200.0}] }
        select cell $name
        if {$mx > 0} { move e [grid $mx] } elseif {$mx < 0} { move w [grid [expr {-$mx}]] }
        if {$my > 0} { move n [grid $my] } elseif {$my < 0} { move s [grid [expr {-$my}]] }
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set dx [expr {$dx + $mx}]
        set dy [expr {$dy + $my}]
    }
    set result [dict create]
    foreach layer {viali polycont metal3 via3 mimcapcontact} {
        set list {}
        if {[dict exists $shapes $layer]} {
            foreach r [dict get $shapes $layer] {
                lassign $r a b c d
                lappend list [list [expr {$a * 0.005 + $dx}] [expr {$b * 0.005 + $dy}] \
                                   [expr {$c * 0.005 + $dx}] [expr {$d * 0.005 + $dy}]]
            }
        }
        dict set result $layer [lsort -real -index 0 $list]
    }
    dict set result bbox [list [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]
    return $result
}

# even diffusion strips run up to a bar 0.5 um over them and odd ones down to a bar 0.5 um
# under them (swapped by flip); returns the bars' spans and heights, which the caller draws
proc strip_bars {strips flip} {
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set top [expr {$sy2 + 0.5}]
    set bottom [expr {$sy1 - 0.5}]
    set ups {}
    set downs {}
    set index 0
    foreach s $strips {
        lassign $s x1 y1 x2 y2
        if {($index % 2 == 0) != $flip} {
            rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $top
            lappend ups $x1 $x2
        } else {
            rect m1 [expr {$x1 - 0.03}] $bottom [expr {$x2 + 0.03}] $y2
            lappend downs $x1 $x2
        }
        incr index
    }
    return [list [expr {[tcl::mathfunc::min {*}$ups] - 0.18}] [expr {[tcl::mathfunc::max {*}$ups] + 0.18}] $top \
                 [expr {[tcl::mathfunc::min {*}$downs] - 0.18}] [expr {[tcl::mathfunc::max {*}$downs] + 0.18}] $bottom]
}

# a transistor brought out as three pieces of metal1: the gate on its left, the even diffusion
# strips joined by a bar above and the odd ones by a bar below (swapped by flip)
proc mos {name generator align w l nf {flip 0} {tie 0} {gate_row top}} {
    set d [device $name $generator 0 0 $align w [expr {$w / $nf}] l $l nf $nf guard 0 viagate 0]
    set strips [dict get $d viali]
    set gates [dict get $d polycont]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set centre [expr {($sy1 + $sy2) / 2.0}]
    set last [lindex $strips end]

    # gate pads joined in local interconnect; where every finger has a contact in each row only
    # gate_row is joined, and the pickup moves out past that row's bar
    set row_gates {}
    foreach g $gates {
        if {([lindex $g 1] > $centre) == ($gate_row eq "top")} { lappend row_gates $g }
    }
    set single [expr {[llength $row_gates] == $nf}]
    if {$single} {
        set gates $row_gates
        set side2 [expr {$sx1 - 0.4}]
    } else {
        set side2 [expr {$sx1 - 0.2}]
    }
    set side1 [expr {$side2 - 0.29}]
    set low 1e9
    set high -1e9
    foreach g $gates {
        lassign $g gx1 gy1 gx2 gy2
        rect li $side1 $gy1 [expr {$gx2 + 0.08}] $gy2
        set low [expr {min($low, $gy1)}]
        set high [expr {max($high, $gy2)}]
    }
    if {$single} {
        set pickup [expr {($low + $high) / 2.0}]
        set low [expr {$pickup - 0.145}]
        set high [expr {$pickup + 0.145}]
    } else {
        set pickup $centre
    }
    rect li $side1 $low $side2 $high
    set gate_x [expr {($side1 + $side2) / 2.0}]
    pad mcon $gate_x $pickup 0.17 0.17
    pad m1 $gate_x $pickup 0.29 0.29

    # diffusion strips to their bars
    lassign [strip_bars $strips $flip] up1 up2 top down1 down2 bottom
    set right [expr {[lindex $last 2] + 0.55}]
    if {$tie} {
        set up2 $right
        set down2 $right
        rect m1 [expr {$right - 0.3}] [expr {$bottom + 0.25}] $right [expr {$top - 0.25}]
    }
    hwire m1 $top $up1 $up2 0.5
    hwire m1 $bottom $down1 $down2 0.5
    return [dict create gate [list $gate_x $pickup] \
        top [list [expr {($up1 + $up2) / 2.0}] $top $up1 $up2] \
        bottom [list [expr {($down1 + $down2) / 2.0}] $bottom $down1 $down2] \
        bbox [dict get $d bbox] right $right strips [lmap s $strips { expr {([lindex $s 0] + [lindex $s 2]) / 2.0} }]]
}

# gate pad to a via stack just left of it
proc gate_stack {device {x2 ""}} {
    lassign [dict get $device gate] x y
    if {$x2 eq ""} { set x2 [expr {$x - 0.65}] }
    hwire m1 $y $x2 $x 0.29
    stack $x2 $y
    return [list $x2 $y]
}

proc bar_stack {device side {x2 ""}} {
    lassign [dict get $device $side] x y
    if {$x2 ne ""} {
        hwire m1 $y $x $x2 0.5
        set x $x2
    }
    stack $x $y
    return [list $x $y]
}

# tap rows with local interconnect and metal1 over them
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psubdiffcont } else { set diff nsubdiff; set contact nsubdiffcont }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.5
}

# The tap rows stop 0.2 um short of the side edges, so that their implants and the nwell
# around them stay inside the cell, and metal1 carries the rails from edge to edge. The south
# edge is the edge of the p tap's implant, which rails returns.
proc rails {left right vss_y vdd_y well_bottom} {
    tap p [expr {$left + 0.2}] [expr {$right - 0.2}] $vss_y
    tap n [expr {$left + 0.2}] [expr {$right - 0.2}] $vdd_y
    hwire m1 $vss_y $left $right 0.5
    hwire m1 $vdd_y $left $right 0.5
    rect nwell $left $well_bottom $right [expr {$vdd_y + 0.6}]
    return [expr {$vss_y - 0.33}]
}

# magic's own rules, then the gds; an error leaves no gds behind
proc finish {top out_dir} {
    select top cell
    drc check
    drc catchup
    set errors [drc listall count total]
    foreach {why boxes} [drc listall why] { puts "drc: $why [lrange $boxes 0 3]" }
    if {$errors ne "" && $errors > 0} {
        puts "drc errors: $errors"
        exit 1
    }
    gds write $out_dir/$top.gds
    quit -noprompt
}
