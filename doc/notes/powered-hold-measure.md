# Powered hold read against the lifted rail

## Seen
The first version of the powered hold in hbm_pad_powered read 1.06 ns at ff_cold behind a 1 ohm header (+2 kV, 10 ns edge, extracted core, schematic pad, first trial detector of 2 um by 0.5 um), although the secondary's gate node SG stayed between 0.8 and 1.25 V from 101 ns to past 1000 ns.

## Cause
The threshold was half of the rail at each instant, as hold_ns of hbm_vdd takes it. In a powered pad zap the rail rises from 1.32 to about 2.0 V within 4 ns while SG is already at 0.8 V, so SG sat below half of the lifted rail for a few nanoseconds and the first fall was counted there.

## Fix
The powered hold takes half of the rail as it was at the zap's step (100 ns), which is the supply of the domain. It is the time from the step until SG, once above that level, first falls below it, 2000 ns when it does not fall within the window and 0 when SG never rises above it (every -2 kV zap). With the built cell the same case reads 1124 ns (hbm_pad_powered, ff_cold, 1 ohm, 10 ns edge, extracted core, schematic pad).

## Seen again with the kicked secondary
With the capacitor from PAD to SG and the detector on TSLOW (design note "Secondary at the top of the supply and from every idle level"), the powered hold reads 2 ns in the positive zaps at ff_hot and ff_cold with the 10 ns edge behind an open or 10 ohm header, from VDD and from VSS (CI run of the repaired pad, hbm_pad_powered, extracted core, schematic pad). SG rises to 1.19 V on the zap's edge, dips to 0.59 V 2 ns after the step when the clamp fires and the pad drops, and is then held above half the supply by the detector until 465 to 1379 ns after the step (the runs' own records). CORE stays at or under 1.853 V there, so the rows hold. The figure still counts the first fall and no row reads it. It is left as it is and the datasheet says what it shows, since a hold that skipped short dips would need a width of its own to tell a dip from a release.
