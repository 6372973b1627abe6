# ============================================================================
# pad_steer.tcl   steering units and gate window at the pad
# ============================================================================
# Two rows of 30 PMOS units sit in one n-well at the top, one row of 24 NMOS
# units below them, and the gate window right of the NMOS row. Every drain
# stripe runs vertically with its channel stack at the upper end and a tap
# stripe 1.0 um from each long side, as in the kit's ESD diodes.

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

set pitch        3.76
set stripe       1.26
set tap          0.50
set pmos_rows    2
set pmos_units   30
set nmos_units   24

# The stripes are 0.06 and 0.03 um short of the schematic's 12.24 and 28.4 um
# so that the channel neck brings the drawn drain area back to it.
set pmos_stripe  12.18
set nmos_stripe  28.37
set neck         0.25
set ring         0.60

# x of the first tap stripe, y of the lowest stripe bottoms
set pmos_tap0    3.35
set nmos_tap0    3.85
set nmos_y0      11.90
set pmos_y0      50.50
set row_pitch    15.73

# Tops of the PWELL strap and of the cell
set strap        11.0
set top          94.7

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# Single 0.19 um cuts on a 0.48 um grid, which keeps every array at the
# 0.29 um spacing of large via arrays. Magic's 5 nm via border is made up by
# metal painted 0.06 um beyond the cuts. A lone cut in a stack can stretch its
# pads along one axis to the minimum metal area.
proc vias {cuts x1 y1 x2 y2 {step 0.48} {stretch ""}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    set grow_x [expr {$stretch eq "x" ? 0.15 : 0.06}]
    set grow_y [expr {$stretch eq "y" ? 0.15 : 0.06}]
    foreach cut $cuts {
        rect [dict get $metals $cut] [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] \
            [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    set columns [expr {max(1, int(($x2 - $x1 - 0.20) / $step + 1e-6) + 1)}]
    set rows    [expr {max(1, int(($y2 - $y1 - 0.20) / $step + 1e-6) + 1)}]
    set x0 [expr {($x1 + $x2) / 2.0 - (($columns - 1) * $step + 0.20) / 2.0}]
    set y0 [expr {($y1 + $y2) / 2.0 - (($rows - 1) * $step + 0.20) / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * $step}]
            set y [expr {$y0 + $j * $step}]
            foreach cut $cuts { rect $cut $x $y [expr {$x + 0.20}] [expr {$y + 0.20}] }
        }
    }
}

