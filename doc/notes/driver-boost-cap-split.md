# Boost capacitor in two parts

## Seen
The revised schematic of clamp_driver gives its boost capacitor CB as one cap_cmim of 80 by 80 um (6400 um2). The kit's full KLayout deck, which `signoff run` applies as one of its DRC passes, holds MIM.g, a maximum of 5625 um2 of MIM per device (75 by 75 um). A lone 80 by 80 um cap_cmim from the kit's Magic generator, checked with that deck on one thread, gave one MIM.g error.

## Cause
MIM.g is a per-device limit of the process. The generator's default wmax and lmax of 30 um are lifted with `wmax 0 lmax 0`, so nothing in the flow stops a larger plate before DRC.

## Fix
layout/clamp_driver.tcl draws CB as two parallel MIMs, CBA of 52 by 89.4 um and CBB of 40 by 43.78 um, which add up to 6400 um2. Their Metal5 plates abut into one GATE plate and their top plates are joined on TopMetal1. signoff's LVS merges the two parallel capacitors and compares their summed area, so CB matches the schematic exactly. The split adds about 130 um of MIM perimeter, about 5 fF at the sidewall term of the kit's cap_cmim model (0.04 fF/um), which is 0.05 % of CB. The L-shaped outline of the two parts leaves room above CBB for CN1 (20 by 39.2 um) and CN2 (20 by 20 um), stacked, which keeps the cell 95.2 um wide; they make it 109.4 um high, where CBA alone would take 90.6 um.
