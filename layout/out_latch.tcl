# DEVICE WIDTHS (um), as in the schematic
set w_sense_p 1.0     ;# MZEROP1, MZEROP2, MONEP1, MONEP2
set w_sense_n 0.5     ;# MZERON, MONEN
set w_hold_n 0.42     ;# MZEROG, MONEG
set w_saeb_p 0.84
set w_saeb_n 0.42
set w_gate_p 0.84     ;# set and reset inverters
set w_gate_n 0.5
set w_latch_p 1.0
set w_latch_n 0.5
set w_out_p 1.0
set w_out_n 1.0

# PITCH AND GRID (um)
set width 2.43
set pad_x 0.26        ;# left gate pad, under track 1; the right one is its mirror
set track(1) 0.26
set track(2) 0.70
set track(3) 1.215
set track(4) 1.73
set track(5) 2.17

proc unit {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit [expr {min($x1, $x2)}]] [unit [expr {min($y1, $y2)}]] \
        [unit [expr {max($x1, $x2)}]] [unit [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# ROW FRAME
# A row is drawn in (x, u): u runs from the row's n-side edge (the vss rail) towards its p-side
# edge (the vdd rail). down = 1 for a row that hangs below its n-side edge; flip mirrors x.
proc frame {base down flip} {
    global row
    set row(base) $base
    set row(down) $down
    set row(flip) $flip
}

proc fx {x} {
    global row
    return [expr {$row(flip) ? [mirror $x] : $x}]
}

proc fy {u} {
    global row
    return [expr {$row(down) ? $row(base) - $u : $row(base) + $u}]
}

proc frect {layer x1 u1 x2 u2} {
    rect $layer [fx $x1] [fy $u1] [fx $x2] [fy $u2]
}

proc fsquare {layer x u half_x half_u} {
    frect $layer [expr {$x - $half_x}] [expr {$u - $half_u}] [expr {$x + $half_x}] [expr {$u + $half_u}]
}

# Row plan in u for the widest n and p devices
proc row_plan {wn wp} {
    global row
    set row(n_edge) [expr {0.45 + $wn}]
    set row(pad) [expr {$row(n_edge) + 0.36}]
    set row(out) [expr {$row(pad) + 0.46}]
    set row(p_edge) [expr {$row(out) + 0.275}]
    set row(height) [expr {$row(p_edge) + $wp + 0.43}]
    return $row(height)
}

# DEVICES
# Each device is aligned on the gap side, so narrow ones leave room for the rail contacts.
proc diffusion {kind x1 x2 w} {
    global row
    if {$kind eq "n"} {
        frect ndiff $x1 [expr {$row(n_edge) - $w}] $x2 $row(n_edge)
    } else {
        frect pdiff $x1 $row(p_edge) $x2 [expr {$row(p_edge) + $w}]
    }
}

proc contact {kind x w} {
    global row
    if {$kind eq "n"} {
        set u1 [expr {$row(n_edge) - $w}]
        set u2 $row(n_edge)
        set type ndiffc
    } else {
        set u1 $row(p_edge)
        set u2 [expr {$row(p_edge) + $w}]
        set type pdiffc
    }
    frect $type [expr {$x - 0.085}] [expr {$u1 + 0.06}] [expr {$x + 0.085}] [expr {$u2 - 0.06}]
    frect locali [expr {$x - 0.085}] [expr {$u1 - 0.02}] [expr {$x + 0.085}] [expr {$u2 + 0.02}]
}

# A strip of one or two gates between the nodes; nodes lists 1 for a contacted node
proc strip {kind widths contacted} {
    global row
    set node $row(node)
    set count [llength $widths]
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $node $i]
        set x2 [lindex $node [expr {$i + 1}]]
        set w [lindex $widths $i]
        if {$i == 0} { set x1 [expr {$x1 - 0.145}] }
        if {$i == $count - 1} { set x2 [expr {$x2 + 0.145}] }
        if {$i > 0 && $w > [lindex $widths [expr {$i - 1}]]} { set x1 [expr {$x1 - 0.08}] }
        diffusion $kind $x1 $x2 $w
    }
    for {set i 0} {$i <= $count} {incr i} {
        if {![lindex $contacted $i]} { continue }
        set w [lindex $widths [expr {min($i, $count - 1)}]]
        if {$i > 0} { set w [expr {min($w, [lindex $widths [expr {$i - 1}]])}] }
        contact $kind [lindex $node $i] $w
    }
}

