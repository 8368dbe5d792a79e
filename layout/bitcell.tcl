# SIZES (um)
set wpd 1.0
set lpd 0.15
set wax 0.5
set lax 0.2
set wpu 0.42
set lpu 0.18

# PITCH
set width 2.43
set height 3.2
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

# Lower edges of the contacts that fit in a diffusion of height w, at 0.34 um pitch.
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
cellname rename (UNNAMED) bitcell
load bitcell
snap internal

# RULES
set contact 0.17
set gate_space 0.055
set overhang 0.25
set endcap 0.13
set poly_space 0.075
set pc_ndiff 0.19
set pc_pdiff 0.235

# X PLAN, distances from the centre line
set u_pd [expr {$contact / 2.0 + $gate_space}]
set u_q [expr {$u_pd + $lpd + $gate_space}]
set u_drain [expr {$u_pd + $lpd + $overhang}]
set u_ax [expr {$u_drain + $poly_space}]
set u_axmid [expr {$u_ax + $lax / 2.0}]
set u_bl [expr {$u_ax + $lax + $gate_space}]
set u_blmid [expr {$u_bl + $contact / 2.0}]
set u_nend [expr {$u_bl + $contact + 0.04}]
set u_pq [expr {$u_pd + $lpu + $gate_space}]
set u_pend [expr {$u_pq + $contact + 0.04}]
set u_cross [expr {$u_pd + 0.02}]
set u_column [expr {$u_cross + $contact + 0.08 + 0.17}]

# Y PLAN
set y_wl 0.24
set y_ndiff [expr {$y_wl + $contact / 2.0 + $pc_ndiff}]
set y_ntop [expr {$y_ndiff + max($wpd, $wax)}]
set y_cross1 [expr {$y_ntop + $pc_ndiff + $contact / 2.0}]
set y_cross2 [expr {$y_cross1 + 0.34}]
set y_pdiff [expr {$y_cross2 + $contact / 2.0 + $pc_pdiff}]
set y_ptop [expr {$y_pdiff + $wpu}]
set y_pc [expr {$y_pdiff + ($wpu - $contact) / 2.0}]
set y_via [expr {$y_ndiff + $wax / 2.0}]

# DIFFUSION AND WELL
centered ndiff $u_drain $y_ndiff [expr {$y_ndiff + $wpd}]
pair ndiff $u_drain $y_ndiff $u_nend [expr {$y_ndiff + $wax}]
centered pdiff $u_pend $y_pdiff $y_ptop
rect nwell -0.385 [expr {$y_pdiff - 0.18}] [expr {$width + 0.385}] [expr {$height + 0.305}]

# GATES
pair poly $u_pd [expr {$y_ndiff - $endcap}] [expr {$u_pd + $lpd}] [expr {$y_cross1 - 0.165}]
pair poly $u_pd [expr {$y_cross1 - 0.165}] [expr {$u_pd + $lpu}] [expr {$y_ptop + $endcap}]
pair poly $u_ax [expr {$y_wl - 0.135}] [expr {$u_ax + $lax}] [expr {$y_ndiff + $wax + $endcap}]

# WORD LINE
pair poly [expr {$u_axmid - 0.165}] [expr {$y_wl - 0.135}] [expr {$u_axmid + 0.165}] [expr {$y_wl + 0.135}]
pair pc [expr {$u_axmid - 0.085}] [expr {$y_wl - 0.085}] [expr {$u_axmid + 0.085}] [expr {$y_wl + 0.085}]
pair li [expr {$u_axmid - 0.165}] [expr {$y_wl - 0.085}] [expr {$u_axmid + 0.165}] [expr {$y_wl + 0.085}]
pair mcon [expr {$u_axmid - 0.085}] [expr {$y_wl - 0.085}] [expr {$u_axmid + 0.085}] [expr {$y_wl + 0.085}]
rect metal1 0 [expr {$y_wl - 0.115}] $width [expr {$y_wl + 0.115}]

# DIFFUSION CONTACTS
foreach y [contact_rows $y_ndiff $wpd] {
    centered ndc 0.085 $y [expr {$y + $contact}]
}
set q_rows [contact_rows $y_ndiff [expr {min($wpd, $wax)}]]
foreach y $q_rows {
    pair ndc $u_q $y [expr {$u_q + $contact}] [expr {$y + $contact}]
}
foreach y [contact_rows $y_ndiff $wax] {
    pair ndc $u_bl $y [expr {$u_bl + $contact}] [expr {$y + $contact}]
    pair li $u_bl [expr {$y - 0.08}] [expr {$u_bl + $contact}] [expr {$y + $contact + 0.08}]
}
centered pdc 0.085 $y_pc [expr {$y_pc + $contact}]
pair pdc $u_pq $y_pc [expr {$u_pq + $contact}] [expr {$y_pc + $contact}]

