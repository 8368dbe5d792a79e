# PITCH AND SIZES (um)
set width 2.43
set center [expr {$width / 2.0}]
set w_iso 1.5
set w_up 1.0
set w_in 2.0
set l_in 0.30
set w_tail 1.0 ;# per finger, two fingers

proc unit {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc square {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Mirror image about the centre line, for the right half.
proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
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

proc li_m1 {x y} {
    square locali $x $y 0.085 0.165
    square mcon $x $y 0.085 0.085
    square metal1 $x $y 0.13 0.16
}

proc m1_m2 {x y} {
    square via1 $x $y 0.13 0.13
    square metal1 $x $y 0.13 0.16
    square metal2 $x $y 0.13 0.16
}

proc m2_m3 {x y} {
    square via2 $x $y 0.14 0.14
    square metal2 $x $y 0.14 0.185
    square metal3 $x $y 0.2 0.2
}

# A pair of pass PMOS, mirrored, with their gate bar strapped to a metal3 line across the cell
proc pass_pair {y_row y_bar} {
    global x_bl x_iso_gate x_iso_drain x_strap w_iso width
    set y_top [expr {$y_row + $w_iso}]
    both pdiff [expr {$x_bl - 0.125}] $y_row [expr {$x_iso_drain + 0.145}] $y_top
    both poly $x_iso_gate [expr {$y_row - 0.13}] [expr {$x_iso_gate + 0.15}] [expr {$y_bar + 0.165}]
    foreach x [list [expr {$x_bl + 0.02}] $x_iso_drain] {
        diff_contact pdiffc $x $y_row $y_top
        diff_contact pdiffc [mirror $x] $y_row $y_top
    }
    rect poly $x_iso_gate [expr {$y_bar - 0.165}] [mirror $x_iso_gate] [expr {$y_bar + 0.165}]
    foreach x [list $x_strap [mirror $x_strap]] {
        poly_contact $x $y_bar
        li_m1 $x $y_bar
        m1_m2 $x $y_bar
        m2_m3 $x $y_bar
    }
    rect metal3 0 [expr {$y_bar - 0.2}] $width [expr {$y_bar + 0.2}]
}

cellname rename (UNNAMED) sense_amp
load sense_amp
snap internal
drc off

# X PLAN
set x_bl 0.26                  ;# bit-line track, s below the isolation devices
set x_strap 0.70               ;# gate straps, from metal1 up to the metal3 lines
set x_iso_gate 0.42
set x_iso_drain 0.71
set x_up_gate 0.925
set x_in_source 0.63
set x_tail_source 0.78

# Y PLAN
set y_rail 0.3
set y_tap1 0.04
set y_tap2 0.34
set y_tail_bar 0.715
set y_tail [expr {$y_tail_bar + 0.165 + 0.19}]
set y_pair [expr {$y_tail + $w_tail + 0.47}]
set y_cross_low [expr {$y_pair + $w_in + 0.355}]
set y_cross_high [expr {$y_cross_low + 0.42}]
set y_up [expr {$y_cross_high + 0.355}]
set y_vdd [expr {$y_up + $w_up + 0.45}]
set y_iso [expr {$y_vdd + 0.4}]
set y_iso_bar [expr {$y_iso + $w_iso + 0.36}]
set height [expr {$y_iso_bar + 0.6}]

# SUBSTRATE TAP AND VSS RAIL
rect metal1 0 0 $width $y_rail
rect psubstratepdiff 0.9 $y_tap1 [mirror 0.9] $y_tap2
rect psubstratepcontact 1.02 [expr {$y_tap1 + 0.06}] [mirror 1.02] [expr {$y_tap2 - 0.06}]
rect locali 0.695 0 [mirror 0.695] [expr {$y_tap2 + 0.02}]
square mcon $center 0.17 0.085 0.085

# TAIL, two fingers on sae
set y_top [expr {$y_tail + $w_tail}]
rect ndiff [expr {$center - 0.58}] $y_tail [expr {$center + 0.58}] $y_top
foreach x [list [expr {$center - 0.215}] [expr {$center + 0.215}]] {
    rect poly [expr {$x - 0.075}] [expr {$y_tail_bar - 0.165}] [expr {$x + 0.075}] [expr {$y_top + 0.13}]
}
rect poly [expr {$center - 0.29}] [expr {$y_tail_bar - 0.165}] [expr {$center + 0.29}] [expr {$y_tail_bar + 0.165}]
poly_contact $center $y_tail_bar
foreach x [list $x_tail_source [mirror $x_tail_source]] {
    diff_contact ndiffc $x $y_tail $y_top
    rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $y_tail
    square mcon $x 0.17 0.085 0.085
}
diff_contact ndiffc $center $y_tail $y_top

# sae line across the cell, on the tail gate
li_m1 $center $y_tail_bar
rect metal1 [expr {$x_strap - 0.13}] [expr {$y_tail_bar - 0.16}] [expr {[mirror $x_strap] + 0.13}] [expr {$y_tail_bar + 0.16}]
foreach x [list $x_strap [mirror $x_strap]] {
    m1_m2 $x $y_tail_bar
    m2_m3 $x $y_tail_bar
}
rect metal3 0 [expr {$y_tail_bar - 0.2}] $width [expr {$y_tail_bar + 0.2}]

# INPUT PAIR, one diffusion with the tail in the middle
set y_top [expr {$y_pair + $w_in}]
rect ndiff [expr {$x_in_source - 0.145}] $y_pair [expr {[mirror $x_in_source] + 0.145}] $y_top
both poly [expr {$x_up_gate - $l_in / 2.0}] [expr {$y_pair - 0.13}] [expr {$x_up_gate + $l_in / 2.0}] $y_top
diff_contact ndiffc $x_in_source $y_pair $y_top
diff_contact ndiffc [mirror $x_in_source] $y_pair $y_top
diff_contact ndiffc $center $y_pair $y_top
rect locali [expr {$center - 0.085}] [expr {$y_tail + $w_tail}] [expr {$center + 0.085}] $y_pair

# Dummy poly beside both ends of the pair, so each input gate sees the same poly neighbourhood.
# The stripes run down beside the tail to a contact on its source li, which holds them at vss.
set x_dummy [expr {$x_in_source - 0.145 - 0.075 - 0.075}]
set y_dummy [expr {$y_tail - 0.07}]
both poly [expr {$x_dummy - 0.075}] [expr {$y_dummy - 0.165}] [expr {$x_dummy + 0.075}] [expr {$y_top + 0.13}]
foreach x [list $x_dummy [mirror $x_dummy]] {
    poly_contact $x $y_dummy
}
both locali [expr {$x_dummy - 0.085}] [expr {$y_dummy - 0.085}] $x_tail_source [expr {$y_dummy + 0.085}]

# s to its bottom track
set y [expr {$y_pair + $w_in / 2.0}]
both metal1 [expr {$x_bl - 0.13}] [expr {$y - 0.16}] [expr {$x_in_source + 0.13}] [expr {$y + 0.16}]
foreach x [list $x_in_source [mirror $x_in_source]] {
    square mcon $x $y 0.085 0.085
}
foreach x [list $x_bl [mirror $x_bl]] {
    m1_m2 $x $y
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y
}

# CROSS COUPLING
# Each inverter's poly runs from its input device up to its pull-up. The left input (sb) is taken
# at the upper contact and the right input (s) at the lower one, so the two li jumpers cross no wire.
set x_pad [expr {$x_up_gate + 0.045}]
rect poly [expr {$x_up_gate - $l_in / 2.0}] $y_top [expr {$x_up_gate + $l_in / 2.0}] [expr {$y_cross_high + 0.165}]
rect poly [expr {[mirror $x_up_gate] - $l_in / 2.0}] $y_top [expr {[mirror $x_up_gate] + $l_in / 2.0}] [expr {$y_cross_low + 0.165}]
both poly [expr {$x_up_gate - 0.075}] $y_top [expr {$x_up_gate + 0.075}] $y_up
poly_contact $x_pad $y_cross_high
poly_contact [mirror $x_pad] $y_cross_low
rect locali $x_pad [expr {$y_cross_high - 0.085}] [expr {[mirror $x_in_source] + 0.085}] [expr {$y_cross_high + 0.085}]
rect locali [expr {$x_in_source - 0.085}] [expr {$y_cross_low - 0.085}] [mirror $x_pad] [expr {$y_cross_low + 0.085}]

# s and sb columns from the input pair up to the isolation devices
both locali [expr {$x_in_source - 0.085}] $y_top [expr {$x_in_source + 0.085}] [expr {$y_iso + 0.3}]

# CROSS-COUPLED PULL-UPS
set y_top [expr {$y_up + $w_up}]
rect pdiff [expr {$x_iso_drain - 0.145}] $y_up [mirror [expr {$x_iso_drain - 0.145}]] $y_top
both poly [expr {$x_up_gate - 0.075}] [expr {$y_up - 0.13}] [expr {$x_up_gate + 0.075}] [expr {$y_top + 0.13}]
diff_contact pdiffc $x_iso_drain $y_up $y_top
diff_contact pdiffc [mirror $x_iso_drain] $y_up $y_top
diff_contact pdiffc $center $y_up $y_top
rect locali [expr {$center - 0.085}] $y_top [expr {$center + 0.085}] $y_vdd

# N-WELL TAP AND VDD RAIL
rect metal1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
rect nsubstratendiff [expr {$center - 0.215}] [expr {$y_vdd - 0.125}] [expr {$center + 0.215}] [expr {$y_vdd + 0.125}]
rect nsubstratencontact [expr {$center - 0.095}] [expr {$y_vdd - 0.085}] [expr {$center + 0.095}] [expr {$y_vdd + 0.085}]
rect locali [expr {$center - 0.235}] [expr {$y_vdd - 0.105}] [expr {$center + 0.235}] [expr {$y_vdd + 0.105}]
square mcon $center $y_vdd 0.085 0.085

# ISOLATION DEVICES
pass_pair $y_iso $y_iso_bar

# Bit lines from the top edge to the outer contacts
set y [expr {$y_iso + $w_iso / 2.0}]
foreach x [list [expr {$x_bl + 0.02}] [mirror [expr {$x_bl + 0.02}]]] {
    li_m1 $x $y
    m1_m2 $x $y
}
both metal2 [expr {$x_bl - 0.13}] [expr {$y - 0.16}] [expr {$x_bl + 0.13}] $height

# vss through the middle, as in the array
rect metal2 [expr {$center - 0.13}] 0 [expr {$center + 0.13}] $height
m1_m2 $center 0.15

# N-WELL
rect nwell -0.1 [expr {$y_up - 0.3}] [expr {$width + 0.1}] [expr {$y_iso + $w_iso + 0.2}]

# PORTS
set ports [list \
    bl metal2 $x_bl [expr {$height - 0.2}] \
    blb metal2 [mirror $x_bl] [expr {$height - 0.2}] \
    sae metal3 $center $y_tail_bar \
    iso metal3 $center $y_iso_bar \
    s metal2 $x_bl 0.3 \
    sb metal2 [mirror $x_bl] 0.3 \
    vdd metal1 0.4 $y_vdd \
    vss metal1 0.4 0.15]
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
save sense_amp
gds write sense_amp
quit -noprompt
