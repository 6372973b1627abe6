# ============================================================================
# pad_secondary.tcl   isolation resistor and secondary clamp behind the pad
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# Magic cuts vias with a 5 nm border, so the metals around a via are grown
# here to give the 50 nm end cap that the rules ask for.
proc via {cuts x1 y1 x2 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach cut $cuts {
        rect [dict get $metals $cut] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    foreach cut $cuts { rect $cut $x1 $y1 $x2 $y2 }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc place {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
}

# A bare rhigh segment centred on (cx, cy). The generator's guard ring would
# fall under the nSD that the GDS step adds, and the cell ring taps the
# substrate instead.
proc segment {name length cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l $length bar 0 guard 0
    place $name $cx $cy
}

# A transistor with its own ring and one gate row on top. Without the bottom
# row the generator leaves the ring inside the 0.3 um pSD rules, so
# set_y_to_guard moves it out.
proc mos {name type w l cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        guard 1 botc 0 set_y_to_guard 0.4
    place $name $cx $cy
}

# Series segments at one pitch, joined alternately at the bottom and the top
# heads. The joints are drawn on Metal2 as well, since the generator's Metal2
# pad on a head is under the minimum area. The first segment's free end is
# at the bottom when first is "bottom".
proc chain {prefix count length x0 pitch cy first} {
    set head [expr {$length / 2.0 + 0.095}]
    for {set k 0} {$k < $count} {incr k} {
        segment $prefix$k $length [expr {$x0 + $k * $pitch}] $cy
    }
    set side [expr {$first eq "bottom" ? 1 : -1}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$cy + $side * $head}]
        set x [expr {$x0 + $k * $pitch}]
        set y1 [expr {$side > 0 ? $y : $y - 0.29}]
        rect m1 [expr {$x - 0.23}] $y1 [expr {$x + $pitch + 0.23}] [expr {$y1 + 0.29}]
        rect m2 [expr {$x - 0.18}] [expr {$y1 - 0.04}] [expr {$x + $pitch + 0.18}] [expr {$y1 + 0.33}]
        set side [expr {-$side}]
    }
}

drc off
file mkdir build/mag build/gds
cd build/mag
cellname create pad_secondary
load pad_secondary
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# RTS and RSG are 18 um segments in one array, then RISO, then a column with
# MSEC, MSGD and MDET. CTS lies over RTS and CSG over the column. At a pitch
# of 0.8 um the implant, SalBlock and EXTBlock shapes of neighbouring
# segments overlap, which keeps them clear of their spacing rules.

set width     23.6
set height    24.2
set ring      0.6
set length    18.0
set pitch     0.8
set row_y     12.03
set column_x  20.6

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# RTS (144 um) starts and ends on its top heads, RSG (108 um) on its bottom
# heads.

chain RTS 8 $length  2.0 $pitch $row_y top
chain RSG 6 $length  9.2 $pitch $row_y bottom

box values 0 0 0 0
magic::gencell sg13g2::rppd RISO w 2 l 16 bar 0 guard 0
place RISO 16.0 $row_y

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
#      name  type  w    l     cx         cy

mos    MSEC  nmos  2.4  0.13  $column_x   3.2
mos    MSGD  nmos  2    0.13  $column_x   8.4
mos    MDET  pmos  4    0.2   $column_x  14.15

# Sources onto their rings, MSGD's gate onto its ring. The unused Metal2
# pad of that gate is grown to the minimum area. MDET's ring is the N+ tap
# of its well and lies on CORE with its source.
rect m1                           20.725  2.2  21.445  4.0
rect m1                           20.725  7.6  21.445  9.0
rect m1                           20.385  9.42 20.815 10.155
rect m2                           20.5    9.38 20.7   10.2
rect m1                           20.76  12.65 21.48  15.45

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CTS w 8 l 8 wmax 0 lmax 0
place CTS 5.2 17.0
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CSG w 4 l 4 wmax 0 lmax 0
place CSG 18.5 17.0

# ----------------------------------------------------------------------------
# Guard ring on VSS
# ----------------------------------------------------------------------------

