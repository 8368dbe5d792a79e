# SIZES (um)
set wp 0.5
set lp 0.15

# PITCH
set width 2.43
set height 2.46
set center [expr {$width / 2.0}]

proc unit {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

# Offsets u1 and u2 are distances from the centre line; the shape is drawn on both halves.
proc pair {layer u1 y1 u2 y2} {
    global center
    rect $layer [expr {$center - $u2}] $y1 [expr {$center - $u1}] $y2
    rect $layer [expr {$center + $u1}] $y1 [expr {$center + $u2}] $y2
}

proc centered {layer half y1 y2} {
    global center
    rect $layer [expr {$center - $half}] $y1 [expr {$center + $half}] $y2
}

# The kit's own SRAM library is on the search path and holds cells of the same names, so the
# new cell is made in memory first.
cellname rename (UNNAMED) precharge
load precharge
snap internal

# X PLAN, distances from the centre line
set u_line [expr {$center - 0.26}]
set u_bit [expr {$u_line - 0.085}]
set u_gate [expr {$u_bit - 0.055 - $lp}]
set u_supply [expr {$u_gate - 0.055 - 0.17}]
set u_equal [expr {0.085 + 0.055}]
set u_side [expr {$u_equal + 0.17}]

# Y PLAN
# The n-well starts 0.26 um up to stay clear of the substrate tap that the array's end row
# shares across this edge.
set y_equal 0.44
set y_bar [expr {$y_equal + $wp + 0.075}]
set y_charge [expr {$y_bar + 0.15 + 0.075}]
set y_gate_pc [expr {$y_equal + $wp + 0.235 + 0.085}]
set y_tap 2.03

# DIFFUSION AND WELL
centered pdiff [expr {$u_side + 0.04}] $y_equal [expr {$y_equal + $wp}]
pair pdiff [expr {$u_supply - 0.04}] $y_charge [expr {$u_bit + 0.17 + 0.04}] [expr {$y_charge + $wp}]
rect nwell -0.05 [expr {$y_equal - 0.18}] [expr {$width + 0.05}] $height

# GATES
centered poly [expr {$lp / 2.0}] [expr {$y_equal - 0.13}] [expr {$y_gate_pc + 0.165}]
pair poly $u_gate $y_bar [expr {$u_gate + $lp}] [expr {$y_charge + $wp + 0.13}]
rect poly [expr {$center - $u_gate - $lp}] $y_bar [expr {$center + $u_gate + $lp}] [expr {$y_bar + 0.15}]
centered poly 0.135 [expr {$y_gate_pc - 0.165}] [expr {$y_gate_pc + 0.165}]
centered pc 0.085 [expr {$y_gate_pc - 0.085}] [expr {$y_gate_pc + 0.085}]
centered li 0.085 [expr {$y_gate_pc - 0.165}] [expr {$y_gate_pc + 0.165}]
centered mcon 0.085 [expr {$y_gate_pc - 0.085}] [expr {$y_gate_pc + 0.085}]
rect metal1 0 [expr {$y_gate_pc - 0.115}] $width [expr {$y_gate_pc + 0.115}]

# DIFFUSION CONTACTS
set y_low [expr {$y_equal + ($wp - 0.17) / 2.0}]
set y_high [expr {$y_charge + ($wp - 0.17) / 2.0}]
pair pdc $u_equal $y_low $u_side [expr {$y_low + 0.17}]
pair pdc $u_bit $y_high [expr {$u_bit + 0.17}] [expr {$y_high + 0.17}]
pair pdc $u_supply $y_high [expr {$u_supply + 0.17}] [expr {$y_high + 0.17}]

# BIT LINES
pair li $u_equal [expr {$y_low - 0.08}] [expr {$u_bit + 0.17}] [expr {$y_low + 0.25}]
pair li $u_bit [expr {$y_low - 0.08}] [expr {$u_bit + 0.17}] [expr {$y_high + 0.25}]
pair mcon $u_bit $y_low [expr {$u_bit + 0.17}] [expr {$y_low + 0.17}]
pair metal1 [expr {$u_line - 0.13}] [expr {$y_low + 0.085 - 0.17}] [expr {$u_line + 0.13}] [expr {$y_low + 0.085 + 0.17}]
pair via1 [expr {$u_line - 0.13}] [expr {$y_low + 0.085 - 0.13}] [expr {$u_line + 0.13}] [expr {$y_low + 0.085 + 0.13}]
pair metal2 [expr {$u_line - 0.13}] 0 [expr {$u_line + 0.13}] $height

# SUPPLY RAIL AND WELL TAP
pair li $u_supply [expr {$y_high - 0.08}] [expr {$u_supply + 0.17}] [expr {$y_tap + 0.21}]
rect li [expr {$center - $u_supply - 0.17}] [expr {$y_tap + 0.04}] [expr {$center + $u_supply + 0.17}] [expr {$y_tap + 0.21}]
centered nsd 0.205 $y_tap [expr {$y_tap + 0.25}]
centered nsc 0.085 [expr {$y_tap + 0.04}] [expr {$y_tap + 0.21}]
centered mcon 0.085 [expr {$y_tap + 0.04}] [expr {$y_tap + 0.21}]
pair mcon $u_supply [expr {$y_tap + 0.04}] [expr {$u_supply + 0.17}] [expr {$y_tap + 0.21}]
rect metal1 0 [expr {$y_tap + 0.01}] $width [expr {$y_tap + 0.24}]

# PORTS
set ports [list \
    bl metal2 [expr {$center - $u_line}] [expr {$height / 2.0}] \
    blb metal2 [expr {$center + $u_line}] [expr {$height / 2.0}] \
    pre_b metal1 [expr {$center + 1.0}] $y_gate_pc \
    vdd metal1 [expr {$center + 1.0}] [expr {$y_tap + 0.125}]]
set index 1
foreach {name layer x y} $ports {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    incr index
}

# IMPLANT HINTS
# The p+ implant covers the full width from the bottom edge to the top of the precharge pair,
# so that it merges with the neighbours' and with the array's substrate tap.
box values 0um 0um [unit $width] [unit [expr {$y_charge + $wp + 0.125}]]
property MASKHINTS_PSDM [box values]

box values 0um 0um [unit $width] [unit $height]
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
save precharge
gds write precharge
quit -noprompt