# Gate poly from the n device through the gap to the p device, with its pad stub
proc gate_poly {index wn wp} {
    global row pad_x
    set x [lindex $row(gate) $index]
    frect poly [expr {$x - 0.075}] [expr {$row(n_edge) - $wn - 0.13}] [expr {$x + 0.075}] $row(out)
    frect poly [expr {$x - 0.09}] [expr {$row(pad) + 0.165}] [expr {$x + 0.09}] [expr {$row(p_edge) + $wp + 0.13}]
    set pad [expr {$index == 0 ? $pad_x : [mirror $pad_x]}]
    set stub [expr {$index == 0 ? $x + 0.09 : $x - 0.09}]
    frect poly [expr {$pad - 0.135 * ($index == 0 ? 1 : -1)}] [expr {$row(pad) - 0.165}] $stub [expr {$row(pad) + 0.165}]
    fsquare polycont $pad $row(pad) 0.085 0.085
    fsquare locali $pad $row(pad) 0.085 0.165
}

# Supply columns from contacts out to the rails
proc to_rail {kind x w} {
    global row
    if {$kind eq "n"} {
        frect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$row(n_edge) - $w}]
    } else {
        frect locali [expr {$x - 0.085}] [expr {$row(p_edge) + $w}] [expr {$x + 0.085}] $row(height)
    }
}

# Output li from the p contact at xp to the n contact at xn, crossing at the output level
proc output {xp xn wp wn} {
    global row
    frect locali [expr {$xp - 0.085}] [expr {$row(out) - 0.085}] [expr {$xp + 0.085}] $row(p_edge)
    frect locali [expr {$xn - 0.085}] $row(n_edge) [expr {$xn + 0.085}] [expr {$row(out) + 0.085}]
    frect locali [expr {min($xp, $xn) - 0.085}] [expr {$row(out) - 0.085}] [expr {max($xp, $xn) + 0.085}] [expr {$row(out) + 0.085}]
}

# ROUTING TO THE TRACKS
# Tracks are metal2 lines at fixed x in cell coordinates, so they ignore the row mirror.
proc via1 {x y} {
    square via1 $x $y 0.13 0.13
    square metal1 $x $y 0.13 0.16
    square metal2 $x $y 0.13 0.16
}

