# analog_switch layout

drc off
units internal
snap internal
cellname create analog_switch
load analog_switch

# Drawing

# Coordinates are in microns, on Magic's 5 nm grid
proc grid {value} { expr {round($value * 200)} }

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc erase_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    erase $layer
}

# Square of side size centred on a point
proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Manhattan path through the points, each segment width wide
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Rectangular frame of a layer whose outer edge is the box
proc frame {layer x1 y1 x2 y2 width} {
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Contacts at a point from one level up to another (li, m1, m2, m3, m4), with their landing pads.
# Every pad goes down before any cut, because a metal painted over a cut removes it. Callers never
# put two cuts on one point, since Magic refuses a via1 stacked under a via2.
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set pads {{locali 0.33 metal1 0.29} {metal1 0.32 metal2 0.32} {metal2 0.37 metal3 0.38} {metal3 0.38 metal4 0.38}}
    set cuts {{mcon 0.17} {via1 0.26} {via2 0.28} {via3 0.32}}
    set range [list [lsearch $levels $from] [expr {[lsearch $levels $to] - 1}]]
    foreach {layer size} [join [lrange $pads {*}$range]] { pad $layer $x $y $size }
    foreach {layer size} [join [lrange $cuts {*}$range]] { pad $layer $x $y $size }
}

# Net label on a metal, in the top cell
proc port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Devices

# Kit transistor of nf fingers centred at x y. Contact columns are numbered 0 to nf from the left,
# fingers 0 to nf - 1, and sides says which ends of the fingers get gate contacts.
set devices [dict create]

proc fet {name model w l nf x y sides} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 {*}$sides]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    set gate [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    dict set ::devices $name [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.29}] gate $gate]
}

proc spec {name key} { dict get [dict get $::devices $name] $key }

proc column {name j} {
    expr {[spec $name x] + ($j - [spec $name nf] / 2.0) * [spec $name pitch]}
}

proc finger {name k} {
    expr {[spec $name x] + ($k - ([spec $name nf] - 1) / 2.0) * [spec $name pitch]}
}

# Centre line of the gate contacts on one side (top or bottom), and the diffusion's edge there
proc gate_y {name side} {
    set offset [expr {[spec $name w] / 2.0 + [spec $name gate]}]
    expr {[spec $name y] + ($side eq "top" ? $offset : -$offset)}
}

proc edge_y {name side} {
    expr {[spec $name y] + ($side eq "top" ? 1 : -1) * [spec $name w] / 2.0}
}

# Metal 1 strap over the gate contacts of fingers first to last
proc gate_strap {name side first last} {
    set y [gate_y $name $side]
    set half [expr {[spec $name l] / 2.0 - 0.02}]
    paint_box metal1 [expr {[finger $name $first] - $half}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + $half}] [expr {$y + 0.115}]
}

# Vias from contact column j up to metal 2, spread between y1 and y2
proc column_vias {name j y1 y2} {
    set x [column $name $j]
    set count [expr {max(1, int(($y2 - $y1) / 0.6) + 1)}]
    for {set n 0} {$n < $count} {incr n} {
        set y [expr {$count == 1 ? ($y1 + $y2) / 2.0 : $y1 + $n * ($y2 - $y1) / ($count - 1)}]
        stack $x $y m1 m2
    }
}

# Kit MIM capacitor of w x l with its top plate centred at x y. A trunk on metal 4 at y reaches the
# top plate from the left. Magic keeps unrelated metal 3 1.34 um from the top plate and counts a
# branch leaving the bottom plate as unrelated, so that branch leaves from a tab beyond the plate's
# right side, at its top or bottom corner (side up or down). A branch of the bottom plate's own net
# that passed beside the plate would leave a slot that Magic's met3.3c refuses, so such branches
# keep clear of the plate too, except at the tab. Returns the plate's box.
proc mim {name w l x y top bottom side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid [expr {$x + 0.73}]] [grid $y]
    identify $name
    pin $top m4 [expr {$x - $w / 2.0 + 1.0}] [expr {$x - $w / 2.0 + 1.0}] $y

    set right [expr {$x + $w / 2.0 + 1.66}]
    set low [expr {$y - $l / 2.0 - 0.2}]
    set high [expr {$y + $l / 2.0 + 0.2}]
    set tab [expr {$side eq "up" ? $high - 0.5 : $low + 0.5}]
    paint_box metal3 $right [expr {$tab - 0.5}] [expr {$right + 1.0}] [expr {$tab + 0.5}]
    pin $bottom m3 [expr {$right + 0.5}] [expr {$right + 0.5}] $tab
    set plate [list [expr {$x - $w / 2.0 - 0.2}] $low [expr {$right + 1.0}] $high]
    lappend ::keepout [list m3 $bottom {*}$plate] [list m4 $top {*}$plate] \
        [list own $bottom {*}[lreplace $plate 2 2 $right] [expr {$right + 0.5}]]
    return $plate
}

