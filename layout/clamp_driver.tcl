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

# A device from the kit's generator, centred on (cx, cy), with its own guard
# ring and the gate contacts of all fingers strapped. On a single finger the
# strap would run over the end contacts, and the gate row of the long narrow
# MN1 is shortened (polycov) to clear them.
proc mos {name type w l nf cx cy {polycov 100}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 1 conn_gates [expr {$nf > 1}] polycov $polycov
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

# Metal3 strap over the strips of one side, with a Via2 column on each.
proc strap {cx l nf side y1 y2 x1 x2} {
    rect m3 $x1 $y1 $x2 $y2
    foreach x [strips $cx $l $nf $side] {
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
    }
}

# Drain strap straight up into the Metal5 plate of CB, which is GATE.
proc gate_strap {cx l nf y1 y2} {
    set xs [strips $cx $l $nf d]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    strap $cx $l $nf d $y1 $y2 $x1 $x2
    rect m4 $x1 $y1 $x2 $y2
    rect {via3 via4} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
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
# CB covers the transistors. Its Metal5 plate is GATE and its top plate VDD.
# CH and CN2 lie below with their Metal5 plates on VSS.

box values 0.6 0.6 0.6 0.6
magic::gencell sg13g2::cap_cmim CH  w 20 l 20
box values 27.2 0.6 27.2 0.6
magic::gencell sg13g2::cap_cmim CN2 w 20 l 20
box values 1.4 25.6 1.4 25.6
magic::gencell sg13g2::cap_cmim CB  w 45 l 45 wmax 0 lmax 0

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
#          name type  w    l    nf  cx    cy    polycov

mos        MP3  pmos  5    0.2  40  14.6  66.5
mos        MP2  pmos  4    0.26 3   31.5  66.5
mos        MP1  pmos  5    0.2  8   40.5  66.5
mos        MN3  nmos  5    0.26 4   5.0   31.0
mos        MN2  nmos  4    0.13 2   10.5  31.0
mos        MN1  nmos  0.3  20   1   37.0  31.0  90

# ----------------------------------------------------------------------------
# VDD rail and CB top plate
# ----------------------------------------------------------------------------

rect {m1 m2 m3 m4 m5}              1.0 72.6 48.0 74.0
via  {via1 via2 via3 via4}         2.0 72.9 46.0 73.7
rect {via5}                        3.0 72.7 46.0 73.9
rect {m6}                          2.2 70.0 46.8 74.5

# ----------------------------------------------------------------------------
# VSS rail and the bottom plates of CH and CN2
# ----------------------------------------------------------------------------
# Metal2 is left out of the rail where N1 and N2 cross it.

rect {m1 m3 m4}                    1.0 22.8 48.0 24.8
rect {via3}                        1.5 23.5 47.5 24.1
foreach x {2.5 13.0 30.0 42.0} {
    via {via1 via2} $x 23.5 [expr {$x + 1.5}] 24.1
}
rect {m4}                          2.0 19.0 20.0 22.8
rect {m4}                         29.0 19.0 47.0 22.8
rect {via4}                        2.1 20.0 19.9 20.6
rect {via4}                       29.1 20.0 46.9 20.6

# ----------------------------------------------------------------------------
# Last stage
# ----------------------------------------------------------------------------
# Four straps over 5 um fingers: sources to side spines on VDD or VSS,
# drains through Via3 and Via4 into the GATE plate.

foreach {y1 y2} {1.45 2.25 -0.75 0.05} {
    strap 14.6 0.2 40 s [expr {66.5 + $y1}] [expr {66.5 + $y2}] 1.2 28.0
    strap  5.0 0.26 4 s [expr {31.0 + $y1}] [expr {31.0 + $y2}] 2.2 7.8
}
foreach {y1 y2} {0.35 1.15 -1.85 -1.05} {
    gate_strap 14.6 0.2 40 [expr {66.5 + $y1}] [expr {66.5 + $y2}]
    gate_strap  5.0 0.26 4 [expr {31.0 + $y1}] [expr {31.0 + $y2}]
}
rect m3                            1.2 64.6  1.8 74.0
rect m3                           27.4 64.6 28.0 74.0
rect m3                            2.2 23.0  2.8 33.25
rect m3                            7.2 23.0  7.8 33.25

# ----------------------------------------------------------------------------
# Second stage
# ----------------------------------------------------------------------------

strap 31.5 0.26 3 s 66.75 68.165 30.98 34.4
strap 31.5 0.26 3 d 64.835 66.25 28.5 32.02
rect m3                           33.8 66.75 34.4 74.0
rect m3                           28.5 45.0  29.1 66.25

strap 10.5 0.13 2 d 31.25 32.665 9.79 12.5
strap 10.5 0.13 2 s 29.335 30.75 8.3 10.7
rect m3                           11.9 31.25 12.5 45.6
rect m3                            8.3 23.0   8.9 30.75

# ----------------------------------------------------------------------------
# First stage
# ----------------------------------------------------------------------------

strap 40.5 0.2 8 s 66.75 68.665 38.56 44.8
strap 40.5 0.2 8 d 64.335 66.25 36.3 43.02
rect m3                           44.2 66.75 44.8 74.0
rect m3                           36.3 51.3  36.9 66.25

# MN1 has one contact at each end of its 20 um channel. The generator's
# pads there are below the minimum metal area, so they grow away from the gate row.
rect {m1}                         26.57 30.845 26.86 31.155
rect {m2}                         26.42 30.845 26.91 31.155
rect {m1}                         47.14 30.845 47.43 31.155
rect {m2}                         47.09 30.845 47.58 31.155
rect via2                         26.71 30.855 26.91 31.145
rect m3                           26.6  30.75  27.0  51.9
rect via2                         47.09 30.855 47.29 31.145
rect m3                           46.95 23.0   47.45 31.25

# ----------------------------------------------------------------------------
# Guard rings to the rails
# ----------------------------------------------------------------------------

rect m1                           14.0 69.55 15.0 72.8
rect m1                           31.0 69.05 32.0 72.8
rect m1                           40.0 69.55 41.0 72.8
rect m1                            4.5 24.6  5.5 27.95
rect m1                           10.0 24.6 11.0 28.45
rect m1                           36.0 24.6 37.0 30.3

# ----------------------------------------------------------------------------
# Gate rows
# ----------------------------------------------------------------------------
# The gate row has Via1 pads that stick out 45 nm between the fingers. Metal2
# is filled along the side where the wiring leaves, to close the notches.

rect m2                            3.0  63.45 26.2  63.88
rect m2                           30.54 63.95 32.46 64.38
rect m2                           38.18 63.45 42.82 63.88
rect m2                            3.72 33.62  6.28 34.05
rect m2                            9.99 33.12 11.01 33.55

# ----------------------------------------------------------------------------
# N2
# ----------------------------------------------------------------------------
# CN2 top plate comes down beside its Metal5 plate. N1 and N2 run across on
# Metal4, which has no Via4 to the GATE plate above them.

rect {via5}                       25.4 15.0 26.4 18.0
rect {m6}                         24.9 14.5 34.0 18.5
via  {via2 via3 via4}             25.4 15.0 26.4 18.0
rect m2                           25.6 15.0 26.2 45.6

rect m4                            4.4 45.0 29.1 45.6
via  {via2 via3}                   4.6 45.0  5.4 45.6
via  {via2 via3}                  14.0 45.0 15.0 45.6
via  {via2 via3}                  20.0 45.0 21.0 45.6
via  {via2 via3}                  25.6 45.0 26.2 45.6
via  {via3}                       11.9 45.0 12.5 45.6
via  {via3}                       28.5 45.0 29.1 45.6

rect m2                            4.6 33.62  5.4 45.6
rect m2                           14.0 45.0  15.0 63.88
rect m2                           20.0 45.0  21.0 63.88

# ----------------------------------------------------------------------------
# N1
# ----------------------------------------------------------------------------

rect {via5}                       22.6  9.0 23.6 12.0
rect {m6}                         15.0  8.5 24.1 12.5
via  {via2 via3 via4}             22.6  9.0 23.6 12.0
rect m2                           22.8  9.0 23.4 51.9

rect m4                           10.0 51.3 37.0 51.9
via  {via2 via3}                  22.8 51.3 23.4 51.9
via  {via2 via3}                  31.0 51.3 32.0 51.9
via  {via3}                       26.6 51.3 27.0 51.9
via  {via3}                       36.3 51.3 36.9 51.9
via  {via3}                       10.2 51.3 10.8 51.9

rect m2                           31.0 51.3 32.0 64.38
rect via2                         10.2 33.12 10.8 33.32
rect m3                           10.2 33.0  10.8 51.9

# ----------------------------------------------------------------------------
# TRIG
# ----------------------------------------------------------------------------

rect m2                           41.4 31.27 42.0 63.88

# ----------------------------------------------------------------------------
# GATE tab and ports
# ----------------------------------------------------------------------------

rect m4                            0.4 31.35  3.7 32.15

pin VDD  m2  46.5 72.6 47.5 74.0
pin VSS  m1  46.5 22.8 47.5 24.8
pin TRIG m2  41.4 50.0 42.0 51.0
pin GATE m4   0.4 31.35 1.0 32.15

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../gds/clamp_driver.gds
quit -noprompt
