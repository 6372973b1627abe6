# End contacts of the driver's release NMOS

## Seen
The first drawn clamp_driver failed DRC in `signoff run` of a configuration with the two drawn clamp cells (`--only drc,lvs`): Metal1 and Metal2 below their minimum area (M1.d, M2.d) and below their minimum spacing (M1.b, M2.b) at both ends of MN1. LVS of the same run matched.

## Cause
MN1 is a single finger, narrow (0.3 um then, 0.6 um now) and long (20 um then, 40 um now). The kit's Magic generator places a contact pad at each end of the channel that is smaller than the minimum metal area, and it runs the gate contact row, with its Metal1, Via1 and Metal2, over the full channel, close to those pads. The gate strap (`conn_gates`) adds a Metal2 bar over the ends as well.

## Fix
layout/clamp_driver.tcl requests the gate strap only for devices with more than one finger, and draws MN1 with a cover of 90 %: `polycov 90 viagate 90` shorten the gate contact row and its vias to 36 um, which leaves 2 um to each end contact. At 0.6 um the end pads have the minimum Metal1 area of their own; the drain pad gets a Via2 onto the N1 strap, whose grown Metal2 gives it the minimum Metal2 area, and the source pad is joined on Metal1 to MN1's guard ring. The 40 um MN1 no longer fits in the bottom row, so it lies in a row of its own between the N2 track and R2, with its gate reached on Metal2 from the TRIG strap. With this drawing the driver passed DRC and LVS in `signoff run signoff/clamp_core.toml --only drc,lvs -j 1`.