# Wells and rings

# Tap ring whose outer edge is the box: kind p or n, oxide thick (5 V) or thin (1.8 V). A line of
# contacts runs all around its middle under local interconnect and metal 1.
proc ring {x1 y1 x2 y2 kind {oxide thick}} {
    set tap [dict get {p,thick mvpsd n,thick mvnsd p,thin psd n,thin nsd} $kind,$oxide]
    set cut [dict get {p,thick mvpsc n,thick mvnsc p,thin psc n,thin nsc} $kind,$oxide]
    frame $tap $x1 $y1 $x2 $y2 0.41
    frame locali [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}] 0.33
    frame metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}] 0.29
    frame $cut [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.17
    frame mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.17
}

# Layer over the box but not over the holes, boxes inside it that do not overlap: painted in bands
# between the holes' lower and upper edges, each band in pieces between the holes that cross it
proc paint_around {layer x1 y1 x2 y2 holes} {
    set ys [list $y1 $y2]
    foreach hole $holes { lappend ys [lindex $hole 1] [lindex $hole 3] }
    set ys [lsort -real -unique $ys]
    set holes [lsort -real -index 0 $holes]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set x $x1
        foreach hole $holes {
            lassign $hole a1 b1 a2 b2
            if {$b1 >= $high || $b2 <= $low} continue
            if {$a1 > $x} { paint_box $layer $x $low $a1 $high }
            set x [expr {max($x, $a2)}]
        }
        if {$x < $x2} { paint_box $layer $x $low $x2 $high }
    }
}

# Deep n-well at VDDH over the box, under n-well that reaches 0.45 um beyond it, with a ring of
# n-taps just inside its edge. It is drawn after the rows inside it, so its n-well is painted around
# the isolated p-wells already drawn: Magic turns a p-tap that n-well is painted over into an n-tap,
# and erasing the n-well does not turn it back. A p-well across its edge is an error.
set holes {}

proc deep_well {x1 y1 x2 y2} {
    paint_box dnwell $x1 $y1 $x2 $y2
    set inner {}
    foreach hole $::holes {
        lassign $hole a1 b1 a2 b2
        set inside [expr {$a1 >= $x1 + 1.2 && $a2 <= $x2 - 1.2 && $b1 >= $y1 + 1.2 && $b2 <= $y2 - 1.2}]
        set apart [expr {$a2 <= $x1 - 0.45 || $a1 >= $x2 + 0.45 || $b2 <= $y1 - 0.45 || $b1 >= $y2 + 0.45}]
        if {$inside} {
            lappend inner $hole
        } elseif {!$apart} {
            error "the p-well $hole crosses the edge of the deep n-well $x1 $y1 $x2 $y2"
        }
    }
    paint_around nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}] $inner
    ring $x1 $y1 $x2 $y2 n
    pin VDDH m1 [expr {$x1 + 1.5}] [expr {$x2 - 1.0}] [expr {$y1 + 0.205}]
}

# Rows

