# SIZES (um)
set wn 1.0
set ln 0.15

# PITCH
set width 2.43
set height 2.945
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

proc contact_rows {bottom w} {
    set count [expr {max(1, int(floor(($w + 0.09) / 0.34 + 1e-6)))}]
    set span [expr {$count * 0.34 - 0.17}]
    set first [expr {$bottom + ($w - $span) / 2.0}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$first + $i * 0.34}]
    }
    return $rows
}

# The kit's own SRAM library is on the search path and holds cells of the same names, so the
# new cell is made in memory first.
cellname rename (UNNAMED) write_driver
load write_driver
snap internal

# X PLAN, distances from the centre line
set u_data [expr {0.085 + 0.055}]
set u_enable [expr {$u_data + $ln + 0.21}]
set u_bit [expr {$u_enable + $ln + 0.055}]
set u_end [expr {$u_bit + 0.17 + 0.04}]
set u_datapc 0.46
set u_enablepc [expr {$u_enable + 0.05}]

# Y PLAN
set y_data 0.71
set y_ndiff [expr {$y_data + 0.505}]
set y_ntop [expr {$y_ndiff + $wn}]
set y_enable [expr {$y_ntop + 0.19 + 0.085}]

# DIFFUSION
centered ndiff $u_end $y_ndiff $y_ntop

# GATES
pair poly $u_enable [expr {$y_ndiff - 0.13}] [expr {$u_enable + $ln}] [expr {$y_enable + 0.165}]
pair poly $u_data [expr {$y_data - 0.165}] [expr {$u_data + $ln}] [expr {$y_ntop + 0.13}]

# DATA GATE CONTACTS
pair poly $u_data [expr {$y_data - 0.165}] [expr {$u_datapc + 0.135}] [expr {$y_data + 0.165}]
pair pc [expr {$u_datapc - 0.085}] [expr {$y_data - 0.085}] [expr {$u_datapc + 0.085}] [expr {$y_data + 0.085}]
pair li [expr {$u_datapc - 0.085}] [expr {$y_data - 0.165}] [expr {$u_datapc + 0.085}] [expr {$y_data + 0.165}]
pair mcon [expr {$u_datapc - 0.085}] [expr {$y_data - 0.085}] [expr {$u_datapc + 0.085}] [expr {$y_data + 0.085}]
pair metal1 [expr {$u_datapc - 0.13}] [expr {$y_data - 0.17}] [expr {$u_datapc + 0.13}] [expr {$y_data + 0.17}]
pair via1 [expr {$u_datapc - 0.13}] [expr {$y_data - 0.13}] [expr {$u_datapc + 0.13}] [expr {$y_data + 0.13}]
pair metal2 [expr {$u_datapc - 0.13}] 0 [expr {$u_datapc + 0.13}] [expr {$y_data + 0.17}]

# ENABLE GATE CONTACTS
set pc_low [expr {$u_enablepc}]
set pc_high [expr {$u_enablepc + 0.17}]
pair poly [expr {$pc_low - 0.05}] [expr {$y_enable - 0.165}] [expr {$pc_high + 0.05}] [expr {$y_enable + 0.165}]
pair pc $pc_low [expr {$y_enable - 0.085}] $pc_high [expr {$y_enable + 0.085}]
pair li [expr {$pc_low - 0.08}] [expr {$y_enable - 0.085}] [expr {$pc_high + 0.08}] [expr {$y_enable + 0.085}]
pair mcon $pc_low [expr {$y_enable - 0.085}] $pc_high [expr {$y_enable + 0.085}]
rect metal1 0 [expr {$y_enable - 0.115}] $width [expr {$y_enable + 0.115}]

# DIFFUSION CONTACTS
set rows [contact_rows $y_ndiff $wn]
foreach y $rows {
    centered ndc 0.085 $y [expr {$y + 0.17}]
    pair ndc $u_bit $y [expr {$u_bit + 0.17}] [expr {$y + 0.17}]
}
set y_first [expr {[lindex $rows 0] - 0.08}]
set y_last [expr {[lindex $rows end] + 0.25}]
centered li 0.085 $y_first $y_last
pair li $u_bit $y_first [expr {$u_bit + 0.17}] $y_last

# BIT LINES AND GROUND
set y_via [expr {[lindex $rows 1] + 0.085}]
set u_line [expr {$center - 0.26}]
pair li $u_bit [expr {$y_via - 0.085}] [expr {$u_line + 0.085}] [expr {$y_via + 0.085}]
foreach u [list [expr {-$u_line}] 0 $u_line] {
    set x [expr {$center + $u}]
    rect mcon [expr {$x - 0.085}] [expr {$y_via - 0.085}] [expr {$x + 0.085}] [expr {$y_via + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_via - 0.17}] [expr {$x + 0.13}] [expr {$y_via + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y_via - 0.13}] [expr {$x + 0.13}] [expr {$y_via + 0.13}]
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# GROUND RAIL AND SUBSTRATE TAP
centered psd 0.205 0.125 0.375
centered psc 0.085 0.165 0.335
centered li 0.165 0.165 0.335
centered mcon 0.085 0.165 0.335
centered via1 0.13 0.12 0.38
rect metal1 0 0.1 $width 0.4

# PORTS
set ports [list \
    bl metal2 [expr {$center - $u_line}] [expr {$height - 0.2}] \
    blb metal2 [expr {$center + $u_line}] [expr {$height - 0.2}] \
    wen metal1 $center $y_enable \
    d metal2 [expr {$center + $u_datapc}] 0.2 \
    db metal2 [expr {$center - $u_datapc}] 0.2 \
    vss metal1 [expr {$center + 0.6}] 0.25]
set index 1
foreach {name layer x y} $ports {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    incr index
}

# IMPLANT HINTS
# The n+ implant is carried to the side edges so that mirrored neighbours merge it.
box values 0um [unit [expr {$y_ndiff - 0.125}]] [unit $width] [unit [expr {$y_ntop + 0.125}]]
property MASKHINTS_NSDM [box values]

box values 0um 0um [unit $width] [unit $height]
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
save write_driver
gds write write_driver
quit -noprompt
