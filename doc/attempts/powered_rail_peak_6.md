# powered_rail_peak, attempt 6

Change: the built driver (attempt 5 of design note "Clamp fired late from a charged rail") with two 600 um by 0.13 um PMOS in series from VDD to GATE beside MP3, both gates on TRIG.

| Figure | Value | Run |
|---|---|---|
| powered_rail_peak | 2.64 V | hbm_vdd_powered, ff_hot, header open, 2 ns, schematic |
| Step to GATE at the starting rail | 0.73 ns | the same run |
| clamp_leakage | 2.48 uA, over 2 uA (driver 1.22 uA) | leakage, ff_cold, 1.32 V, 85 C, schematic |

The 1200 um of gate coupled TRIG from 1.31 to 1.83 V by 0.6 ns after the step, so the path lost its overdrive. Not kept.