# A row of transistors in its own ring, with a channel of metal 2 tracks for the gates above it and
# one for the sources and drains below it. kind says where the row sits and what its ring is:
#   hole      isolated p-well cut into a deep n-well, thick p-tap ring at body
#   thinhole  the same for thin (1.8 V) devices, with a thin p-tap ring
#   nwell     the deep n-well's own n-well at VDDH, n-tap ring
#   own       an n-well of its own in the substrate, n-tap ring at body
#   sub       the substrate, p-tap ring at GND
# Each device is {name model w l nf gates columns}: gates names the net of each finger (one name
# serves all), columns the net of each contact column, where "-" marks an inner node of a series
# stack that needs no wire. Magic finds an isolated p-well only around diffusion, so the row's ends
# stay within 0.9 um of its ring and its devices within 0.6 um of each other. x y is the well's
# lower left corner, and the well's box is returned.
proc row {x y kind body devices} {
    set grow [expr {$kind eq "own" ? 0.35 : 0.15}]
    # A thin row's ring sits 0.05 um further in, so that its p-tap keeps 0.2 um from the high-voltage
    # implant, which covers the deep n-well's n-well up to the hole's edge (hvdifftap.23: 0.18 um)
    set inset [expr {$kind eq "thinhole" ? 0.05 : 0.0}]
    set x0 [expr {$x + $grow}]
    set y0 [expr {$y + $grow}]
    set gate_nets {}
    set column_nets [list $body]
    foreach device $devices {
        lassign $device name model w l nf gates columns
        if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
        foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
        foreach net $columns { if {$net ni [list {*}$column_nets -]} { lappend column_nets $net } }
    }

    # Lay the lower channel, then the devices on one baseline
    set track [dict create]
    set y [expr {$y0 + 0.75}]
    foreach net $column_nets {
        dict set track sd,$net $y
        set y [expr {$y + 0.55}]
    }
    set base [expr {$y - 0.05}]
    set x [expr {$x0 + 0.86}]
    set top $base
    foreach device $devices {
        lassign $device name model w l nf gates columns
        set length [expr {$nf * ($l + 0.29) + 0.29}]
        fet $name $model $w $l $nf [expr {$x + $length / 2.0}] [expr {$base + $w / 2.0}] {topc 1 botc 0}
        set top [expr {max($top, [gate_y $name top])}]
        set x [expr {$x + $length + 0.6}]
    }
    set right [expr {$x - 0.6 + 0.45 + 0.41}]

    # Lay the upper channel
    set y [expr {$top + 0.6}]
    foreach net $gate_nets {
        dict set track g,$net $y
        set y [expr {$y + 0.55}]
    }
    set y1 [expr {$y - 0.55 + 0.7}]

    # Wire gates and columns to their tracks
    set span [dict create sd,$body [list [expr {$x0 + $inset + 0.205}]]]
    foreach device $devices {
        lassign $device name model w l nf gates columns
        if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
        set first 0
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            if {$k < $nf - 1 && [lindex $gates [expr {$k + 1}]] eq $net} continue
            gate_strap $name top $first $k
            set fx [finger $name [expr {($first + $k) / 2}]]
            set ty [dict get $track g,$net]
            wire metal1 0.23 $fx [gate_y $name top] $fx $ty
            stack $fx $ty m1 m2
            dict lappend span g,$net $fx
            set first [expr {$k + 1}]
        }
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $columns $j]
            if {$net eq "-"} continue
            set cx [column $name $j]
            set ty [dict get $track sd,$net]
            wire metal1 0.23 $cx [edge_y $name bottom] $cx $ty
            stack $cx $ty m1 m2
            dict lappend span sd,$net $cx
        }
    }

    # Draw the well and the ring, tied to its body track
    set ring_kind [expr {$kind in {nwell own} ? "n" : "p"}]
    set oxide [expr {$kind eq "thinhole" ? "thin" : "thick"}]
    set well [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$right + $grow}] [expr {$y1 + $grow}]]
    switch $kind {
        hole - thinhole { lappend ::holes $well; erase_box nwell {*}$well }
        own { paint_box nwell {*}$well }
    }
    ring [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$right - $inset}] [expr {$y1 - $inset}] $ring_kind $oxide
    stack [expr {$x0 + $inset + 0.205}] [dict get $track sd,$body] m1 m2
    if {$kind ni {nwell sub}} {
        lassign $well a1 b1 a2 b2
        puts [format "well %-5s %6.2f x %5.2f um (%s)" $body [expr {$a2 - $a1}] [expr {$b2 - $b1}] $kind]
    }

    # Draw each track over its own vias; a branch may leave it from inside the ring to 1.2 um beyond,
    # which leaves a neighbour 2 um away clear
    dict for {key y} $track {
        set net [lindex [split $key ,] 1]
        set a1 [tcl::mathfunc::min {*}[dict get $span $key]]
        set a2 [tcl::mathfunc::max {*}[dict get $span $key]]
        wire metal2 0.37 $a1 $y $a2 $y
        pin $net m2 [expr {$x0 + 0.6}] [expr {$right + 1.2}] $y $a1 $a2
    }
    return $well
}

# Clamp diode: a thin diode-connected transistor alone in its isolated p-well, body at its source,
# of one finger or of two that share the anode
proc diode {x y name w l anode cathode {nf 1}} {
    set columns [expr {$nf == 1 ? [list $anode $cathode] : [list $cathode $anode $cathode]}]
    row $x $y thinhole $cathode [list [list $name nfet_01v8_lvt $w $l $nf $anode $columns]]
}

