# ============================================================================
# clamp_driver.tcl   three-stage gate driver of the rail clamp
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

proc place {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
}

# Source and drain strips of the generator alternate at a pitch of l + 0.38,
# drain first.
proc strips {cx l nf side} {
    set pitch [expr {$l + 0.38}]
    set left  [expr {$cx - $nf * $pitch / 2.0}]
    set result {}
    for {set k [expr {$side eq "d" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend result [expr {$left + $k * $pitch}]
    }
    return $result
}

# A device from the kit's generator, centred on (cx, cy), with its own guard
# ring and one gate row on top. The bottom of the ring lies on the rail, and
# the source strips run down to it on Metal2. Without a bottom gate row the
# generator leaves the ring 0.25 um from the gates, inside the 0.3 um pSD
# rules, so set_y_to_guard moves it out by 0.18 um. A cover under 100 %
# shortens the gate contact row and its vias to clear the end contacts of a
# long single finger.
proc mos {name type w l nf cx cy {cover 100}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 1 botc 0 set_y_to_guard 0.4 conn_gates [expr {$nf > 1}] \
        polycov $cover viagate $cover
    place $name $cx $cy
    foreach x [strips $cx $l $nf s] {
        rect m2 [expr {$x - 0.1}] 2.4 [expr {$x + 0.1}] [expr {$cy - $w / 2.0 + 0.1}]
    }
}

# Via column along each drain strip, up to Metal4 or into the Metal5 plate.
proc drains {cx cy w l nf cuts} {
    foreach x [strips $cx $l $nf d] {
        via $cuts [expr {$x - 0.1}] [expr {$cy - $w / 2.0 + 0.15}] \
            [expr {$x + 0.1}] [expr {$cy + $w / 2.0 - 0.34}]
    }
}

# The gate row has Via1 pads that stick out 45 nm between the fingers, so its
# Metal2 is filled to a plain bar. A Via2 on every gate lands a Metal3 strap.
proc gates {cx cy w l nf top x1 x2} {
    set pitch [expr {$l + 0.38}]
    set left  [expr {$cx - $nf * $pitch / 2.0}]
    set edge  [expr {$cy + $w / 2.0}]
    rect m2 $left [expr {$edge - 0.02}] [expr {$left + $nf * $pitch}] [expr {$edge + 0.27}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$left + ($k + 0.5) * $pitch}]
        rect via2 [expr {$x - 0.1}] [expr {$edge + 0.025}] [expr {$x + 0.1}] [expr {$edge + 0.225}]
    }
    rect m3 $x1 [expr {$edge - 0.03}] $x2 $top
}

drc off
file mkdir build/mag build/gds
cd build/mag
cellname create clamp_driver
load clamp_driver
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# No single MIM may exceed 5625 um2 (MIM.g), so CB is drawn as two parallel
# parts of 4648.8 and 1751.2 um2. Their Metal5 plates abut into one GATE
# plate over all transistors, and their top plates are VDD. CN1 and CN2 are
# stacked above CBB with their Metal5 plates on VSS.

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CBA w 52 l 89.4  wmax 0 lmax 0
box values 53.2 0 53.2 0
magic::gencell sg13g2::cap_cmim CBB w 40 l 43.78 wmax 0 lmax 0
box values 74.0 46.4 74.0 46.4
magic::gencell sg13g2::cap_cmim CN1 w 20 l 39.2  wmax 0 lmax 0
box values 74.0 88.2 74.0 88.2
magic::gencell sg13g2::cap_cmim CN2 w 20 l 20

# The top plates of the CB parts are 1.6 um apart, under the TopMetal1
# spacing, so they are joined across the gap.
rect m6                           52.4  0.8 54.0 44.18

# ----------------------------------------------------------------------------
# Hold resistor
# ----------------------------------------------------------------------------
# The generator's guard ring would fall under the nSD that the GDS step adds,
# so R2 is drawn bare. It lies across the cell under the plates.

box values 0 0 0 0
magic::gencell sg13g2::rhigh R2 w 0.5 l 92 bar 0 guard 0
select cell R2
rotate 90
select clear
place R2 47.2 20.0

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# In the bottom row each cy puts the bottom of the guard ring on the rail
# top at 2.6. The 40 um channel of MN1 does not fit there, so it lies in a
# row of its own between the N2 track and R2.
#          name type  w    l    nf  cx     cy     cover

mos        MP3  pmos  5    0.2  60  20.0   5.695
mos        MP1  pmos  5    0.2  8   41.66  5.695
mos        MN2  nmos  4    0.13 4   60.8   5.195
mos        MN3  nmos  5    0.26 1   66.0   5.695
mos        MN1  nmos  0.6  40   1   71.5  14.5    90

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
# VDD runs under the PMOS and VSS under the NMOS. Metal1 reaches up onto the
# bottom of each guard ring.

rect {m1 m2 m3 m4}                 0.6  0.6 52.8  2.5
rect m1                            0.6  2.5 52.8  2.6
rect {via1 via2 via3}              0.7  0.7 52.7  2.4

rect {m1 m2 m3 m4}                54.0  0.6 95.0  2.5
rect m1                           54.0  2.5 95.0  2.6
rect {via1 via2 via3}             54.1  0.7 94.9  2.4

