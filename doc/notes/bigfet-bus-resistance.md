# Bus resistance of the drawn BigFET

## Seen
The first full drawing of layout/clamp_bigfet.tcl (25 rows of 26 periods, 83 um high, 27 Metal3 stripes of 2.05 um with 0.5 um gaps) gave an estimated 0.10 ohm on VDD from the Metal3 bus to the fingers, at typical sheet and via resistances. That is all of the 0.1 ohm per net that design/rail_clamp.spice carries from pad to clamp.

## Cause
About 80 % of it is in the Metal3 stripes, which carry the current across the whole height of the array with one feed end each.

## Fix
The array was made wider and lower (23 rows, 6 of 29 and 17 of 28 periods) and the stripe gaps were cut to 0.3 um, giving 33 stripes of 2.02 um (16 VDD, 17 VSS). Cut counts were taken from build/gds/clamp_bigfet.gds, and the values are the typical ones of the SG13G2 Process Specification (section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, and section 2.14 Contact & Via Resistances).

The following table gives the estimate for each net, VSS in parentheses. Current is picked up evenly along each stripe and each Metal2 line, so those lengths count one third.

| Part | Geometry | Resistance |
|---|---|---|
| Metal3 stripes | 16 (17) x 2.02 um, 66.3 um of pickup plus 1.5 um to the bus, 88 mohm/sq x (66.3 / 3 + 1.5) / 2.02 = 1.03 ohm each | 64 (61) mohm |
| Via2 | 3646 (3740) cuts at 9 ohm | 2.5 (2.4) mohm |
| Metal2 lines | 368 segments of 2.62 um by 0.75 um between stripes of the net, fed at both ends | 0.1 mohm |
| Via1 | 1346 (1300) cuts at 9 ohm | 6.7 (6.9) mohm |
| Metal1 columns | 673 (650) columns of 0.22 um, about 0.5 um to the vias, 110 mohm/sq | 0.2 mohm |
| Contacts | 3365 (3250) cuts at 17 ohm | 5.1 (5.2) mohm |
| Metal3 bus | 3.6 um across, 80.5 um long, landed along its length | 4 mohm |
| Total | | 83 (79) mohm |

With the specification's maximum values (103 mohm/sq for Metal3, 20 ohm per via, 22 ohm per contact) the totals are 107 (103) mohm, and metal at 85 C adds about 20 % (3500 ppm/K). The route from the pad to the clamp is not part of this cell, and a Metal3 bus fed from one end only would add about 0.7 ohm, so the level above must land on the buses along their length.

An rc extraction checks the sum of stripes, lines and cuts (`make bus-check RC_CONFIG=CONFIG`, where CONFIG lists clamp_bigfet with parasitics = "rc"). Magic places each port at a single node on its bus, so a copy of the layout with 60 um tall buses was extracted as well, in which the bus adds little. The following table compares the results for 1 A spread evenly over the finger terminals.

| Layout | VDD | VSS |
|---|---|---|
| Estimate above, without the bus | 79 mohm | 75 mohm |
| rc extraction, 60 um buses | 88 mohm | 86 mohm |
| rc extraction, drawn 3.6 um buses fed at one point | 179 mohm | 172 mohm |

The first two agree within about 10 %, and the rest of the extracted figure is the spreading into the single port node. The drawn buses fed at one point would leave less than 0.05 ohm per net of the 0.22 ohm at which rail_peak fails.

The specification gives only 11-year limits (section 2.15 Maximum Current Densities). At 1.33 A the stripes carry 41 mA/um (Metal3 limit 2 mA/um), each Via1 carries 1.0 mA (limit 0.4 mA), each contact 0.4 mA (limit 0.3 mA) and each Via2 0.36 mA (limit 0.4 mA). No pulse limit for 150 ns is given in the kit's documents.