# Routing

# A net's pins are pieces of metal (a track, a ring side, a plate) from x1 to x2 at y, of which
# a1 to a2 is drawn already. Its trunk is a metal 4 line, and a metal 3 branch rises from each pin
# to it. Branches and trunks of different nets keep 0.7 um apart and keep clear of the MIM
# capacitors, which only their own nets may reach.
set pins [dict create]
set branches {}
set trunks {}
set keepout {}

# G, S and the boost nodes float on the switch's signal, and NG and the keeper's inner nodes are
# high-impedance nodes near VSSH, so the clamp strings, the detectors and the mirror lines keep 2 um
# from them, which cuts their coupling to a few tenths of a femtofarad
set quiet {G S B BP NG K1 K3 K5 K7 K9 K11 K13 K15}
set noisy {T N1 N2 N3 P1 P2 P3 PB D DF DFN DN DD DDF PG PC F1 F2 F3 F4 FB DC DFC}

proc clearance {net other} {
    if {($net in $::quiet && $other in $::noisy) || ($net in $::noisy && $other in $::quiet)} { return 2.0 }
    return 0.7
}

proc pin {net layer x1 x2 y {a1 ""} {a2 ""}} {
    if {$a1 eq ""} { set a1 $x1; set a2 $x2 }
    dict lappend ::pins $net [list $layer $x1 $x2 $y $a1 $a2]
}

proc branch_free {net x low high} {
    foreach one $::branches {
        lassign $one other bx blow bhigh
        set gap [clearance $net $other]
        if {($other ne $net || abs($bx - $x) > 1e-6) && abs($bx - $x) < $gap - 1e-6
            && $blow < $high + $gap && $bhigh > $low - $gap} { return 0 }
    }
    foreach one $::keepout {
        lassign $one layer other x1 y1 x2 y2 tab
        if {$layer eq "m3" && $other ne $net && $x > $x1 - 1.4 && $x < $x2 + 1.4
            && $high > $y1 - 1.4 && $low < $y2 + 1.4} { return 0 }
        if {$layer eq "own" && $other eq $net && abs($x - $tab) > 1e-6 && $x > $x1 - 0.8
            && $x < $x2 + 0.8 && $high > $y1 - 0.8 && $low < $y2 + 0.8} { return 0 }
    }
    return 1
}

proc trunk_free {net y low high} {
    foreach one $::trunks {
        lassign $one other ty tlow thigh
        set gap [clearance $net $other]
        if {($other ne $net || abs($ty - $y) > 1e-6) && abs($ty - $y) < $gap - 1e-6
            && $tlow < $high + $gap && $thigh > $low - $gap} { return 0 }
    }
    foreach one $::keepout {
        lassign $one layer other x1 y1 x2 y2
        if {$layer eq "m4" && $other ne $net && $y > $y1 - 0.8 && $y < $y2 + 0.8
            && $high > $x1 - 0.8 && $low < $x2 + 0.8} { return 0 }
    }
    return 1
}

# Choose a branch for each pin towards a trunk at y, first along the metal already drawn, then
# outwards from it; returns {} when a pin finds no room
proc branch_places {net y} {
    set places {}
    foreach one [dict get $::pins $net] {
        lassign $one layer x1 x2 py a1 a2
        if {$layer eq "m4"} { lappend places [list $x2 $py $layer $x2]; continue }
        set reach [expr {$y >= $py ? max($y, $py + 0.6) : min($y, $py - 0.6)}]
        set low [expr {min($py, $reach)}]
        set high [expr {max($py, $reach)}]
        set candidates {}
        for {set n 0} {$a1 + $n * 0.05 <= $a2 + 1e-6} {incr n} { lappend candidates [expr {$a1 + $n * 0.05}] }
        for {set n 1} {$a2 + $n * 0.05 <= $x2 + 1e-6 || $a1 - $n * 0.05 >= $x1 - 1e-6} {incr n} {
            if {$a2 + $n * 0.05 <= $x2 + 1e-6} { lappend candidates [expr {$a2 + $n * 0.05}] }
            if {$a1 - $n * 0.05 >= $x1 - 1e-6} { lappend candidates [expr {$a1 - $n * 0.05}] }
        }
        set found ""
        foreach x $candidates {
            if {[branch_free $net $x $low $high]} { set found $x; break }
        }
        if {$found eq ""} { set ::blocked "pin $layer $x1..$x2 at $py"; return {} }
        lappend places [list $found $py $layer [expr {min(max($found, $a1), $a2)}]]
        lappend ::branches [list $net $found $low $high]
    }
    return $places
}