set inner_x [expr {$width - $ring}]
set inner_y [expr {$height - $ring}]
foreach {x1 y1 x2 y2} [list 0 0 $width $ring  0 $inner_y $width $height \
        0 0 $ring $height  $inner_x 0 $width $height] {
    rect {ptap m1} $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.22 0.22 [expr {$width - 0.22}] 0.38 \
        0.22 [expr {$height - 0.38}] [expr {$width - 0.22}] [expr {$height - 0.22}] \
        0.22 0.22 0.38 [expr {$height - 0.22}] \
        [expr {$width - 0.38}] 0.22 [expr {$width - 0.22}] [expr {$height - 0.22}]] {
    rect ptapc $x1 $y1 $x2 $y2
}

# NMOS rings to the cell ring
rect m1                           21.285  2.2  23.3   4.2
rect m1                           21.285  7.4  23.3   9.4

# CTS bottom plate down to the left side of the ring
rect m5                            0.0   13.0   1.2  21.0
via  {via1 via2 via3 via4}         0.15  13.2   0.45 20.8

# ----------------------------------------------------------------------------
# CORE
# ----------------------------------------------------------------------------
# One Metal2 strap from the RISO head to the MSEC drain, a track down to the
# port and up to the MDET ring.

rect m2                           15.07   3.4  20.445  4.05
rect m2                           17.4    0.0  18.2   12.9
rect m2                           17.4   11.9  19.96  12.9
via  {via1}                       19.7   11.95 19.9   12.85

# ----------------------------------------------------------------------------
# SG
# ----------------------------------------------------------------------------
# A Metal3 track left of the column takes the RSG end, the MSEC gate, the
# MSGD and MDET drains and the CSG bottom plate.

rect m2                           13.0    1.2  13.4    2.975
via  {via2}                       13.05   1.3  13.35   1.7
rect m3                           12.9    1.2  19.2    1.8
rect m3                           18.6    1.2  19.2   14.8

rect m2                           20.5    4.38 20.7    6.0
rect m2                           18.6    5.6  20.7    6.0
via  {via2}                       18.7    5.65 19.1    5.95

rect m2                           18.6    8.1  20.445  8.5
via  {via2}                       18.7    8.15 19.1    8.45

rect m2                           18.6   13.9  20.41  14.3
via  {via2}                       18.7   13.95 19.1   14.25

rect m5                           18.4   14.0  19.4   14.4
via  {via3 via4}                  18.7   14.1  19.1   14.7

# ----------------------------------------------------------------------------
# TSLOW
# ----------------------------------------------------------------------------
# From the last RTS head along the top to the MDET gate. The CTS top plate
# reaches over to an island beside it.

rect m2                            7.4   21.085  7.8  22.9
rect m2                            7.4   22.3  20.7   22.9
rect m2                           20.5   16.13 20.7   22.9

rect m5                           10.4   20.2  12.8   23.1
via  {via2 via3 via4}             10.7   22.4  12.5   22.8
rect via5                         10.6   20.4  12.5   21.8
rect m6                            8.0   19.4  12.9   22.2

# ----------------------------------------------------------------------------
# PAD
# ----------------------------------------------------------------------------
# From the RISO head up to the port, and to the CSG top plate over an island.

via  {via2}                       15.2   20.13 16.8   20.41
rect m3                           15.0   20.0  17.0   24.2
via  {via3 via4}                  15.2   22.2  16.8   22.9
rect m5                           14.8   20.3  17.2   23.2
rect via5                         15.2   20.6  16.8   21.8
rect m6                           14.6   15.2  20.3   22.3

# ----------------------------------------------------------------------------
# GATE and TRIG
# ----------------------------------------------------------------------------

rect m2                            9.0    0.0   9.4   2.975
rect m2                            1.8   21.085  2.2 24.2

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

pin PAD   m3  15.0  23.6  17.0  24.2
pin CORE  m2  17.4   0.0  18.2   0.6
pin GATE  m2   9.0   0.0   9.4   0.6
pin TRIG  m2   1.8  23.6   2.2  24.2
pin VSS   m1   4.0   0.0   6.0   0.6
tag SG    m3  18.6  10.0  19.2  11.0
tag TSLOW m2  12.0  22.3  13.0  22.9

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../gds/pad_secondary.gds
quit -noprompt
