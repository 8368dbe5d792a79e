# PITCH (um)
set width 2.43
set rows 16
set h_cell 3.2
set x_db 0.9                   ;# metal4 data lines, clear of the supply straps
set x_d 1.6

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

proc place {cell y {orientation ""}} {
    box values 0um [unit $y] 0um [unit $y]
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}

# Height of a leaf from its abutment box, and the height of one of its labels
proc height_of {cell} {
    load $cell
    set bbox [property FIXED_BBOX]
    return [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
}

proc label_y {cell name} {
    load $cell
    select top cell
    findlabel $name
    return [expr {[lindex [box values] 1] * 0.005}]
}

proc via1 {x y} {
    square via1 $x $y 0.13 0.13
    square metal1 $x $y 0.13 0.16
    square metal2 $x $y 0.13 0.16
}

proc via2 {x y} {
    square via2 $x $y 0.14 0.14
    square metal2 $x $y 0.14 0.185
    square metal3 $x $y 0.2 0.3
}

proc via3 {x y} {
    square via3 $x $y 0.16 0.16
    square metal3 $x $y 0.2 0.3
    square metal4 $x $y 0.165 0.3
}

# The PDK's SRAM macros hold cells named like these leaves, so the search path is replaced
# rather than extended, and only the leaves built here can be found.
drc off
path search build/layout
foreach cell {bitcell precharge write_driver sense_amp out_latch} {
    set h($cell) [height_of $cell]
}
set y_label(pre_b) [label_y precharge pre_b]
set y_label(precharge_vdd) [label_y precharge vdd]
set y_label(wen) [label_y write_driver wen]
set y_label(sae) [label_y sense_amp sae]
set y_label(iso) [label_y sense_amp iso]
set y_label(sense_vdd) [label_y sense_amp vdd]
cellname rename (UNNAMED) column
load column
snap internal

# STACK, bottom to top
set y_latch 0.0
set y_sense [expr {$y_latch + $h(out_latch)}]
set y_driver [expr {$y_sense + $h(sense_amp)}]
set y_array [expr {$y_driver + $h(write_driver)}]
set y_precharge [expr {$y_array + $rows * $h_cell}]
set height [expr {$y_precharge + $h(precharge)}]

place out_latch $y_latch
place sense_amp $y_sense
place write_driver $y_driver
# Rows alternate in y so that pairs share the vdd rail and the substrate taps; wl15 is at the bottom.
for {set r 0} {$r < $rows} {incr r} {
    place bitcell [expr {$y_array + $r * $h_cell}] [expr {$r % 2 ? "v" : ""}]
}
place precharge $y_precharge

# SUPPLY STRAPS
# vdd feeds the array and the precharge, vdd_sa the sense amplifier and the output latch. Both run
# as metal4 lines along the two side edges, so that bl and blb lie under the same metal, and each
# merges with the mirrored neighbour's. The lines are cut in the write driver, which has no vdd.
set x_strap 0.2                 ;# keeps via3 0.2 um from the mirrored neighbour's
set x_stack 0.74                ;# between bl and vss on metal2
set y_cut [expr {$y_driver + $h(write_driver) / 2.0}]
foreach x [list 0 [mirror 0.33]] {
    rect metal4 $x 0 [expr {$x + 0.33}] [expr {$y_cut - 0.2}]
    rect metal4 $x [expr {$y_cut + 0.2}] [expr {$x + 0.33}] $height
}
set supplies {}
for {set pair 0} {$pair < $rows / 2} {incr pair} {
    lappend supplies [expr {$y_array + (2 * $pair + 1) * $h_cell}]
}
lappend supplies [expr {$y_precharge + $y_label(precharge_vdd)}]
foreach y $supplies {
    foreach x_via [list $x_stack [mirror $x_stack]] x_line [list $x_strap [mirror $x_strap]] {
        via1 $x_via $y
        via2 $x_via $y
        rect metal3 [expr {min($x_line, $x_via) - 0.2}] [expr {$y - 0.3}] [expr {max($x_line, $x_via) + 0.2}] [expr {$y + 0.3}]
        via3 $x_line $y
    }
}

# The sense amplifier's rail has no metal2 above it at either edge.
set y [expr {$y_sense + $y_label(sense_vdd)}]
foreach x_via [list 0.26 [mirror 0.26]] x_line [list $x_strap [mirror $x_strap]] {
    via1 $x_via $y
    via2 $x_via $y
    via3 $x_line $y
}

# WRITE DATA
# d and db leave the write driver on metal2 and go down to the bottom edge on metal4.
set y [expr {$y_driver + 0.55}]
foreach {x_driver x_line} [list 0.755 $x_db 1.675 $x_d] {
    via2 $x_driver $y
    rect metal3 [expr {min($x_driver, $x_line) - 0.2}] [expr {$y - 0.3}] [expr {max($x_driver, $x_line) + 0.2}] [expr {$y + 0.3}]
    via3 $x_line $y
    rect metal4 [expr {$x_line - 0.15}] 0 [expr {$x_line + 0.15}] $y
}

# PORTS, in the order of the column subcircuit
set ports {}
for {set r 0} {$r < $rows} {incr r} {
    set row [expr {$rows - 1 - $r}]
    set base [expr {$y_array + $r * $h_cell}]
    set y_wl [expr {$r % 2 ? $base + $h_cell - 0.24 : $base + 0.24}]
    lappend ports wl$row metal1 [expr {$width / 2.0}] $y_wl
}
lappend ports \
    pre_b metal1 [expr {$width / 2.0}] [expr {$y_precharge + $y_label(pre_b)}] \
    wen metal1 [expr {$width / 2.0}] [expr {$y_driver + $y_label(wen)}] \
    d metal4 $x_d 0.3 \
    db metal4 $x_db 0.3 \
    sae metal3 [expr {$width / 2.0}] [expr {$y_sense + $y_label(sae)}] \
    iso metal3 [expr {$width / 2.0}] [expr {$y_sense + $y_label(iso)}] \
    dout metal2 1.215 0.3 \
    vdd metal4 $x_strap [expr {$y_array + $rows * $h_cell / 2.0}] \
    vdd_sa metal4 $x_strap [expr {$y_sense / 2.0}] \
    vss metal2 [expr {$width / 2.0}] [expr {$y_array + 1.6}]
# Each label sits on a piece of its own metal drawn here, over the leaf's line.
set index 1
foreach {name layer x y} $ports {
    square $layer $x $y 0.07 0.07
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    incr index
}

box values 0um 0um [unit $width] [unit $height]
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
save column
gds write column
quit -noprompt
