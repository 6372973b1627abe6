# Open MID column in the drawn BigFET

## Seen
The first small test array of layout/clamp_bigfet.tcl (2 rows of 5 periods, 40 fingers) failed LVS against its two-instance schematic (`signoff run CONFIG --only drc,lvs`, extracted). Magic found 6 devices and 6 nets where the schematic has 2 devices and 4 nets, with one stray source/drain net at the right end of each row.

## Cause
The MID strap of each row ended at the third column from the right, which is the last VSS column. The last MID column of every row was contacted but not strapped, so its two fingers formed a separate stack.

## Fix
The strap now ends at the last MID column. The small array and the full array (23 rows, 2600 fingers) pass DRC and LVS with 2 devices and 3 ports matched. The same slip is kept as the planted layout fault tests/faults/bigfet_open_strap.patch, which LVS catches with one stray net per row.
