# DEVICE WIDTHS (um), as in the schematic
set w_latch 0.6       ;# every device of the two nands
set w_out_p 1.0
set w_out_n 0.5

# PITCH AND GRID (um)
set width 2.43
set center [expr {$width / 2.0}]
set x_in 0.26         ;# s track from the sense amplifier; sb on its mirror
set x_vss 0.70        ;# vss track from rail to rail, and its mirror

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

# A shape and its mirror image about the centre line
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x1] $y1 [mirror $x2] $y2
}

# Diffusion contact column over a device of height y1 to y2
proc diff_contact {type x y1 y2} {
    rect $type [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
}

proc poly_contact {x y} {
    square poly $x $y 0.135 0.165
    square polycont $x $y 0.085 0.085
    square locali $x $y 0.085 0.165
}

proc via1 {x y} {
    square via1 $x $y 0.13 0.13
    square metal1 $x $y 0.13 0.16
    square metal2 $x $y 0.13 0.16
}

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

# mcon and a metal1 line from x1 to x2 at y
proc strap {x1 x2 y} {
    square mcon $x1 $y 0.085 0.085
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.16}]
}

cellname rename (UNNAMED) out_latch
load out_latch
snap internal
drc off

# X PLAN, left half of the latch
set x_edge 0.295      ;# qob on n, vdd on p
set x_mid 0.755       ;# n stack node, qob on p
set x_qo_gate 0.525
set x_s_gate 0.985
set x_s_pad 0.975     ;# off its gate by 0.01 um, for poly spacing to the sb pad
set x_qo_pad 0.415    ;# beyond its gate, clear of the qob li on p

# Y PLAN, bottom up: output inverter on the floor rail, latch hanging from the top rail
set y_floor 0.18
set y_out_n [expr {$y_floor + 0.45}]
set y_out_pad [expr {$y_out_n + $w_out_n + 0.36}]
set y_out_p [expr {$y_out_pad + 0.36}]
set y_vdd [expr {$y_out_p + $w_out_p + 0.43}]
set y_latch_p [expr {$y_vdd + 0.43}]
set y_qo_pad [expr {$y_latch_p + $w_latch + 0.36}]
set y_qob_pad [expr {$y_qo_pad + 0.46}]
set y_out [expr {$y_qob_pad + 0.46}]
set y_in [expr {$y_out + 0.46}]
set y_latch_n [expr {$y_in + 0.36}]
set height [expr {$y_latch_n + $w_latch + 0.45}]

# LATCH
# qob = nand(s, qo) on the left, qo = nand(sb, qob) on the right, sharing vss and vdd on the
# centre line. n stacks run qob | qo | stack | s | vss, p pairs vdd | qo | qob | s | vdd.
set y_n_top [expr {$y_latch_n + $w_latch}]
rect ndiff [expr {$x_edge - 0.145}] $y_latch_n [mirror [expr {$x_edge - 0.145}]] $y_n_top
foreach x [list $x_edge $center [mirror $x_edge]] {
    diff_contact ndiffc $x $y_latch_n $y_n_top
}
rect locali [expr {$center - 0.085}] $y_n_top [expr {$center + 0.085}] $height

set y_p_top [expr {$y_latch_p + $w_latch}]
rect pdiff [expr {$x_edge - 0.145}] $y_latch_p [mirror [expr {$x_edge - 0.145}]] $y_p_top
foreach x [list $x_edge $x_mid $center [mirror $x_mid] [mirror $x_edge]] {
    diff_contact pdiffc $x $y_latch_p $y_p_top
}
foreach x [list $x_edge $center [mirror $x_edge]] {
    rect locali [expr {$x - 0.085}] $y_vdd [expr {$x + 0.085}] $y_latch_p
}

# Gates, 0.15 um over n and 0.18 um over p
foreach x [list $x_qo_gate $x_s_gate] {
    both poly [expr {$x - 0.075}] [expr {$y_in - 0.165}] [expr {$x + 0.075}] [expr {$y_n_top + 0.13}]
    both poly [expr {$x - 0.09}] [expr {$y_latch_p - 0.13}] [expr {$x + 0.09}] [expr {$y_in - 0.165}]
}

# Outputs, each from its n contact at the edge to its p contact beside it
both locali [expr {$x_edge - 0.085}] [expr {$y_out - 0.085}] [expr {$x_edge + 0.085}] $y_latch_n
both locali [expr {$x_mid - 0.085}] $y_p_top [expr {$x_mid + 0.085}] [expr {$y_out + 0.085}]
both locali [expr {$x_edge - 0.085}] [expr {$y_out - 0.085}] [expr {$x_mid + 0.085}] [expr {$y_out + 0.085}]

# s and sb, at one depth from the top edge
foreach x [list $x_in [mirror $x_in]] pad [list $x_s_pad [mirror $x_s_pad]] {
    rect metal2 [expr {$x - 0.07}] $y_in [expr {$x + 0.07}] $height
    via1 $x $y_in
    poly_contact $pad $y_in
    strap $pad $x $y_in
}