proc pad_to_track {index number} {
    global row track pad_x
    set pad [fx [expr {$index == 0 ? $pad_x : [mirror $pad_x]}]]
    set y [fy $row(pad)]
    set x $track($number)
    square mcon $pad $y 0.085 0.085
    rect metal1 [expr {min($pad, $x) - 0.13}] [expr {$y - 0.16}] [expr {max($pad, $x) + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    return $y
}

proc output_to_track {tap number} {
    global row track
    set xm [fx $tap]
    set y [fy $row(out)]
    set x $track($number)
    square mcon $xm $y 0.085 0.085
    rect metal1 [expr {min($xm, $x) - 0.13}] [expr {$y - 0.16}] [expr {max($xm, $x) + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    return $y
}

proc track {number y1 y2} {
    global track
    set x $track($number)
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# GATES
# The nor's inner node is wider, so that the 1.0 um device overhangs its gate by 0.25 um
# beside the 0.42 um one.
proc narrow_grid {} {
    global row
    set row(node) {0.755 1.215 1.675}
    set row(gate) {0.985 1.445}
    return $row(node)
}

proc wide_grid {} {
    global row
    set row(node) {0.755 1.215 1.705}
    set row(gate) {0.985 1.475}
    return $row(node)
}

# nand: n stack y | a | b | vss, p pair vdd | a | y | b | vdd
proc nand {wn wp} {
    global row
    set node [narrow_grid]
    strip n [list $wn $wn] {1 0 1}
    strip p [list $wp $wp] {1 1 1}
    gate_poly 0 $wn $wp
    gate_poly 1 $wn $wp
    to_rail n [lindex $node 2] $wn
    to_rail p [lindex $node 0] $wp
    to_rail p [lindex $node 2] $wp
    output [lindex $node 1] [lindex $node 0] $wp $wn
}

# nor: p stack vdd | a | b | y, n pair vss | a | y | b | vss
proc nor {wa wb wp} {
    global row
    set node [wide_grid]
    strip n [list $wa $wb] {1 1 1}
    strip p [list $wp $wp] {1 0 1}
    gate_poly 0 $wa $wp
    gate_poly 1 $wb $wp
    to_rail n [lindex $node 0] $wa
    to_rail n [lindex $node 2] $wb
    to_rail p [lindex $node 0] $wp
    output [lindex $node 2] [lindex $node 1] $wp [expr {min($wa, $wb)}]
}

proc inverter {wn wp} {
    global row
    set node [narrow_grid]
    strip n [list $wn] {1 1}
    strip p [list $wp] {1 1}
    gate_poly 0 $wn $wp
    to_rail n [lindex $node 0] $wn
    to_rail p [lindex $node 0] $wp
    output [lindex $node 1] [lindex $node 1] $wp $wn
}

cellname rename (UNNAMED) out_latch
load out_latch
snap internal
drc off

# ROW STACK, top to bottom
# Odd rows hang from their n-side edge, even rows stand on it, so rails are shared in pairs.
set rows {
    zero   nor  {w_hold_n w_sense_n} w_sense_p 1
    saeb   inv  {w_saeb_n} w_saeb_p 0
    one    nor  {w_hold_n w_sense_n} w_sense_p 0
    reset  inv  {w_gate_n} w_gate_p 0
    set    inv  {w_gate_n} w_gate_p 1
    qo     nand {w_latch_n} w_latch_p 0
    qob    nand {w_latch_n} w_latch_p 0
    out    nand {w_out_n} w_out_p 0
}
set total 0.0
foreach {name kind ns p flip} $rows {
    set wn 0.0
    foreach n $ns { set wn [expr {max($wn, [set $n])}] }
    set h($name) [row_plan $wn [set $p]]
    set total [expr {$total + $h($name)}]
}
set height $total

set edge $height
set down 1
set boundaries [list [list $height vss]]
foreach {name kind ns p flip} $rows {
    if {$down} {
        frame $edge 1 $flip
        set edge [expr {$edge - $h($name)}]
        lappend boundaries [list $edge vdd]
    } else {
        set edge [expr {$edge - $h($name)}]
        frame $edge 0 $flip
        lappend boundaries [list $edge vss]
    }
    set widths {}
    foreach n $ns { lappend widths [set $n] }
    set wn 0.0
    foreach w $widths { set wn [expr {max($wn, $w)}] }
    row_plan $wn [set $p]
    switch $kind {
        nand { nand [lindex $widths 0] [set $p] }
        nor { nor [lindex $widths 0] [lindex $widths 1] [set $p] }
        inv { inverter [lindex $widths 0] [set $p] }
    }

    # N-WELL of this row, to its p-side edge
    frect nwell -0.1 [expr {$row(p_edge) - 0.3}] [expr {$width + 0.1}] $row(height)

    # pad and output levels in cell coordinates, for the tracks
    set y_pad($name) [fy $row(pad)]
    set y_out($name) [fy $row(out)]
    set frame_of($name) [list $row(base) $row(down) $row(flip)]
    set plan_of($name) [list $wn [set $p]]
    set grid_of($name) [expr {$kind eq "nor" ? "wide_grid" : "narrow_grid"}]
    set down [expr {!$down}]
}

# RAILS AND TAPS
# Inner rails are centred on the row edge and shared, with a tap under each. The outer two lie
# inside the cell and carry no tap, because the cell above has its substrate tap on the edge
# and the rows next to the outer rails are within reach of the inner taps.
foreach boundary $boundaries {
    lassign $boundary y net
    if {$y >= $height || $y <= 0} {
        set outer [expr {$y >= $height ? -1 : 1}]
        rect metal1 0 $y $width [expr {$y + 0.36 * $outer}]
        # The outer li runs to the edge, where it merges with the next block's vss li.
        rect locali 0.67 $y [mirror 0.67] [expr {$y + 0.305 * $outer}]
        set y [expr {$y + 0.2 * $outer}]
    } else {
        rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        if {$net eq "vss"} {
            rect psubstratepdiff 0.9 [expr {$y - 0.125}] [mirror 0.9] [expr {$y + 0.125}]
            rect psubstratepcontact 1.02 [expr {$y - 0.085}] [mirror 1.02] [expr {$y + 0.085}]
        } else {
            rect nsubstratendiff 0.9 [expr {$y - 0.125}] [mirror 0.9] [expr {$y + 0.125}]
            rect nsubstratencontact 1.02 [expr {$y - 0.085}] [mirror 1.02] [expr {$y + 0.085}]
        }
        rect locali 0.67 [expr {$y - 0.105}] [mirror 0.67] [expr {$y + 0.105}]
    }
    foreach x {0.755 1.215 1.675} {
        square mcon $x $y 0.085 0.085
    }
    set rail($y) $net
}

# SUPPLY STRAPS
# Each pair of rows has an n-well of its own, so vdd is strapped on metal3 along the left edge
# and vss along the right edge, and every vdd rail meets the column's metal4 vdd line there.
# Track 4 carries no signal and takes the via stacks. The vss strap overhangs the edge by
# 0.1 um to keep 0.3 um from the vdd stacks on track 4, and merges with the mirrored neighbour's.
proc via2 {x y} {
    square via2 $x $y 0.14 0.14
    square metal2 $x $y 0.14 0.185
    square metal3 $x $y 0.2 0.2
}
proc via3 {x y} {
    square via3 $x $y 0.16 0.16
    square metal3 $x $y 0.2 0.3
    square metal4 $x $y 0.165 0.3
}
rect metal3 0 0 0.3 $height
rect metal3 [mirror 0.2] 0 [expr {$width + 0.1}] $height
rect metal4 0 0 0.33 $height
foreach y [array names rail] {
    via1 $track(4) $y
    via2 $track(4) $y
    if {$rail($y) eq "vdd"} {
        rect metal3 0 [expr {$y - 0.2}] [expr {$track(4) + 0.2}] [expr {$y + 0.2}]
        via3 0.165 $y
    } else {
        rect metal3 [expr {$track(4) - 0.2}] [expr {$y - 0.2}] [expr {$width + 0.1}] [expr {$y + 0.2}]
    }
}

# SIGNAL ROUTING
proc in_row {name} {
    global frame_of plan_of grid_of
    frame {*}$frame_of($name)
    row_plan {*}$plan_of($name)
    $grid_of($name)
}

in_row zero
set y_s [pad_to_track 1 1]
pad_to_track 0 3
set y_zero [output_to_track [lindex $row(node) 2] 1]
in_row saeb
set y_sae_end [pad_to_track 0 2]
output_to_track [lindex $row(node) 1] 3
in_row one
set y_saeb_end [pad_to_track 0 3]
set y_sb [pad_to_track 1 5]
set y_one [output_to_track [lindex $row(node) 2] 5]
in_row reset
set y_zero_end [pad_to_track 0 1]
set y_reset [output_to_track [lindex $row(node) 1] 3]
in_row set
set y_one_end [pad_to_track 0 5]
set y_set [output_to_track [lindex $row(node) 1] 5]
in_row qo
set y_qob_top [pad_to_track 0 2]
pad_to_track 1 5
set y_qo [output_to_track [lindex $row(node) 0] 1]
in_row qob
set y_qo_end [pad_to_track 0 1]
set y_reset_end [pad_to_track 1 3]
output_to_track [lindex $row(node) 0] 2
in_row out
set y_qob_end [pad_to_track 0 2]
set y_set_end [pad_to_track 1 5]
set y_dout [output_to_track [lindex $row(node) 1] 3]

track 1 $y_s $height
track 5 $y_sb $height
track 2 $y_sae_end $height
track 3 $y_saeb_end $y_s
track 1 $y_zero_end $y_zero
track 5 $y_one_end $y_one
track 3 $y_reset_end $y_reset
track 5 $y_set_end $y_set
track 1 $y_qo_end $y_qo
track 2 $y_qob_end $y_qob_top
track 3 0 $y_dout

# PORTS
set ports [list \
    s metal2 $track(1) [expr {$height - 0.5}] \
    sb metal2 $track(5) [expr {$height - 0.5}] \
    sae metal2 $track(2) [expr {$height - 0.5}] \
    dout metal2 $track(3) 0.5 \
    vdd metal3 0.15 [expr {$height / 2.0}] \
    vss metal1 0.4 [expr {$height - 0.2}]]
set index 1
foreach {name layer x y} $ports {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    incr index
}

box values 0um 0um [unit $width] [unit $height]
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
save out_latch
gds write out_latch
quit -noprompt
