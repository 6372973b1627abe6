# ============================================================================
# clamp_bigfet.tcl   stacked BigFET array of the rail clamp
# ============================================================================
# Each row repeats VDD g1 MID g2 VSS g2 MID g1 along one active strip, so
# every MID diffusion sits between an upper (MB1) and a lower (MB2) finger.

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

# The environment can override these to draw a small test array
set cell    [expr {[info exists env(BIGFET_CELL)]    ? $env(BIGFET_CELL)    : "clamp_bigfet"}]
set rows    [expr {[info exists env(BIGFET_ROWS)]    ? $env(BIGFET_ROWS)    : 23}]
set periods [expr {[info exists env(BIGFET_PERIODS)] ? $env(BIGFET_PERIODS) : 650}]
set tie_every   8

set finger      2.00
set length      0.13
set cut         0.16
set gate_space  0.11

# VDD drain contacts keep this distance to the gate as ballast. The drain
# is salicided, so the added resistance is small.
set ballast     0.40
set row_pitch   2.96
set tie_pitch   3.56
set tie_offset  2.62
set ring_width  0.60
set bus_width   3.00
set stripe_gap  0.30

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc fmt {value} {
    return [format %.3f $value]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
snap internal
load $cell -silent

# x of every contact column and gate of a row, from the first VDD column
proc row_layout {periods} {
    global ballast gate_space cut length
    set columns {}
    set gates {}
    set x 0.0
    for {set p 0} {$p < $periods} {incr p} {
        foreach {net before after} {VDD ballast gate MID gate gate VSS gate gate MID gate ballast} {
            lappend columns [list $net $x]
            set gate_left [expr {$x + $cut / 2 + ($before eq "ballast" ? $ballast : $gate_space)}]
            lappend gates $gate_left
            set x [expr {$gate_left + $length + ($after eq "ballast" ? $ballast : $gate_space) + $cut / 2}]
        }
    }
    lappend columns [list VDD $x]
    return [list $columns $gates $x]
}

set row_periods {}
for {set r 0} {$r < $rows} {incr r} {
    lappend row_periods [expr {$periods / $rows + ($r < $periods % $rows)}]
}
set row_end [lindex [row_layout [lindex $row_periods 0]] 2]

# y of each row's active bottom, with substrate tie strips between groups
set row_y {}
set tie_y {}
set y 0.0
for {set r 0} {$r < $rows} {incr r} {
    lappend row_y $y
    if {($r + 1) % $tie_every == 0 && $r + 1 < $rows} {
        lappend tie_y [expr {$y + $tie_offset}]
        set y [expr {$y + $tie_pitch}]
    } else {
        set y [expr {$y + $row_pitch}]
    }
}
set last_y [lindex $row_y end]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set cut_half [expr {$cut / 2}]
set ends {}
foreach y0 $row_y count $row_periods {
    lassign [row_layout $count] columns gates end
    lappend ends $end
    set top [expr {$y0 + $finger}]

    # active strip and fingers
    rect ndiff -0.15 $y0 [fmt [expr {$end + 0.15}]] $top
    foreach g $gates {
        rect poly [fmt $g] [fmt [expr {$y0 - 0.37}]] [fmt [expr {$g + $length}]] [fmt [expr {$top + 0.18}]]
    }

    # gate strap on poly and Metal1
    set first [expr {[lindex $gates 0] + $length / 2}]
    set last  [expr {[lindex $gates end] + $length / 2}]
    rect poly [fmt [expr {$first - 0.15}]] [fmt [expr {$y0 - 0.37}]] [fmt [expr {$last + 0.15}]] [fmt [expr {$y0 - 0.07}]]
    foreach g $gates {
        set c [expr {$g + $length / 2}]
        rect pc [fmt [expr {$c - $cut_half}]] [fmt [expr {$y0 - 0.30}]] [fmt [expr {$c + $cut_half}]] [fmt [expr {$y0 - 0.14}]]
    }
    rect m1 [fmt [expr {$first - 0.15}]] [fmt [expr {$y0 - 0.33}]] [fmt [expr {$row_end + 1.15}]] [fmt [expr {$y0 - 0.11}]]

    # source and drain columns
    foreach column $columns {
        lassign $column net c
        rect ndc [fmt [expr {$c - $cut_half}]] [fmt [expr {$y0 + 0.20}]] [fmt [expr {$c + $cut_half}]] [fmt [expr {$y0 + 1.80}]]
        switch $net {
            MID {
                rect m1 [fmt [expr {$c - $cut_half}]] [fmt [expr {$y0 + 0.15}]] [fmt [expr {$c + $cut_half}]] [fmt [expr {$y0 + 2.40}]]
            }
            VDD {
                rect m1 [fmt [expr {$c - 0.11}]] [fmt [expr {$y0 + 0.15}]] [fmt [expr {$c + 0.11}]] [fmt [expr {$y0 + 1.85}]]
                rect via1 [fmt [expr {$c - 0.10}]] [fmt [expr {$y0 + 1.19}]] [fmt [expr {$c + 0.10}]] [fmt [expr {$y0 + 1.80}]]
            }
            VSS {
                rect m1 [fmt [expr {$c - 0.11}]] [fmt [expr {$y0 + 0.15}]] [fmt [expr {$c + 0.11}]] [fmt [expr {$y0 + 1.85}]]
                rect via1 [fmt [expr {$c - 0.10}]] [fmt [expr {$y0 + 0.20}]] [fmt [expr {$c + 0.10}]] [fmt [expr {$y0 + 0.81}]]
            }
        }
    }

    # MID strap, joined to the MID spine at the left end
    rect m1 -0.85 [fmt [expr {$y0 + 2.10}]] [fmt [lindex $columns end-1 1]] [fmt [expr {$y0 + 2.40}]]
    rect via1 -0.80 [fmt [expr {$y0 + 2.15}]] -0.60 [fmt [expr {$y0 + 2.35}]]

    # VSS and VDD lines on Metal2
    rect m2 -0.15 [fmt [expr {$y0 + 0.14}]] [fmt [expr {$end + 0.15}]] [fmt [expr {$y0 + 0.86}]]
    rect m2 -0.15 [fmt [expr {$y0 + 1.11}]] [fmt [expr {$end + 0.15}]] [fmt [expr {$y0 + 1.86}]]

    # gate strap to the GATE spine at the right end
    rect via1 [fmt [expr {$row_end + 0.70}]] [fmt [expr {$y0 - 0.32}]] [fmt [expr {$row_end + 0.90}]] [fmt [expr {$y0 - 0.12}]]
}

# ----------------------------------------------------------------------------
# MID and GATE spines
# ----------------------------------------------------------------------------

rect m2 -1.00 2.10 -0.40 [fmt [expr {$last_y + 2.40}]]
set gate_left  [fmt [expr {$row_end + 0.50}]]
set gate_right [fmt [expr {$row_end + 1.10}]]
rect m2 $gate_left -0.33 $gate_right [fmt [expr {$last_y - 0.11}]]

# ----------------------------------------------------------------------------
# Guard ring and tie strips
# ----------------------------------------------------------------------------

set ring_x1 -1.60
set ring_x2 [fmt [expr {$row_end + 1.70}]]
set ring_y1 -1.00
set ring_y2 [fmt [expr {$last_y + 3.00}]]
set outer_x1 [fmt [expr {$ring_x1 - $ring_width}]]
set outer_x2 [fmt [expr {$ring_x2 + $ring_width}]]
set outer_y1 [fmt [expr {$ring_y1 - $ring_width}]]
set outer_y2 [fmt [expr {$ring_y2 + $ring_width}]]

foreach {x1 y1 x2 y2} [list \
        $outer_x1 $outer_y1 $outer_x2 $ring_y1 \
        $outer_x1 $ring_y2  $outer_x2 $outer_y2 \
        $outer_x1 $outer_y1 $ring_x1  $outer_y2 \
        $ring_x2  $outer_y1 $outer_x2 $outer_y2] {
    rect ptap $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
set inset [expr {($ring_width - $cut) / 2}]
foreach {x1 y1 x2 y2} [list \
        [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$ring_y1 - $inset}] \
        [expr {$outer_x1 + $inset}] [expr {$ring_y2 + $inset}]  [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}] \
        [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$ring_x1 - $inset}]  [expr {$outer_y2 - $inset}] \
        [expr {$ring_x2 + $inset}]  [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}]] {
    rect ptapc [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
}

# Strips keep every finger within the latch-up distance of a tie
foreach y $tie_y {
    rect ptap $ring_x1 [fmt $y] $ring_x2 [fmt [expr {$y + 0.36}]]
    rect m1 $ring_x1 [fmt $y] $ring_x2 [fmt [expr {$y + 0.36}]]
    rect ptapc [fmt [expr {$ring_x1 + 0.10}]] [fmt [expr {$y + 0.10}]] [fmt [expr {$ring_x2 - 0.10}]] [fmt [expr {$y + 0.26}]]
}

# ----------------------------------------------------------------------------
# Buses and stripes on Metal3
# ----------------------------------------------------------------------------

set vss_bus_y1 [fmt [expr {$outer_y1 - $bus_width}]]
set vdd_bus_y2 [fmt [expr {$outer_y2 + $bus_width}]]
rect m3 $outer_x1 $vss_bus_y1 $outer_x2 $ring_y1
rect m3 $outer_x1 $ring_y2 $outer_x2 $vdd_bus_y2

# VSS bus down to the ring
rect m2 $outer_x1 $outer_y1 $outer_x2 $ring_y1
rect via1 [fmt [expr {$outer_x1 + 0.20}]] [fmt [expr {$outer_y1 + 0.15}]] [fmt [expr {$outer_x2 - 0.20}]] [fmt [expr {$ring_y1 - 0.15}]]
rect via2 [fmt [expr {$outer_x1 + 0.20}]] [fmt [expr {$outer_y1 + 0.15}]] [fmt [expr {$outer_x2 - 0.20}]] [fmt [expr {$ring_y1 - 0.15}]]

# Alternating stripes, VSS from the bottom bus and VDD from the top one
set span [expr {$row_end + 0.30}]
set count [expr {int(($span + $stripe_gap) / (2.0 + $stripe_gap))}]
set stripe [expr {floor(100 * ($span - ($count - 1) * $stripe_gap) / $count) / 100.0}]
for {set s 0} {$s < $count} {incr s} {
    set x1 [expr {-0.15 + $s * ($stripe + $stripe_gap)}]
    set x2 [expr {$x1 + $stripe}]
    if {$s % 2 == 0} {
        rect m3 [fmt $x1] $ring_y1 [fmt $x2] [fmt [expr {$last_y + 0.95}]]
        set via_y1 0.19
        set via_y2 0.81
    } else {
        rect m3 [fmt $x1] 1.05 [fmt $x2] $ring_y2
        set via_y1 1.19
        set via_y2 1.80
    }
    foreach y0 $row_y end $ends {
        set via_x2 [expr {min($x2 - 0.05, $end + 0.05)}]
        if {$via_x2 - $x1 < 0.30} continue
        rect via2 [fmt [expr {$x1 + 0.05}]] [fmt [expr {$y0 + $via_y1}]] [fmt $via_x2] [fmt [expr {$y0 + $via_y2}]]
    }
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

pin VDD  metal3 [fmt [expr {$row_end / 2}]] [fmt [expr {$outer_y2 + $bus_width / 2}]] 1
pin VSS  metal3 [fmt [expr {$row_end / 2}]] [fmt [expr {$outer_y1 - $bus_width / 2}]] 2
pin GATE metal2 [fmt [expr {$row_end + 0.80}]] [fmt [expr {$last_y / 2 + 1.0}]] 3

select top cell
puts "$cell: $rows rows, $periods periods, [expr {4 * $periods}] fingers, [box width] x [box height] um"

file mkdir build/mag build/gds
gds write build/gds/$cell.gds
save build/mag/$cell
quit -noprompt