# CROSS COUPLING
# The two feedback wires cross the centre on metal1 at two levels, so only here do the halves
# differ: qob runs on the upper one to the right pad, qo on the lower one to the left pad.
set x_qob_pad [mirror $x_qo_pad]
poly_contact $x_qob_pad $y_qob_pad
strap $x_mid $x_qob_pad $y_qob_pad
square mcon $x_qob_pad $y_qob_pad 0.085 0.085
poly_contact $x_qo_pad $y_qo_pad
strap [mirror $x_mid] $x_qo_pad $y_qo_pad
square mcon $x_qo_pad $y_qo_pad 0.085 0.085

# qob down the centre to the output inverter
via1 $center $y_qob_pad
rect metal2 [expr {$center - 0.07}] $y_out_pad [expr {$center + 0.07}] $y_qob_pad

# OUTPUT INVERTER
# Gate on the centre line, vss and vdd on the left, dout on the right. Its pad sits left of the
# gate, clear of the dout li.
set x_supply [expr {$center - 0.23}]
set x_dout [expr {$center + 0.23}]
set y_n_top [expr {$y_out_n + $w_out_n}]
rect ndiff [expr {$x_supply - 0.145}] $y_out_n [expr {$x_dout + 0.145}] $y_n_top
diff_contact ndiffc $x_supply $y_out_n $y_n_top
diff_contact ndiffc $x_dout $y_out_n $y_n_top
rect locali [expr {$x_supply - 0.085}] $y_floor [expr {$x_supply + 0.085}] $y_out_n
set y_p_top [expr {$y_out_p + $w_out_p}]
rect pdiff [expr {$x_supply - 0.145}] $y_out_p [expr {$x_dout + 0.145}] $y_p_top
diff_contact pdiffc $x_supply $y_out_p $y_p_top
diff_contact pdiffc $x_dout $y_out_p $y_p_top
rect locali [expr {$x_supply - 0.085}] $y_p_top [expr {$x_supply + 0.085}] $y_vdd
rect locali [expr {$x_dout - 0.085}] $y_n_top [expr {$x_dout + 0.085}] $y_out_p

rect poly [expr {$center - 0.075}] [expr {$y_out_n - 0.13}] [expr {$center + 0.075}] $y_out_pad
rect poly [expr {$center - 0.09}] $y_out_pad [expr {$center + 0.09}] [expr {$y_p_top + 0.13}]
set x_pad [expr {$center - 0.11}]
poly_contact $x_pad $y_out_pad
strap $x_pad $center $y_out_pad
via1 $center $y_out_pad

# dout from the n contact down the centre to the bottom edge
set y [expr {$y_out_n + $w_out_n / 2.0}]
strap $x_dout $center $y
via1 $center $y
rect metal2 [expr {$center - 0.07}] 0 [expr {$center + 0.07}] $y

# RAILS AND TAPS
# The top rail carries no tap: the sense amplifier above has its substrate tap on the edge.
rect metal1 0 [expr {$height - 0.36}] $width $height
rect locali 0.67 [expr {$height - 0.305}] [mirror 0.67] $height
set y_top_rail [expr {$height - 0.2}]

# vdd rail with the n-well tap, shared by both rows
rect metal1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
rect nsubstratendiff 0.9 [expr {$y_vdd - 0.125}] [mirror 0.9] [expr {$y_vdd + 0.125}]
rect nsubstratencontact 1.02 [expr {$y_vdd - 0.085}] [mirror 1.02] [expr {$y_vdd + 0.085}]
rect locali 0.67 [expr {$y_vdd - 0.105}] [mirror 0.67] [expr {$y_vdd + 0.105}]
foreach x [list $x_edge [mirror $x_edge]] {
    square locali $x $y_vdd 0.085 0.105
    square mcon $x $y_vdd 0.085 0.085
}

# floor rail with the substrate tap
rect metal1 0 0 $width 0.36
rect psubstratepdiff 0.9 [expr {$y_floor - 0.125}] [mirror 0.9] [expr {$y_floor + 0.125}]
rect psubstratepcontact 1.02 [expr {$y_floor - 0.085}] [mirror 1.02] [expr {$y_floor + 0.085}]
rect locali 0.67 [expr {$y_floor - 0.105}] [mirror 0.67] [expr {$y_floor + 0.105}]

foreach y [list $y_top_rail $y_vdd $y_floor] {
    foreach x {0.755 1.215 1.675} {
        square mcon $x $y 0.085 0.085
    }
}

rect nwell -0.1 [expr {$y_out_p - 0.3}] [expr {$width + 0.1}] [expr {$y_latch_p + $w_latch + 0.3}]

# SUPPLY STRAPS
# vss joins the top and floor rails on two metal2 tracks placed alike about s and sb. vdd goes up
# to metal4 lines at both edges, under the column's own.
foreach x [list $x_vss [mirror $x_vss]] {
    rect metal2 [expr {$x - 0.07}] $y_floor [expr {$x + 0.07}] $y_top_rail
    via1 $x $y_floor
    via1 $x $y_top_rail
}
foreach x [list $x_in [mirror $x_in]] x_line [list 0.2 [mirror 0.2]] {
    via1 $x $y_vdd
    via2 $x $y_vdd
    via3 $x_line $y_vdd
}
both metal4 0 0 0.33 $height

# PORTS
set ports [list \
    s metal2 $x_in [expr {$height - 0.5}] \
    sb metal2 [mirror $x_in] [expr {$height - 0.5}] \
    dout metal2 $center 0.3 \
    vdd metal1 0.55 $y_vdd \
    vss metal1 0.4 $y_top_rail]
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