# Plan a net. Its trunk lies at the height of a metal 4 pin, or else as near the pins' middle (or
# the height asked for) as is free. Returns the trunk's height and the branches, or {} if no room.
proc route {net {near ""}} {
    set ys {}
    set xs {}
    set forced ""
    foreach one [dict get $::pins $net] {
        lassign $one layer x1 x2 py
        lappend ys $py
        lappend xs $x1 $x2
        if {$layer eq "m4"} { set forced $py }
    }
    set ys [lsort -real $ys]
    set middle [expr {$forced ne "" ? $forced : ($near ne "" ? $near : [lindex $ys [expr {[llength $ys] / 2}]])}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    for {set step 0} {$step < 800} {incr step} {
        if {$forced ne "" && $step > 0} break
        set y [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        if {![trunk_free $net $y $low $high]} continue
        set saved $::branches
        set places [branch_places $net $y]
        if {$places eq {}} { set ::branches $saved; continue }
        set xs [lmap place $places { lindex $place 0 }]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.8)}]
        lappend ::trunks [list $net $y $x1 $x2]
        return [list $y $places]
    }
    return {}
}

# Draw a planned net: the branches, each at least 0.6 um long, then the trunk. Returns the
# trunk's left end.
proc draw_route {y places} {
    set xs {}
    foreach place $places {
        lassign $place x py layer from
        lappend xs $x
        if {$layer eq "m4"} continue
        if {$layer eq "m1"} {
            stack [expr {$x - 0.5}] $py m1 m2
            wire metal2 0.32 [expr {$x - 0.5}] $py $x $py
        }
        if {$layer eq "m2"} { wire metal2 0.37 $from $py $x $py }
        if {$layer in {m1 m2}} { stack $x $py m2 m3 }
        wire metal3 0.38 $x $py $x [expr {$y >= $py ? max($y, $py + 0.6) : min($y, $py - 0.6)}]
        stack $x $y m3 m4
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.8)}]
    wire metal4 0.4 $x1 $y $x2 $y
    return [list $x1 $y]
}

# Switch pair

# The sixteen fingers share one diffusion. Its columns alternate between S and the drains, which
# take turns between IN (M1) and OUT (M2), so the two devices are interleaved. The pair sits in a
# deep n-well of its own, and its p-well ring is S. Returns the box of its n-well.
proc switch_pair {x y} {
    fet xsw nfet_g5v0d10v5 8 0.5 16 $x $y {topc 1 botc 1}

    # Strap the gates at both ends of the fingers
    gate_strap xsw top 0 15
    gate_strap xsw bottom 0 15
    set gy [gate_y xsw top]
    wire metal1 0.23 [expr {$x - 6.0}] $gy [expr {$x - 6.7}] $gy
    stack [expr {$x - 6.7}] $gy m1 m2
    wire metal2 0.32 [expr {$x - 6.7}] $gy [expr {$x - 7.2}] $gy
    pin G m2 [expr {$x - 7.2}] [expr {$x - 7.2}] $gy

    # Strap drains and sources on metal 2
    set bands [dict create IN {1.5 3.7} S {-1.0 1.0} OUT {-3.7 -1.5}]
    for {set j 0} {$j <= 16} {incr j} {
        set net [expr {$j % 2 ? "S" : ($j % 4 ? "OUT" : "IN")}]
        lassign [dict get $bands $net] low high
        column_vias xsw $j [expr {$y + $low + 0.16}] [expr {$y + $high - 0.16}]
    }
    paint_box metal2 [expr {$x - 12.0}] [expr {$y + 1.5}] [expr {$x + 7.6}] [expr {$y + 3.7}]
    paint_box metal2 [expr {$x - 7.6}] [expr {$y - 1.0}] [expr {$x + 7.6}] [expr {$y + 1.0}]
    paint_box metal2 [expr {$x - 7.6}] [expr {$y - 3.7}] [expr {$x + 12.0}] [expr {$y - 1.5}]
    port IN metal2 [expr {$x - 11.5}] [expr {$y + 2.6}]
    port OUT metal2 [expr {$x + 11.5}] [expr {$y - 2.6}]
    pin S m2 [expr {$x - 6.0}] [expr {$x + 6.0}] $y

    # Tie the p-well ring to S and draw the deep n-well
    lappend ::holes [list [expr {$x - 7.75}] [expr {$y - 5.25}] [expr {$x + 7.75}] [expr {$y + 5.25}]]
    puts [format "well %-5s %6.2f x %5.2f um (%s)" S 15.5 10.5 hole]
    ring [expr {$x - 7.6}] [expr {$y - 5.1}] [expr {$x + 7.6}] [expr {$y + 5.1}] p
    foreach end {-1 1} {
        foreach dy {-0.7 0 0.7} {
            stack [expr {$x + $end * 7.395}] [expr {$y + $dy}] m1 m2
        }
    }
    deep_well [expr {$x - 9.0}] [expr {$y - 6.5}] [expr {$x + 9.0}] [expr {$y + 6.5}]
    return [list [expr {$x - 9.45}] [expr {$y - 6.95}] [expr {$x + 9.45}] [expr {$y + 6.95}]]
}

