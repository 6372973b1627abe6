# Powered hold read against the lifted rail

## Seen
The first version of the powered hold in hbm_pad_powered read 1.06 ns at ff_cold behind a 1 ohm header (+2 kV, 10 ns edge, extracted core, schematic pad, first trial detector of 2 um by 0.5 um), although the secondary's gate node SG stayed between 0.8 and 1.25 V from 101 ns to past 1000 ns.

## Cause
The threshold was half of the rail at each instant, as hold_ns of hbm_vdd takes it. In a powered pad zap the rail rises from 1.32 to about 2.0 V within 4 ns while SG is already at 0.8 V, so SG sat below half of the lifted rail for a few nanoseconds and the first fall was counted there.

## Fix
The powered hold takes half of the rail as it was at the zap's step (100 ns), which is the supply of the domain. It is the time from the step until SG, once above that level, first falls below it, 2000 ns when it does not fall within the window and 0 when SG never rises above it (every -2 kV zap). With the built cell the same case reads 1124 ns (hbm_pad_powered, ff_cold, 1 ohm, 10 ns edge, extracted core, schematic pad).