# A column of cuts in a 0.20 um wide strip, at Magic's own 0.22 um spacing
proc via_column {cuts x y1 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach cut $cuts {
        rect [dict get $metals $cut] [expr {$x - 0.16}] [expr {$y1 - 0.06}] \
            [expr {$x + 0.16}] [expr {$y2 + 0.06}]
        rect $cut [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
    }
}

# Contact and its Metal1, with a 0.05 um end cap
proc contact {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc tag {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# Closed ring of one diffusion type, contacted on the sides listed
proc ring_of {diff cont x1 y1 x2 y2 width sides} {
    set inner [list [expr {$x1 + $width}] [expr {$y1 + $width}] [expr {$x2 - $width}] [expr {$y2 - $width}]]
    lassign $inner ix1 iy1 ix2 iy2
    rect $diff $x1 $y1 $x2 $iy1
    rect $diff $x1 $iy2 $x2 $y2
    rect $diff $x1 $y1 $ix1 $y2
    rect $diff $ix2 $y1 $x2 $y2
    set c1 [expr {($width - 0.16) / 2}]
    set c2 [expr {$c1 + 0.16}]
    foreach side $sides {
        switch $side {
            bottom { contact $cont [expr {$ix1 + 0.2}] [expr {$y1 + $c1}] [expr {$ix2 - 0.2}] [expr {$y1 + $c2}]
                     rect m1 $x1 $y1 $x2 $iy1 }
            top    { contact $cont [expr {$ix1 + 0.2}] [expr {$y2 - $c2}] [expr {$ix2 - 0.2}] [expr {$y2 - $c1}]
                     rect m1 $x1 $iy2 $x2 $y2 }
        }
    }
}

# One side of a ring, contacted, with its Metal1, from y1 to y2
proc ring_side {cont x y1 y2 width} {
    set c1 [expr {$x + ($width - 0.16) / 2}]
    contact $cont $c1 [expr {$y1 + 0.2}] [expr {$c1 + 0.16}] [expr {$y2 - 0.2}]
    rect m1 $x $y1 [expr {$x + $width}] $y2
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
file mkdir build/mag build/gds
cd build/mag
cellname create pad_steer
load pad_steer
cellname delete (UNNAMED)

# Drain stripe, its neck and its contacts, Metal1 to Metal3 and the vias to
# the PAD plate. The stripe runs from y0 to z. Metal2 and Metal3 are only as
# wide as the two via columns, to keep their capacitance to the tap stripes
# down.
proc drain {diff cont cx y0 z neck_width} {
    global stripe neck
    set half [expr {$stripe / 2}]
    rect $diff [expr {$cx - $half}] $y0 [expr {$cx + $half}] $z
    rect $diff [expr {$cx - $neck_width / 2}] $z [expr {$cx + $neck_width / 2}] [expr {$z + $neck}]
    foreach dx {-0.28 0.12} {
        contact $cont [expr {$cx + $dx}] [expr {$y0 + 0.15}] [expr {$cx + $dx + 0.16}] [expr {$z - 0.15}]
    }
    rect m1 [expr {$cx - 0.53}] [expr {$y0 + 0.10}] [expr {$cx + 0.53}] [expr {$z - 0.10}]
    rect {m2 m3} [expr {$cx - 0.365}] [expr {$y0 + 0.24}] [expr {$cx + 0.365}] [expr {$z - 0.24}]
    foreach dx {-0.205 0.205} {
        via_column {via1 via2 via3 via4} [expr {$cx + $dx}] [expr {$y0 + 0.30}] [expr {$z - 0.30}]
    }
}

# Tap stripe beside the drains, with Metal1 and the vias to the Metal2 and
# Metal3 stripes that run to the strap
proc tap_stripe {diff cont tx y0 z} {
    global tap
    set half [expr {$tap / 2}]
    rect $diff [expr {$tx - $half}] $y0 [expr {$tx + $half}] $z
    contact $cont [expr {$tx - 0.08}] [expr {$y0 + 0.15}] [expr {$tx + 0.08}] [expr {$z - 0.15}]
    rect m1 [expr {$tx - 0.35}] [expr {$y0 + 0.10}] [expr {$tx + 0.35}] [expr {$z - 0.10}]
    foreach dx {-0.205 0.205} {
        via_column {via1 via2} [expr {$tx + $dx}] [expr {$y0 + 0.30}] [expr {$z - 0.30}]
    }
}

# ----------------------------------------------------------------------------
# PMOS units
# ----------------------------------------------------------------------------
# Stack above each stripe top z: neck, MPP (0.4), pmos_mid, MPS (1.0),
# PSOURCE. Metal1 lines run along the row, follow on MPP's gate and VDD on
# MPS's gate, with gate contacts between the units. pmos_mid and PSOURCE run
# on Metal3 lines over the stack, where the tap stripes drop to Metal2 alone.

set pmos_last_tap [expr {$pmos_tap0 + $pmos_units * $pitch}]
set spine_follow  [expr {$pmos_last_tap + 1.75}]
set spine_mid     [expr {$pmos_last_tap + 2.85}]
set spine_vdd     [expr {$pmos_last_tap + 3.95}]
set pmos_zones {}

# Metal4 verticals from the port straps: left edge and width
set vertical_vdd     124.00
set vertical_source  125.60
set vertical_vss     128.60
set vertical_nsource 130.20
set width_vdd        1.00
set width_source     2.40
set width_vss        1.00
set width_nsource    2.40
set cell_x2          132.60

for {set r 0} {$r < $pmos_rows} {incr r} {
    set y0 [expr {$pmos_y0 + $r * $row_pitch}]
    set z  [expr {$y0 + $pmos_stripe}]
    lappend pmos_zones $z
    for {set i 0} {$i < $pmos_units} {incr i} {
        set cx [expr {$pmos_tap0 + ($i + 0.5) * $pitch}]
        drain pdiff pdc $cx $y0 $z 0.30
        rect pdiff [expr {$cx - 0.15}] [expr {$z + $neck}] [expr {$cx + 0.15}] [expr {$z + 2.55}]
        contact pdc [expr {$cx - 0.08}] [expr {$z + 0.82}] [expr {$cx + 0.08}] [expr {$z + 0.98}]
        contact pdc [expr {$cx - 0.08}] [expr {$z + 2.28}] [expr {$cx + 0.08}] [expr {$z + 2.44}]
        vias {via1 via2} [expr {$cx - 0.10}] [expr {$z + 0.84}] [expr {$cx + 0.10}] [expr {$z + 1.04}] 0.48 x
        vias {via1 via2} [expr {$cx - 0.10}] [expr {$z + 2.30}] [expr {$cx + 0.10}] [expr {$z + 2.50}] 0.48 x
    }
    for {set k 0} {$k <= $pmos_units} {incr k} {
        set tx [expr {$pmos_tap0 + $k * $pitch}]
        tap_stripe nsd nsc $tx $y0 $z
        rect m2 [expr {$tx - 0.95}] [expr {$y0 + 0.10}] [expr {$tx + 0.95}] [expr {$top - 1.0}]
        rect m3 [expr {$tx - 0.95}] [expr {$y0 + 0.10}] [expr {$tx + 0.95}] [expr {$z - 0.10}]
        contact pc [expr {$tx - 0.08}] [expr {$z + 0.37}] [expr {$tx + 0.08}] [expr {$z + 0.53}]
        contact pc [expr {$tx - 0.08}] [expr {$z + 1.57}] [expr {$tx + 0.08}] [expr {$z + 1.73}]
    }

    # gate lines
    set x1 [expr {$pmos_tap0 - 0.30}]
    set x2 [expr {$pmos_last_tap + 0.30}]
    rect poly $x1 [expr {$z + 0.25}] $x2 [expr {$z + 0.65}]
    rect poly $x1 [expr {$z + 1.15}] $x2 [expr {$z + 2.15}]

    # Lines to the spines, pmos_mid on Metal3 clear of the gate straps
    set first_x [expr {$pmos_tap0 + $pitch / 2}]
    rect m1 $x1 [expr {$z + 0.30}] [expr {$spine_follow + 0.25}] [expr {$z + 0.58}]
    rect m3 [expr {$first_x - 0.25}] [expr {$z + 0.84}] [expr {$spine_mid + 0.16}] [expr {$z + 1.04}]
    rect m1 $x1 [expr {$z + 1.30}] [expr {$spine_vdd + 0.25}]    [expr {$z + 2.00}]
    rect m1 $x1 [expr {$z + 2.24}] [expr {$pmos_last_tap + 0.30}] [expr {$z + 2.56}]
    rect m3 $x1 [expr {$z + 2.10}] [expr {$vertical_source + $width_source}] [expr {$z + 3.40}]
    rect m3 $vertical_source [expr {$z + 0.40}] [expr {$vertical_source + $width_source}] [expr {$z + 3.40}]
    vias via3 [expr {$vertical_source + 0.15}] [expr {$z + 0.50}] [expr {$vertical_source + $width_source - 0.15}] [expr {$z + 3.30}]
    rect via1 [expr {$spine_follow - 0.10}] [expr {$z + 0.35}] [expr {$spine_follow + 0.10}] [expr {$z + 0.55}]
    vias via2 [expr {$spine_mid - 0.10}]    [expr {$z + 0.84}] [expr {$spine_mid + 0.10}]    [expr {$z + 1.04}]
    rect via1 [expr {$spine_vdd - 0.10}]    [expr {$z + 1.40}] [expr {$spine_vdd + 0.10}]    [expr {$z + 1.90}]
}

set pmos_bottom [lindex $pmos_zones 0]
set pmos_zone_top [expr {[lindex $pmos_zones end] + 2.55}]

# Spines on Metal2. follow runs on down to the gate window.
rect m2 [expr {$spine_follow - 0.25}] 32.40 [expr {$spine_follow + 0.25}] [expr {[lindex $pmos_zones end] + 0.65}]
rect m2 [expr {$spine_mid - 0.25}]    [expr {$pmos_bottom + 0.75}] [expr {$spine_mid + 0.25}]    [expr {[lindex $pmos_zones end] + 1.12}]
rect m2 [expr {$spine_vdd - 0.25}]    55.00 [expr {$spine_vdd + 0.25}]    [expr {[lindex $pmos_zones end] + 2.00}]

# ----------------------------------------------------------------------------
# Gate window PMOS beside the PMOS units (same n-well)
# ----------------------------------------------------------------------------
# MFP and MFQ share one strip from PAD (bottom) to follow (top), and MFD is
# a 2 um strip from VDD (bottom) to follow (top).

set fx 123.00
set fy 52.00
rect pdiff [expr {$fx - 0.15}] $fy [expr {$fx + 0.15}] [expr {$fy + 1.86}]
contact pdc [expr {$fx - 0.08}] [expr {$fy + 0.07}] [expr {$fx + 0.08}] [expr {$fy + 0.23}]
contact pdc [expr {$fx - 0.08}] [expr {$fy + 0.85}] [expr {$fx + 0.08}] [expr {$fy + 1.01}]
contact pdc [expr {$fx - 0.08}] [expr {$fy + 1.63}] [expr {$fx + 0.08}] [expr {$fy + 1.79}]
rect poly [expr {$fx - 0.33}] [expr {$fy + 0.34}] [expr {$fx + 0.68}] [expr {$fy + 0.74}]
rect poly [expr {$fx - 0.68}] [expr {$fy + 1.12}] [expr {$fx + 0.33}] [expr {$fy + 1.52}]
contact pc [expr {$fx + 0.45}] [expr {$fy + 0.46}] [expr {$fx + 0.61}] [expr {$fy + 0.62}]
contact pc [expr {$fx - 0.61}] [expr {$fy + 1.24}] [expr {$fx - 0.45}] [expr {$fy + 1.40}]

# MFP gate to follow_mid, MFQ gate to follow
rect m1 [expr {$fx + 0.40}] [expr {$fy + 0.41}] [expr {$fx + 0.66}] [expr {$fy + 1.06}]
rect m1 [expr {$fx - 0.13}] [expr {$fy + 0.80}] [expr {$fx + 0.66}] [expr {$fy + 1.06}]
rect m1 [expr {$fx - 0.66}] [expr {$fy + 1.19}] [expr {$fx - 0.40}] [expr {$fy + 1.84}]
rect m1 [expr {$fx - 0.66}] [expr {$fy + 1.58}] [expr {$fx + 0.13}] [expr {$fy + 1.84}]

# MFD
set dx 126.00
rect pdiff [expr {$dx - 1.0}] $fy [expr {$dx + 1.0}] [expr {$fy + 0.98}]
contact pdc [expr {$dx - 0.90}] [expr {$fy + 0.07}] [expr {$dx + 0.90}] [expr {$fy + 0.23}]
contact pdc [expr {$dx - 0.90}] [expr {$fy + 0.75}] [expr {$dx + 0.90}] [expr {$fy + 0.91}]
rect poly [expr {$dx - 1.18}] [expr {$fy + 0.34}] [expr {$dx + 1.50}] [expr {$fy + 0.64}]
rect poly [expr {$dx + 1.18}] [expr {$fy + 0.34}] [expr {$dx + 1.50}] [expr {$fy + 0.64}]
contact pc [expr {$dx + 1.26}] [expr {$fy + 0.41}] [expr {$dx + 1.42}] [expr {$fy + 0.57}]
rect m1 [expr {$dx + 1.21}] [expr {$fy + 0.02}] [expr {$dx + 1.47}] [expr {$fy + 0.62}]
rect m1 [expr {$dx - 0.95}] [expr {$fy + 0.02}] [expr {$dx + 1.47}] [expr {$fy + 0.28}]

# follow of MFQ and MFD to the follow spine on Metal2
vias via1 [expr {$fx - 0.10}] [expr {$fy + 1.61}] [expr {$fx + 0.10}] [expr {$fy + 1.81}]
vias via1 [expr {$dx - 0.10}] [expr {$fy + 0.73}] [expr {$dx + 0.10}] [expr {$fy + 0.93}]
rect m2 [expr {$spine_follow - 0.25}] [expr {$fy + 1.55}] [expr {$fx + 0.16}] [expr {$fy + 1.87}]
rect m2 [expr {$fx - 0.16}] [expr {$fy + 0.67}] [expr {$dx + 0.16}] [expr {$fy + 0.99}]
rect m2 [expr {$fx - 0.16}] [expr {$fy + 0.67}] [expr {$fx + 0.16}] [expr {$fy + 1.87}]

# MFP source up to the PAD plate
vias {via1 via2 via3} [expr {$fx - 0.10}] [expr {$fy + 0.05}] [expr {$fx + 0.10}] [expr {$fy + 0.25}] 0.48 y

# VDD of MFD to the VDD line on Metal3
vias {via1 via2} [expr {$dx + 0.60}] [expr {$fy + 0.05}] [expr {$dx + 0.80}] [expr {$fy + 0.25}] 0.48 y
rect m3 [expr {$dx + 0.54}] [expr {$fy - 0.01}] [expr {$dx + 0.86}] 55.30

# VDD spine to its Metal4 vertical
vias via2 [expr {$spine_vdd - 0.10}] 55.05 [expr {$spine_vdd + 0.10}] 55.25
rect m3 [expr {$spine_vdd - 0.16}] 54.99 [expr {$dx + 0.86}] 55.31
vias via3 [expr {$vertical_vdd + 0.40}] 55.05 [expr {$vertical_vdd + 0.60}] 55.25

# ----------------------------------------------------------------------------
# PMOS n-well, N+ guard ring and P+ ring
# ----------------------------------------------------------------------------

set nw_x1 1.20
set nw_x2 [expr {$dx + 3.10}]
set nw_y1 [expr {$pmos_y0 - 2.30}]
set nw_y2 [expr {$pmos_zone_top + 2.60}]
rect nwell $nw_x1 $nw_y1 $nw_x2 $nw_y2
set guard_y1 [expr {$nw_y1 + 0.30}]
set guard_y2 [expr {$nw_y2 - 0.30}]
set guard_x1 [expr {$nw_x1 + 0.30}]
set guard_x2 [expr {$nw_x2 - 0.30}]
ring_of nsd nsc $guard_x1 $guard_y1 $guard_x2 $guard_y2 $ring {bottom top}
ring_side nsc $guard_x1 $guard_y1 $guard_y2 $ring
ring_side nsc [expr {$guard_x2 - $ring}] $guard_y1 $guard_y2 $ring

# The P+ ring's top side lies in a slot of the NWELL strap's Metal1
set outer_x1 [expr {$nw_x1 - 1.20}]
set outer_x2 [expr {$nw_x2 + 1.20}]
set outer_y1 [expr {$nw_y1 - 1.20}]
set outer_y2 [expr {$nw_y2 + 1.20}]
ring_of psd psc $outer_x1 $outer_y1 $outer_x2 $outer_y2 $ring {bottom top}
ring_side psc $outer_x1 $outer_y1 $outer_y2 $ring
ring_side psc [expr {$outer_x2 - $ring}] $outer_y1 $outer_y2 $ring

# ----------------------------------------------------------------------------
# NWELL strap on Metal1 to Metal3 at the top
# ----------------------------------------------------------------------------

set strap_y1 [expr {$pmos_zone_top + 1.45}]
rect {m2 m3} 0.0 $strap_y1 $cell_x2 $top
rect m1 [expr {$outer_x1 + 1.20}] $strap_y1 [expr {$outer_x2 - 1.20}] $nw_y2
rect m1 0.0 [expr {$outer_y2 + 0.60}] $cell_x2 $top
vias {via1 via2} 2.0 [expr {$guard_y2 - 0.50}] [expr {$outer_x2 - 2.0}] [expr {$guard_y2 - 0.10}] 1.00
vias {via1 via2} 1.0 [expr {$outer_y2 + 1.0}] [expr {$outer_x2 - 1.0}] [expr {$top - 1.0}] 1.00

# ----------------------------------------------------------------------------
# NMOS units
# ----------------------------------------------------------------------------
# Stack above each stripe top z: neck, MNU (0.5), nmos_upper, MNM (0.15),
# nmos_lower, MNL (0.15), NSOURCE. The 0.15 um channel widens to 0.30 um
# pads for the contacts, 0.07 um clear of each gate.

set nz [expr {$nmos_y0 + $nmos_stripe}]
set nmos_last_tap [expr {$nmos_tap0 + $nmos_units * $pitch}]
for {set i 0} {$i < $nmos_units} {incr i} {
    set cx [expr {$nmos_tap0 + ($i + 0.5) * $pitch}]
    drain ndiff ndc $cx $nmos_y0 $nz 0.15
    rect ndiff [expr {$cx - 0.075}] [expr {$nz + $neck}] [expr {$cx + 0.075}] [expr {$nz + 2.00}]
    foreach {pad_y1 pad_y2 contact_y} {0.82 1.12 0.89 1.41 1.71 1.48 2.00 2.30 2.07} {
        rect ndiff [expr {$cx - 0.15}] [expr {$nz + $pad_y1}] [expr {$cx + 0.15}] [expr {$nz + $pad_y2}]
        contact ndc [expr {$cx - 0.08}] [expr {$nz + $contact_y}] [expr {$cx + 0.08}] [expr {$nz + $contact_y + 0.16}]
    }
    vias via1 [expr {$cx - 0.10}] [expr {$nz + 0.87}] [expr {$cx + 0.10}] [expr {$nz + 1.07}]
    vias via2 [expr {$cx - 0.10}] [expr {$nz + 0.87}] [expr {$cx + 0.10}] [expr {$nz + 1.07}] 0.48 x
    vias via1 [expr {$cx - 0.10}] [expr {$nz + 1.46}] [expr {$cx + 0.10}] [expr {$nz + 1.66}]
    vias via1 [expr {$cx - 0.10}] [expr {$nz + 2.08}] [expr {$cx + 0.10}] [expr {$nz + 2.28}] 0.48 x
    rect m2 [expr {$cx - 0.16}] [expr {$nz + 2.02}] [expr {$cx + 0.16}] [expr {$nz + 3.71}]
    vias via2 [expr {$cx - 0.10}] [expr {$nz + 3.45}] [expr {$cx + 0.10}] [expr {$nz + 3.65}]
}
for {set k 0} {$k <= $nmos_units} {incr k} {
    set tx [expr {$nmos_tap0 + $k * $pitch}]
    tap_stripe psd psc $tx [expr {$nmos_y0 - 1.30}] $nz
    rect {m2 m3} [expr {$tx - 0.95}] 6.0 [expr {$tx + 0.95}] [expr {$nz - 0.10}]
}

set x1 [expr {$nmos_tap0 - 0.30}]
set last_unit [expr {$nmos_last_tap - $pitch / 2}]
rect poly $x1 [expr {$nz + 0.25}] [expr {$nmos_last_tap + 1.40}] [expr {$nz + 0.75}]
rect poly $x1 [expr {$nz + 1.19}] [expr {$nmos_last_tap + 2.40}] [expr {$nz + 1.34}]
rect poly $x1 [expr {$nz + 1.78}] [expr {$nmos_last_tap + 3.40}] [expr {$nz + 1.93}]

# Middle-node straps at minimum width over the units only, nmos_upper on
# Metal3 under the PAD plate and nmos_lower on Metal2. NSOURCE rises on
# Metal2 to a Metal3 line over the guard ring, so that no source line runs
# beside them. Capacitance from nmos_upper to the nets near VSS holds it
# back on the edge of a positive zap, which adds to MNU's drain-source
# voltage.
set first_unit [expr {$nmos_tap0 + $pitch / 2}]
rect m3 [expr {$first_unit - 0.16}] [expr {$nz + 0.87}] [expr {$last_unit + 0.16}] [expr {$nz + 1.07}]
rect m2 [expr {$first_unit - 0.16}] [expr {$nz + 1.46}] [expr {$last_unit + 0.16}] [expr {$nz + 1.66}]

# Gate contacts beyond the last tap, each to its Metal3 line
set gate_x [list [expr {$nmos_last_tap + 1.10}] [expr {$nmos_last_tap + 2.10}] [expr {$nmos_last_tap + 3.10}]]
lassign $gate_x gx_vdd gx_slow gx_vss
contact pc [expr {$gx_vdd - 0.08}] [expr {$nz + 0.42}] [expr {$gx_vdd + 0.08}] [expr {$nz + 0.58}]
rect poly [expr {$gx_slow - 0.15}] [expr {$nz + 1.115}] [expr {$gx_slow + 0.15}] [expr {$nz + 1.415}]
contact pc [expr {$gx_slow - 0.08}] [expr {$nz + 1.185}] [expr {$gx_slow + 0.08}] [expr {$nz + 1.345}]
rect poly [expr {$gx_vss - 0.15}] [expr {$nz + 1.705}] [expr {$gx_vss + 0.15}] [expr {$nz + 2.005}]
contact pc [expr {$gx_vss - 0.08}] [expr {$nz + 1.775}] [expr {$gx_vss + 0.08}] [expr {$nz + 1.935}]

# Metal3 lines from the gates to the gate window and the verticals
set line_vdd   [list [expr {$nz + 0.35}] [expr {$nz + 0.65}]]
set line_slow  [list [expr {$nz + 1.12}] [expr {$nz + 1.42}]]
set line_vss   [list [expr {$nz + 1.71}] [expr {$nz + 2.00}]]
set line_nsrc  [list [expr {$nz + 3.35}] [expr {$nz + 4.80}]]
foreach {gx line} [list $gx_vdd $line_vdd $gx_slow $line_slow $gx_vss $line_vss] {
    lassign $line ly1 ly2
    set cy [expr {($ly1 + $ly2) / 2}]
    rect m1 [expr {$gx - 0.13}] [expr {$cy - 0.15}] [expr {$gx + 0.13}] [expr {$cy + 0.15}]
    vias {via1 via2} [expr {$gx - 0.10}] [expr {$cy - 0.10}] [expr {$gx + 0.10}] [expr {$cy + 0.10}] 0.48 x
}

set gate_end 121.80
rect m3 [expr {$gx_vdd - 0.16}]     [lindex $line_vdd 0]  [expr {$vertical_vdd + $width_vdd}]     [lindex $line_vdd 1]
rect m3 [expr {$gx_slow - 0.16}]    [lindex $line_slow 0] $gate_end                       [lindex $line_slow 1]
rect m3 [expr {$gx_vss - 0.16}]     [lindex $line_vss 0]  [expr {$vertical_vss + $width_vss}]     [lindex $line_vss 1]
rect m3 [expr {$first_unit - 0.25}] [lindex $line_nsrc 0] [expr {$vertical_nsource + $width_nsource}] [lindex $line_nsrc 1]
rect m3 [expr {$last_unit + 0.30}] [lindex $line_nsrc 0] [expr {$vertical_nsource + $width_nsource}] [expr {$nz + 5.50}]
foreach {x width line} [list $vertical_vdd $width_vdd $line_vdd $vertical_vss $width_vss $line_vss] {
    lassign $line ly1 ly2
    vias via3 [expr {$x + $width / 2 - 0.10}] [expr {($ly1 + $ly2) / 2 - 0.10}] [expr {$x + $width / 2 + 0.10}] [expr {($ly1 + $ly2) / 2 + 0.10}]
}
vias via3 [expr {$vertical_nsource + 0.15}] [expr {[lindex $line_nsrc 0] + 0.10}] [expr {$vertical_nsource + $width_nsource - 0.15}] [expr {$nz + 5.40}]

# ----------------------------------------------------------------------------
# NMOS P+ guard ring, N+ ring on VDD and PWELL strap
# ----------------------------------------------------------------------------

set pg_x1 [expr {$nmos_tap0 - 1.85}]
set pg_x2 [expr {$gx_vss + 1.00}]
set pg_y1 [expr {$nmos_y0 - 1.90}]
set pg_y2 [expr {$nz + 3.90}]
ring_of psd psc $pg_x1 $pg_y1 [expr {$pg_x2 + $ring}] $pg_y2 $ring {bottom top}
ring_side psc $pg_x1 $pg_y1 $pg_y2 $ring
ring_side psc $pg_x2 $pg_y1 $pg_y2 $ring

# The N+ ring's bottom side lies in a slot of the PWELL strap's Metal1
set vr_x1 [expr {$pg_x1 - 1.60}]
set vr_x2 [expr {$pg_x2 + $ring + 1.60}]
set vr_y1 [expr {$pg_y1 - 1.60}]
set vr_y2 [expr {$pg_y2 + 1.60}]
set well_in [expr {$ring + 0.40}]
foreach {x1 y1 x2 y2} [list \
        [expr {$vr_x1 - 0.40}] [expr {$vr_y1 - 0.40}] [expr {$vr_x2 + 0.40}] [expr {$vr_y1 + $well_in}] \
        [expr {$vr_x1 - 0.40}] [expr {$vr_y2 - $well_in}] [expr {$vr_x2 + 0.40}] [expr {$vr_y2 + 0.40}] \
        [expr {$vr_x1 - 0.40}] [expr {$vr_y1 - 0.40}] [expr {$vr_x1 + $well_in}] [expr {$vr_y2 + 0.40}] \
        [expr {$vr_x2 - $well_in}] [expr {$vr_y1 - 0.40}] [expr {$vr_x2 + 0.40}] [expr {$vr_y2 + 0.40}]] {
    rect nwell $x1 $y1 $x2 $y2
}
ring_of nsd nsc $vr_x1 $vr_y1 $vr_x2 $vr_y2 $ring {bottom top}
ring_side nsc $vr_x1 $vr_y1 $vr_y2 $ring
ring_side nsc [expr {$vr_x2 - $ring}] $vr_y1 $vr_y2 $ring
vias {via1 via2} [expr {$vr_x2 - 0.40}] [expr {[lindex $line_vdd 0] + 0.05}] [expr {$vr_x2 - 0.20}] [expr {[lindex $line_vdd 1] - 0.05}] 0.48 x

# PWELL strap at the bottom
set strap_y0 -1.20
rect {m2 m3} 0.0 $strap_y0 $cell_x2 $strap
rect m1 0.0 $strap_y0 $cell_x2 [expr {$vr_y1 - 0.60}]
rect m1 [expr {$vr_x1 + 1.20}] [expr {$vr_y1 + 1.20}] [expr {$vr_x2 - 1.20}] $strap
vias {via1 via2} 1.0 [expr {$strap_y0 + 1.0}] [expr {$outer_x2 - 1.0}] [expr {$vr_y1 - 1.20}] 1.00
vias {via1 via2} 2.0 [expr {$vr_y1 + 1.40}] [expr {$vr_x2 - 2.0}] [expr {$strap - 0.2}] 1.00

# Substrate ties from the PMOS P+ ring down to the NMOS guard ring, over the
# N+ ring on VDD. They sit over tap stripes, clear of the NSOURCE risers.
foreach k {2 7 13 18 23} {
    set x [expr {$nmos_tap0 + $k * $pitch - 0.50}]
    rect m2 $x [expr {$pg_y2 - 0.50}] [expr {$x + 1.0}] [expr {$outer_y1 + 0.50}]
    vias via1 [expr {$x + 0.20}] [expr {$pg_y2 - 0.45}] [expr {$x + 0.80}] [expr {$pg_y2 - 0.15}]
    vias via1 [expr {$x + 0.20}] [expr {$outer_y1 + 0.15}] [expr {$x + 0.80}] [expr {$outer_y1 + 0.45}]
}

# ----------------------------------------------------------------------------
# Gate window NMOS and resistors right of the NMOS units
# ----------------------------------------------------------------------------

# RF as 6 rppd segments of 19 um in series, PAD at the first top head and
# follow at the last
set rf_x0 102.00
set rf_y  13.00
for {set k 0} {$k < 6} {incr k} {
    box values [expr {$rf_x0 + 2.0 * $k}] $rf_y [expr {$rf_x0 + 2.0 * $k}] $rf_y
    magic::gencell sg13g2::rppd RF$k w 1 l 19 bar 0 guard 0
}
foreach {k end} {0 bottom 1 top 2 bottom 3 top 4 bottom} {
    set x1 [expr {$rf_x0 + 2.0 * $k + 0.02}]
    set x2 [expr {$rf_x0 + 2.0 * ($k + 1) + 0.98}]
    if {$end eq "bottom"} {
        rect m1 $x1 [expr {$rf_y + 0.045}] $x2 [expr {$rf_y + 0.335}]
    } else {
        rect m1 $x1 [expr {$rf_y + 19.525}] $x2 [expr {$rf_y + 19.815}]
    }
}
set head_y1 [expr {$rf_y + 19.52}]
set head_y2 [expr {$rf_y + 19.82}]
vias {via2 via3} [expr {$rf_x0 + 0.40}] [expr {$head_y1 + 0.05}] [expr {$rf_x0 + 0.60}] [expr {$head_y1 + 0.25}] 0.48 x
set rf_last [expr {$rf_x0 + 10.0}]
rect m2 [expr {$rf_last + 0.07}] [expr {$head_y1 - 0.03}] [expr {$spine_follow + 0.25}] [expr {$head_y2 + 0.03}]

# RVS, rhigh, vdd_slow at the top head and VDD at the bottom head
set rvs_x 120.00
box values $rvs_x $rf_y $rvs_x $rf_y
magic::gencell sg13g2::rhigh RVS w 0.5 l 18 bar 0 guard 0
rect m2 [expr {$rvs_x + 0.07}] [expr {$rf_y + 12.00}] [expr {$rvs_x + 0.43}] [lindex $line_slow 1]
vias via2 [expr {$rvs_x + 0.15}] [expr {[lindex $line_slow 0] + 0.05}] [expr {$rvs_x + 0.35}] [expr {[lindex $line_slow 0] + 0.25}]
vias {via2 via3} [expr {$rvs_x + 0.15}] [expr {$rf_y + 0.09}] [expr {$rvs_x + 0.35}] [expr {$rf_y + 0.29}] 0.48 x
rect m4 [expr {$rvs_x + 0.09}] [expr {$rf_y - 0.03}] [expr {$vertical_vdd + $width_vdd}] [expr {$rf_y + 0.41}]

# CVS over RF, its Metal5 plate down to the VSS strap and its top plate on
# TopMetal1 across to a via stack on the vdd_slow line of RVS
set cvs_x 103.00
set cvs_y 20.00
box values $cvs_x $cvs_y $cvs_x $cvs_y
magic::gencell sg13g2::cap_cmim CVS w 8.2 l 8.2 wmax 0 lmax 0
set cvs_cy [expr {$cvs_y + 4.70}]
rect m5 $cvs_x 10.00 [expr {$cvs_x + 2.0}] [expr {$cvs_y + 0.5}]
rect m6 [expr {$cvs_x + 3.70}] [expr {$cvs_cy - 1.0}] 122.90 [expr {$cvs_cy + 1.0}]
rect {m4 m5} 120.90 [expr {$cvs_cy - 0.80}] 122.70 [expr {$cvs_cy + 0.80}]
rect via5 121.30 [expr {$cvs_cy - 0.50}] 122.30 [expr {$cvs_cy + 0.50}]
vias {via2 via3 via4} 121.30 [expr {$cvs_cy - 0.50}] 122.30 [expr {$cvs_cy + 0.50}]
rect m2 [expr {$rvs_x + 0.07}] [expr {$cvs_cy - 0.36}] 122.26 [expr {$cvs_cy + 0.36}]
rect m2 [expr {$rvs_x + 0.07}] [expr {$cvs_cy - 0.36}] [expr {$rvs_x + 0.43}] [expr {$rf_y + 18.86}]

# MFU, MFM and MFL on one horizontal strip: follow, MFU, follow_upper, MFM,
# follow_lower, MFL, VSS. Gates rise to contacts and Metal2 stubs to the
# Metal3 lines.
set sy 36.00
set sx 108.00
rect ndiff $sx $sy [expr {$sx + 2.24}] [expr {$sy + 0.60}]
foreach {gx1 gx2} {0.34 0.84 1.22 1.37 1.75 1.90} {
    rect poly [expr {$sx + $gx1}] [expr {$sy - 0.18}] [expr {$sx + $gx2}] [expr {$sy + 1.20}]
}
foreach cx {0.15 1.03 1.56 2.09} {
    contact ndc [expr {$sx + $cx - 0.08}] [expr {$sy + 0.07}] [expr {$sx + $cx + 0.08}] [expr {$sy + 0.53}]
}
foreach cx {1.03 1.56} {
    rect m1 [expr {$sx + $cx - 0.12}] [expr {$sy + 0.02}] [expr {$sx + $cx + 0.12}] [expr {$sy + 0.58}]
}
set gate_y [expr {$sy + 1.35}]
foreach {cx line} [list 0.59 $line_vdd 1.295 $line_slow 1.825 $line_vss] {
    set x [expr {$sx + $cx}]
    rect poly [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
    contact pc [expr {$x - 0.08}] [expr {$gate_y - 0.08}] [expr {$x + 0.08}] [expr {$gate_y + 0.08}]
    vias via1 [expr {$x - 0.10}] [expr {$gate_y - 0.10}] [expr {$x + 0.10}] [expr {$gate_y + 0.10}]
    lassign $line ly1 ly2
    rect m2 [expr {$x - 0.16}] [expr {$gate_y - 0.16}] [expr {$x + 0.16}] $ly2
    vias via2 [expr {$x - 0.10}] [expr {$ly2 - 0.25}] [expr {$x + 0.10}] [expr {$ly2 - 0.05}]
}

# MFL gate and source both on VSS
rect m1 [expr {$sx + 1.665}] [expr {$gate_y - 0.16}] [expr {$sx + 2.24}] [expr {$gate_y + 0.16}]
rect m1 [expr {$sx + 2.00}] [expr {$sy + 0.02}] [expr {$sx + 2.24}] [expr {$gate_y + 0.16}]

# follow of MFU and MFN to the follow spine on Metal2
set follow_y 35.60
rect m1 [expr {$sx + 0.07}] [expr {$follow_y - 0.16}] [expr {$sx + 0.23}] [expr {$sy + 0.58}]
vias via1 [expr {$sx + 0.05}] [expr {$follow_y - 0.10}] [expr {$sx + 0.25}] [expr {$follow_y + 0.10}]
rect m2 104.80 [expr {$follow_y - 0.16}] [expr {$spine_follow + 0.25}] [expr {$follow_y + 0.16}]

# MFN, follow (right) diode-connected to PAD (left)
set nx 105.00
set ny 36.15
rect ndiff $nx $ny [expr {$nx + 0.81}] [expr {$ny + 0.30}]
rect poly [expr {$nx + 0.34}] [expr {$ny - 0.18}] [expr {$nx + 0.47}] [expr {$ny + 1.20}]
rect poly [expr {$nx + 0.255}] [expr {$ny + 1.05}] [expr {$nx + 0.555}] [expr {$ny + 1.35}]
contact pc [expr {$nx + 0.325}] [expr {$ny + 1.12}] [expr {$nx + 0.485}] [expr {$ny + 1.28}]
contact ndc [expr {$nx + 0.07}] [expr {$ny + 0.07}] [expr {$nx + 0.23}] [expr {$ny + 0.23}]
contact ndc [expr {$nx + 0.58}] [expr {$ny + 0.07}] [expr {$nx + 0.74}] [expr {$ny + 0.23}]
rect m1 [expr {$nx + 0.325}] [expr {$ny + 1.07}] [expr {$nx + 0.74}] [expr {$ny + 1.33}]
rect m1 [expr {$nx + 0.58}] $follow_y [expr {$nx + 0.74}] [expr {$ny + 1.33}]
vias via1 [expr {$nx + 0.56}] [expr {$follow_y - 0.10}] [expr {$nx + 0.76}] [expr {$follow_y + 0.10}]
vias {via1 via2 via3} [expr {$nx + 0.05}] [expr {$ny + 0.05}] [expr {$nx + 0.25}] [expr {$ny + 0.25}] 0.48 y

# ----------------------------------------------------------------------------
# PAD plate on Metal4 and Metal5
# ----------------------------------------------------------------------------

set nmos_edge [expr {$vr_x2 + 0.40}]
rect {m4 m5} 0.0 [expr {$nmos_y0 + 0.10}] $nmos_edge $top
rect {m4 m5} 0.0 [expr {$outer_y1}] 123.40 $top
rect m4 $nmos_edge 31.90 [expr {$nx + 0.60}] [expr {$ny + 0.80}]

# Slots over every sixth tap stripe keep the plate within the 30 um that
# needs no slit layer
foreach {tap0 units y1 y2} [list $nmos_tap0 $nmos_units [expr {$nmos_y0 + 0.60}] [expr {$nz - 0.60}] \
        $pmos_tap0 $pmos_units [expr {$pmos_y0 + 0.40}] [expr {$top - 2.0}]] {
    for {set k 6} {$k <= $units} {incr k 6} {
        set tx [expr {$tap0 + $k * $pitch}]
        box values [expr {$tx - 0.50}] $y1 [expr {$tx + 0.50}] $y2
        erase m4
        erase m5
    }
}

# ----------------------------------------------------------------------------
# Port straps on Metal5 and Metal4 verticals
# ----------------------------------------------------------------------------

set straps [list VDD 0.80 2.90 PSOURCE 3.50 5.60 NSOURCE 6.20 8.30 VSS 8.90 11.00]
rect m4 $vertical_vdd     0.80 [expr {$vertical_vdd + $width_vdd}]     55.31
rect m4 $vertical_source  3.50 [expr {$vertical_source + $width_source}]  [expr {[lindex $pmos_zones end] + 3.40}]
rect m4 $vertical_nsource 6.20 [expr {$vertical_nsource + $width_nsource}] [expr {$nz + 5.50}]
rect m4 $vertical_vss     8.90 [expr {$vertical_vss + $width_vss}]     [lindex $line_vss 1]
foreach {name y1 y2} $straps {
    rect m5 0.0 $y1 $cell_x2 $y2
}
foreach {x width y1 y2} [list $vertical_vdd $width_vdd 0.80 2.90 $vertical_source $width_source 3.50 5.60 \
        $vertical_nsource $width_nsource 6.20 8.30 $vertical_vss $width_vss 8.90 11.00] {
    vias via4 [expr {$x + 0.15}] [expr {$y1 + 0.15}] [expr {$x + $width - 0.15}] [expr {$y2 - 0.15}]
}

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

pin PAD     m5 50.0 [expr {$top - 1.0}] 60.0 $top 1
pin VDD     m5 1.0 0.80 3.0 2.90 2
pin VSS     m5 1.0 8.90 3.0 11.00 3
pin NWELL   m3 1.0 [expr {$top - 3.0}] 3.0 [expr {$top - 1.0}] 4
pin PWELL   m3 1.0 2.0 3.0 4.0 5
pin PSOURCE m5 1.0 3.50 3.0 5.60 6
pin NSOURCE m5 1.0 6.20 3.0 8.30 7

tag pmos_mid     m2 [expr {$spine_mid - 0.25}] 70.0 [expr {$spine_mid + 0.25}] 70.5
tag follow       m2 [expr {$spine_follow - 0.25}] 45.0 [expr {$spine_follow + 0.25}] 45.5
tag follow_mid   m1 [expr {$fx + 0.40}] [expr {$fy + 0.80}] [expr {$fx + 0.66}] [expr {$fy + 1.06}]
tag nmos_upper   m3 10.0 [expr {$nz + 0.87}] 10.5 [expr {$nz + 1.07}]
tag nmos_lower   m2 10.0 [expr {$nz + 1.46}] 10.5 [expr {$nz + 1.66}]
tag vdd_slow     m3 110.0 [lindex $line_slow 0] 110.5 [lindex $line_slow 1]
tag follow_upper m1 [expr {$sx + 0.95}] [expr {$sy + 0.07}] [expr {$sx + 1.11}] [expr {$sy + 0.53}]
tag follow_lower m1 [expr {$sx + 1.48}] [expr {$sy + 0.07}] [expr {$sx + 1.64}] [expr {$sy + 0.53}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "pad_steer: [box width] x [box height] um"
writeall force
gds write ../gds/pad_steer.gds
quit -noprompt