# ----------------------------------------------------------------------------
# Last stage
# ----------------------------------------------------------------------------
# MP3 carries the turn-on current. Every drain strip has its own column of
# vias into the GATE plate above it, under a Metal4 sheet that ties them.

drains 20.0 5.695 5 0.2  60 {via2 via3 via4}
rect m4                            2.44  3.285 37.56  7.915
drains 66.0 5.695 5 0.26 1  {via2 via3 via4}

gates  20.0 5.695 5 0.2  60 9.2  2.4  37.6
gates  66.0 5.695 5 0.26 1  11.0 65.6 66.4

# ----------------------------------------------------------------------------
# First stage and MN2
# ----------------------------------------------------------------------------

drains 41.66 5.695 5 0.2  8  {via2 via3}
rect m4                           39.18  3.285 44.14  7.915
drains 60.8  5.195 4 0.13 4  {via2 via3}
rect m4                           59.62  3.285 61.98  6.915

gates  41.66 5.695 5 0.2  8  9.2  39.14 46.7
gates  60.8  5.195 4 0.13 4  7.9  56.5  63.6

# ----------------------------------------------------------------------------
# Release device MN1
# ----------------------------------------------------------------------------
# MN1 has one contact at each end of its 40 um channel. The drain pad takes
# a Via2 onto the N1 strap, whose grown Metal2 gives the pad its minimum
# area. The source pad is grown on Metal1 to the guard ring, and the
# generator's source strip runs down to the VSS rail on Metal2.

via  {via2}                       51.21 14.2  51.41 14.6
rect m1                           91.54 14.15 92.2  14.6

# ----------------------------------------------------------------------------
# TRIG
# ----------------------------------------------------------------------------

rect m3                           46.7   8.165 55.7   9.2
rect m2                           54.3   8.3  54.7  14.9
via  {via2}                       54.4   8.45 54.6   8.9

# ----------------------------------------------------------------------------
# N1
# ----------------------------------------------------------------------------
# From the MP1 drains along Metal4 up to the MN2 gate strap, then on Metal3
# past the MN1 drain to the CN1 top plate, which comes left over its own
# island.

rect m4                           44.14  3.285 57.1   4.58
rect m4                           56.5   3.285 57.1   7.9
via  {via3}                       56.6   7.25  57.0   7.65
rect m3                           51.15 14.2   63.6  14.6
rect m3                           63.0   7.2   63.6  57.5
rect m3                           63.0  56.5   73.0  57.5

rect m5                           70.0  55.8   73.2  58.2
via  {via3 via4}                  70.3  56.6   72.9  57.4
rect via5                         70.0  55.8   73.2  58.2
rect m6                           69.6  55.4   74.9  58.6

# ----------------------------------------------------------------------------
# N2
# ----------------------------------------------------------------------------
# A Metal4 track above the devices joins the MP3 and MN3 gates, the MN2
# drains and the far end of R2, and a riser takes it to the CN2 island.

rect m4                           19.4  10.0  93.8  11.0
rect m3                           19.4   9.2  20.6  11.0
via  {via3}                       19.5  10.2  20.5  10.8
via  {via3}                       65.9  10.2  66.1  10.8
rect m4                           59.5   6.915 60.5  11.0

rect m2                           93.1  10.0  93.8  20.3
via  {via2 via3}                  93.2  10.2  93.7  10.8

rect m4                           58.0  11.0  59.0  99.7
rect m4                           58.0  98.7  73.0  99.7
rect m5                           70.0  97.6  73.2 100.8
via  {via4}                       70.3  97.9  72.9 100.5
rect via5                         70.0  97.6  73.2 100.8
rect m6                           69.6  97.2  74.9 101.2

# ----------------------------------------------------------------------------
# VDD to R2 and to the top plates of CB
# ----------------------------------------------------------------------------

rect m2                            0.6   0.6   1.3  20.3

rect m2                           52.0   0.6  52.8  47.6
via  {via2 via3}                  52.1  46.0  52.7  47.4
rect m4                           52.0  45.6  56.0  47.8
rect m5                           53.8  45.6  56.0  47.8
via  {via4}                       54.1  45.9  55.7  47.5
rect via5                         53.8  45.6  56.0  47.8
rect m6                           52.4  44.18 56.4  48.4

# ----------------------------------------------------------------------------
# VSS to the bottom plates of CN1 and CN2
# ----------------------------------------------------------------------------

rect m3                           94.2   0.6  95.0 108.8
rect m4                           94.2  47.0  95.0  86.2
via  {via3 via4}                  94.4  47.3  94.8  85.9
rect m4                           94.2  88.8  95.0 108.8
rect m4                           74.6 107.8  95.0 108.8
via  {via3 via4}                  94.4  89.1  94.8 108.5
via  {via4}                       74.9 108.0  93.9 108.6

# ----------------------------------------------------------------------------
# GATE tab and ports
# ----------------------------------------------------------------------------

rect m4                            0.3  29.5   1.3  30.5
via  {via4}                        0.5  29.7   1.1  30.3

pin VDD  m2  10.0  0.6 11.0  2.5
pin VSS  m2  90.0  0.6 91.0  2.5
pin TRIG m3  49.0  8.165 50.0  9.2
pin GATE m4   0.3 29.5  1.3 30.5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../gds/clamp_driver.gds
quit -noprompt