# Floor plan

# Wells go on shelves: each is placed 2 um right of the last, and a shelf starts 1 um above the
# tallest well below it
set shelf_top 3.3
set far 0.0

proc shelf {x} {
    set ::cursor [list $x [expr {$::shelf_top + 1.0}]]
}

proc put {command args} {
    lassign $::cursor x y
    set box [$command $x $y {*}$args]
    set ::cursor [list [expr {[lindex $box 2] + 2.0}] $y]
    set ::shelf_top [expr {max($::shelf_top, [lindex $box 3])}]
    set ::far [expr {max($::far, [lindex $box 2])}]
    return $box
}

# Place the clamps' diodes, the small wells at B, DC and DFC, and the keeper's stack of sixteen
# long devices in eight rows
set left 4.3
shelf $left
foreach name {xon_m7 xon_m8 xon_m9} anode {T N1 N2} cathode {N1 N2 N3} {
    put diode $name 0.42 20 $anode $cathode
}
put row hole B {{xon_m4 nfet_g5v0d10v5 2 4 2 ON {PG B PC}}}

# The V_GS sense sits in a p-well of its own at S, so its body is the switch pair's
put row hole S {{xm4 nfet_g5v0d10v5 1 0.5 1 G {SNS S}}}

# The detectors' upper limit diodes, with their bodies at VSSH
put row hole VSSH {
    {xon_m30 nfet_g5v0d10v5 1 1 1 D {D DC}}
    {xon_m38 nfet_g5v0d10v5 1 1 1 DF {DF DFC}}
}

shelf $left
foreach name {xon_mt1 xon_mt2 xon_mt3} anode {T P1 P2} cathode {P1 P2 P3} {
    put diode $name 0.63 10 $anode $cathode
}
put row hole VSSH {
    {xoff_m7 nfet_g5v0d10v5 2 0.5 1 S {S G}}
    {xoff_m8 nfet_g5v0d10v5 0.42 1 1 ON_N {G K1}}
    {xoff_m9 nfet_g5v0d10v5 0.42 20 2 GND {K1 - K3}}
}

foreach pair {{11 13} {15 17} {19 21}} {
    shelf $left
    foreach n $pair {
        put row hole VSSH [list [list xoff_m$n nfet_g5v0d10v5 0.42 20 2 GND \
            [list K[expr {$n - 8}] - K[expr {$n - 6}]]]]
    }
}

shelf $left
put row hole VSSH {{xoff_m23 nfet_g5v0d10v5 0.42 20 2 GND {K15 - VSSH}}}
foreach n {14 15 16 17} anode {T F1 F2 F3} cathode {F1 F2 F3 F4} {
    put diode xon_m$n 4 1 $anode $cathode 2
}
put row hole VSSH {
    {xon_m31 nfet_g5v0d10v5 1 1 2 {DC DFC} {DC VSSH DFC}}
    {xon_m44 nfet_g5v0d10v5 0.42 1 2 {ON_N D} {D VSSH DN}}
    {xon_m45 nfet_g5v0d10v5 0.42 1 2 {ON_N DF} {DF VSSH DFN}}
    {xon_m34 nfet_g5v0d10v5 1 0.5 2 {DN DFN} {DD VSSH DDF}}
}

