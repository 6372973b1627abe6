# ============================================================================
# clamp_trigger.tcl   RC trigger of the rail clamp
# ============================================================================

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

drc off
file mkdir build/mag build/gds
cd build/mag
cellname create clamp_trigger
load clamp_trigger
cellname delete (UNNAMED)

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# C1 sits on top of everything. Its Metal5 plate (VSS) spans 0 to 37.7 um,
# the top plate (TRIG) is TopMetal1. R1 runs under it from (4.0, 1.42).

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim C1 w 36.5 l 36.5 wmax 0 lmax 0

# The generator's guard ring would fall under the nSD that the GDS step adds,
# so R1 is drawn bare and the substrate tap stands apart.
box values 4.0 1.42 4.0 1.42
magic::gencell sg13g2::rhigh R1 w 0.5 l 34 bar 0 guard 0

# ----------------------------------------------------------------------------
# Substrate tap and VSS
# ----------------------------------------------------------------------------
# The tap carries its stack up to the Metal5 plate above it.

rect {psc}                        0.8  2.0  2.2 35.0
rect {via1 via2 via3 via4}        1.0  2.2  2.0 34.8

# ----------------------------------------------------------------------------
# VDD at the top end of R1
# ----------------------------------------------------------------------------

rect {m2}                         0.0 35.9  4.43 36.6

# ----------------------------------------------------------------------------
# TRIG from the bottom end of R1 to the top plate
# ----------------------------------------------------------------------------
# The stack lands beside the Metal5 plate, and TopMetal1 reaches over to it.

rect {m2}                         4.07  1.2 40.7  1.795
rect {m2 via2 via3 via4}         38.7   0.8 40.7  2.8
rect {via5}                      38.7   0.8 40.7  2.8
rect {m6}                        30.0   0.3 41.2  3.3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD  m2  0.0 35.9  1.0 36.6
pin VSS  m2  1.0 20.0  2.0 21.0
pin TRIG m2 30.0  1.2 31.0  1.795

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ../gds/clamp_trigger.gds
quit -noprompt
