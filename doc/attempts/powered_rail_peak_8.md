# powered_rail_peak, attempt 8

Change: the built driver (attempt 5 of design note "Clamp fired late from a charged rail") with CN2 7.2 pF (60 um by 80 um), R2 21 kOhm (7.7 um) and MP3 500 um. This is the best attempt.

| Figure | Value | Run |
|---|---|---|
| powered_rail_peak | 2.48 V (ff_hot, ff_cold), 2.44 V (tt), 2.42 V (ss_hot), 2.38 V (ss_cold) | hbm_vdd_powered, header open, 2 ns, schematic |
| powered_rail_peak behind 10 ohm | 2.41 V | hbm_vdd_powered, ff_hot, 2 ns, schematic |
| Step to GATE at the starting rail | 0.67 ns (ff_hot), 0.74 ns (ff_cold) | the same runs |
| clamp_leakage | 1.77 uA | leakage, ff_cold, 1.32 V, 85 C, schematic |
| ramp_current | 0.033 mA | ramp, every corner, 8 samples, schematic |
| release_current, release_falls | 1.79 uA, 1 | release, ff_hot, events 1 and 2, 1 ohm, schematic |

GATE must take about 15 pC in about 0.1 ns once the driver's devices see their first threshold of overdrive, some 150 mA from PMOS with at most 0.6 V of overdrive, a width of the BigFET's order, which clamp_leakage does not allow. Not kept, since it missed the row as well.