# The on-driver's mirror is one diffusion of 1 um fingers in pairs that share a drain: M1 (PG) in
# the middle, the copies M28 (X28) and M36 (X36) either side of it, four pairs of M2 (X2) beyond
# each, and a dummy finger at each end
shelf $left
set drains {X2 X2 X2 X2 X28 PG X36 X2 X2 X2 X2}
set columns {VDDH VDDH}
foreach drain $drains { lappend columns $drain VDDH }
lappend columns VDDH
put row nwell VDDH [list [list xon_mirror pfet_g5v0d10v5 1 2 24 \
    [list VDDH {*}[lrepeat 22 PG] VDDH] $columns]]
put row hole VSSH {
    {xon_m5 nfet_g5v0d10v5 1 0.5 1 ON_N {B VSSH}}
    {xon_m12 nfet_g5v0d10v5 1 0.5 2 SH {N3 S F4}}
    {xon_mt6 nfet_g5v0d10v5 0.42 2 1 SH {P3 S}}
    {xon_mt7 nfet_g5v0d10v5 4 0.5 2 ON_N {PB GND FB}}
    {xon_m21 nfet_g5v0d10v5 4 1 3 DDF {FB VSSH FB VSSH}}
}

shelf $left
put row nwell VDDH {
    {xon_m2c pfet_g5v0d10v5 2 1 8 PC {X2 G X2 G X2 G X2 G X2}}
    {xon_m28c pfet_g5v0d10v5 2 1 1 PC {X28 D}}
    {xon_m36c pfet_g5v0d10v5 2 1 1 PC {X36 DF}}
    {xon_mpc pfet_g5v0d10v5 0.42 20 1 PC {VDDH PC}}
    {xon_m46 pfet_g5v0d10v5 2 0.5 2 {PY PC} {VDDH PY PC}}
}

# The off-driver's mirror is M4 (NG) in the middle drain column, with M5 (G) two columns either
# side and a dummy finger at each end
put row hole VSSH {
    {xoff_m45 nfet_g5v0d10v5 1 2 12 {VSSH NG NG NG NG NG NG NG NG NG NG VSSH}
        {VSSH VSSH G VSSH G VSSH NG VSSH G VSSH G VSSH VSSH}}
    {xoff_m6 nfet_g5v0d10v5 1 0.5 1 ON {NG VSSH}}
}

# PB's switch and its catch, drawn apart from the boost node B, and FB's catch
put row hole VSSH {
    {xon_mt5 nfet_g5v0d10v5 1 0.5 1 DD {VSSH PB}}
    {xon_mt8 nfet_g5v0d10v5 1 4 1 NHOLD {PB GND}}
    {xon_m50 nfet_g5v0d10v5 1 4 1 NHOLD {FB GND}}
}

# The peak detectors' sinks share one diffusion of 4 um fingers: M29 (D) at the left end, then
# M37 (DF), whose 32 fingers of 2 um are drawn as 16 of 4 um to keep the row short
shelf $left
set columns {D VSSH}
for {set n 0} {$n < 8} {incr n} { lappend columns DF VSSH }
put row hole VSSH [list \
    [list xon_m29 nfet_g5v0d10v5 4 4 17 NHOLD $columns] \
    {xon_m6 nfet_g5v0d10v5 1 4 1 NHOLD {B VSSH}}]
put row nwell VDDH {
    {xon_m3 pfet_g5v0d10v5 1 0.5 1 OFF_N {PG VDDH}}
    {xon_m11 pfet_g5v0d10v5 4 0.5 1 S {T G}}
    {xoff_m1 pfet_g5v0d10v5 0.5 8 1 PHOLD {BP VDDH}}
    {xoff_m2 pfet_g5v0d10v5 1 0.5 1 OFF {BP VDDH}}
}

# Draw the drivers' deep n-well, 1.3 um beyond its wells
set driver_right [expr {$far + 1.3}]
set driver_top [expr {$shelf_top + 1.3}]
deep_well 3.0 3.0 $driver_right $driver_top