# TAPS
# The n-well taps sit on the two top corners, clear of the pull-up diffusion, and are shared
# with the three neighbours there.
centered psd 0.205 -0.125 0.125
centered psc 0.085 -0.085 0.085
centered li 0.165 -0.085 0.085
foreach x [list 0 $width] {
    rect nsd [expr {$x - 0.205}] [expr {$height - 0.125}] [expr {$x + 0.205}] [expr {$height + 0.125}]
    rect nsc [expr {$x - 0.085}] [expr {$height - 0.085}] [expr {$x + 0.085}] [expr {$height + 0.085}]
}

# SUPPLIES
set rows_pd [contact_rows $y_ndiff $wpd]
centered li 0.085 -0.085 [expr {[lindex $rows_pd end] + $contact + 0.08}]
centered li 0.085 [expr {$y_pc - 0.08}] [expr {$height + 0.085}]
rect li -0.165 [expr {$height - 0.085}] [expr {$width + 0.165}] [expr {$height + 0.085}]
centered mcon 0.085 [expr {$height - 0.085}] [expr {$height + 0.085}]
rect metal1 0 [expr {$height - 0.16}] $width [expr {$height + 0.16}]

# STORAGE NODES
pair li $u_q [expr {[lindex $q_rows 0] - 0.08}] [expr {$u_q + $contact}] $y_ntop
pair li $u_q [expr {$y_ntop - $contact}] [expr {$u_column + $contact}] $y_ntop
pair li $u_column [expr {$y_ntop - $contact}] [expr {$u_column + $contact}] [expr {$y_pc + $contact + 0.08}]
pair li $u_pq [expr {$y_pc - 0.08}] [expr {$u_column + $contact}] [expr {$y_pc + $contact + 0.08}]

# CROSS COUPLING
# The two halves differ only here: q crosses to the right gate on the lower track, qb to the
# left gate on the upper one.
set pc_in [expr {$u_cross}]
set pc_out [expr {$u_cross + $contact}]
rect poly [expr {$center + $pc_in - 0.05}] [expr {$y_cross1 - 0.165}] [expr {$center + $pc_out + 0.05}] [expr {$y_cross1 + 0.165}]
rect pc [expr {$center + $pc_in}] [expr {$y_cross1 - 0.085}] [expr {$center + $pc_out}] [expr {$y_cross1 + 0.085}]
rect li [expr {$center - $u_column - $contact}] [expr {$y_cross1 - 0.085}] [expr {$center + $pc_out + 0.08}] [expr {$y_cross1 + 0.085}]
rect poly [expr {$center - $pc_out - 0.05}] [expr {$y_cross2 - 0.165}] [expr {$center - $pc_in + 0.05}] [expr {$y_cross2 + 0.165}]
rect pc [expr {$center - $pc_out}] [expr {$y_cross2 - 0.085}] [expr {$center - $pc_in}] [expr {$y_cross2 + 0.085}]
rect li [expr {$center - $pc_out - 0.08}] [expr {$y_cross2 - 0.085}] [expr {$center + $u_column + $contact}] [expr {$y_cross2 + 0.085}]

# BIT LINES AND GROUND
foreach u [list [expr {-$u_blmid}] 0 $u_blmid] {
    set x [expr {$center + $u}]
    rect mcon [expr {$x - 0.085}] [expr {$y_via - 0.085}] [expr {$x + 0.085}] [expr {$y_via + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_via - 0.17}] [expr {$x + 0.13}] [expr {$y_via + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y_via - 0.13}] [expr {$x + 0.13}] [expr {$y_via + 0.13}]
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# PORTS
set y_node [expr {($y_cross2 + $y_pdiff) / 2.0}]
set ports [list \
    bl metal2 [expr {$center - $u_blmid}] [expr {$height / 2.0}] \
    blb metal2 [expr {$center + $u_blmid}] [expr {$height / 2.0}] \
    wl metal1 $center $y_wl \
    q li [expr {$center - $u_column - 0.085}] $y_node \
    qb li [expr {$center + $u_column + 0.085}] $y_node \
    vdd metal1 [expr {$center + 0.5}] $height \
    vss metal2 $center [expr {$height / 2.0}]]
set index 1
foreach {name layer x y} $ports {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $name c $layer
    port make $index
    incr index
}

# IMPLANT AND NITRIDE HINTS
# The n+ implant is carried to the side edges and the poly-contact nitride cut to the bottom
# edge, so that mirrored neighbours merge these layers instead of leaving slivers between them.
proc hint {x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    return [box values]
}
property MASKHINTS_NSDM [hint 0 [expr {$y_ndiff - 0.125}] $width [expr {$y_ndiff + $wax + 0.125}]]
property MASKHINTS_NPC [concat \
    [hint [expr {$center - $u_axmid - 0.185}] 0 [expr {$center - $u_axmid + 0.185}] [expr {$y_wl + 0.185}]] \
    [hint [expr {$center + $u_axmid - 0.185}] 0 [expr {$center + $u_axmid + 0.185}] [expr {$y_wl + 0.185}]]]

box values 0um 0um [unit $width] [unit $height]
property FIXED_BBOX [box values]

file mkdir build/layout
cd build/layout
save bitcell
gds write bitcell
quit -noprompt