# Place the shunt and the PMOS in their own n-wells above, 4.5 um clear of the deep n-well, with
# the switch pair at their right
set shelf_top [expr {$driver_top + 3.5}]
shelf 4.0
put row sub GND {{xm3 nfet_g5v0d10v5 4 0.5 4 SH {GND S GND S GND}}}
put row own GND {
    {xon_m33 pfet_g5v0d10v5 1 0.5 1 D {DN GND}}
    {xon_m35 pfet_g5v0d10v5 2 0.5 1 DN {DD GND}}
    {xon_m41 pfet_g5v0d10v5 1 0.5 1 DF {DFN GND}}
    {xon_m43 pfet_g5v0d10v5 2 0.5 1 DFN {DDF GND}}
}
foreach body {N3 F4 P3 BP} device {
    {xon_m10 pfet_g5v0d10v5 2 1 1 S {VSSH N3}}
    {xon_m20 pfet_g5v0d10v5 4 0.5 4 S {FB F4 FB F4 FB}}
    {xon_mt4 pfet_g5v0d10v5 3 1 2 S {PB P3 PB}}
    {xoff_m3 pfet_g5v0d10v5 0.5 2 1 OFF_N {NG BP}}
} {
    set box [put row own $body [list $device]]
}
set switch_box [switch_pair [expr {[lindex $box 2] + 4.5 + 9.0}] [expr {$driver_top + 6.3 + 6.5}]]
set top [expr {max($shelf_top, [lindex $switch_box 3])}]

# Stack the MIM capacitors at the right, each with its bottom plate's right edge the given step
# right of the stack's. The trunks of the top plates arrive from the left. A bottom plate's branch
# leaves its tab downwards (VSSH, BP) or upwards (S) and must pass no other plate, so the plates at
# VSSH step right as they go up and those at S step left.
set stack_right [expr {max($driver_right, [lindex $switch_box 2]) + 19.0}]
set y 8.0
set plates [dict create]
set mim_right 0.0
foreach {name side top_net bottom_net way step} {
    xon_c1 14 B VSSH down 0  xoff_c2 6 NG VSSH down 3  xon_c2 3 FB VSSH down 6
    xon_c5 3 DC VSSH down 9  xon_c6 3 DFC VSSH down 12  xoff_c1 12 VDDH BP down 0  xon_c3 4 F4 S up 3  xon_c4 3 P3 S up 0
} {
    set y [expr {$y + $side / 2.0}]
    set x [expr {$stack_right + $step - 1.66 - $side / 2.0}]
    set box [mim $name $side $side $x $y $top_net $bottom_net $way]
    dict set plates $name $box
    set mim_right [expr {max($mim_right, [lindex $box 2])}]
    set y [expr {$y + $side / 2.0 + 6.0}]
}
set mim_top [expr {$y - 6.0}]

# Ring the whole block with a substrate tap at GND
set outer [list 0.0 0.0 [expr {$mim_right + 2.0}] [expr {max($top, $mim_top) + 2.5}]]
ring {*}$outer p
pin GND m1 2.0 [expr {[lindex $outer 2] - 2.0}] 0.205

# Route the nets of the MIM capacitors first, since their trunks have a fixed height or side,
# then every other net. A net that finds no room is moved to the front, and the plan starts again.
set near [dict create VSSH [expr {[lindex [dict get $plates xon_c1] 1] - 2.0}] \
    S [expr {[lindex [dict get $plates xon_c4] 3] + 2.0}] \
    BP [expr {[lindex [dict get $plates xoff_c1] 1] - 2.0}]]
set order {B NG FB VDDH F4 P3 VSSH S BP}
foreach net [dict keys $pins] { if {$net ni $order} { lappend order $net } }
for {set attempt 1} {1} {incr attempt} {
    set branches {}
    set trunks {}
    set plans [dict create]
    foreach net $order {
        set plan [route $net [expr {[dict exists $near $net] ? [dict get $near $net] : ""}]]
        if {$plan eq {}} break
        dict set plans $net $plan
    }
    if {[dict size $plans] == [llength $order]} break
    if {$attempt == 20} { error "no room for the trunk of $net; the last pin without room: $blocked" }
    puts "routing: no room for $net, which goes first"
    set order [list $net {*}[lsearch -all -inline -not -exact $order $net]]
}
set routed [dict map {net plan} $plans { draw_route {*}$plan }]

# Label the ports and the probed inner nets G and S on their trunks, just right of the left end's via
foreach net {G S SH ON ON_N OFF_N OFF NHOLD PHOLD VDDH VSSH GND SNS} {
    lassign [dict get $routed $net] x y
    port $net metal4 [expr {$x + 0.4}] $y
}

# Write the layout
lassign $outer x1 y1 x2 y2
puts [format "analog_switch: %d transistor cells, %d nets routed, %.1f x %.1f um" \
    [llength [dict keys $devices]] [dict size $routed] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write analog_switch.gds
quit -noprompt
