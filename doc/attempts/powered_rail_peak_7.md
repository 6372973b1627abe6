# powered_rail_peak, attempt 7

Change: the built driver (attempt 5 of design note "Clamp fired late from a charged rail") with CN2 4.8 pF (40 um by 80 um), R2 31 kOhm (11.5 um) so that N2 keeps its time constant, and MP3 400 um.

| Figure | Value | Run |
|---|---|---|
| powered_rail_peak | 2.54 V | hbm_vdd_powered, ff_hot, header open, 2 ns, schematic |
| Step to GATE at the starting rail | 0.68 ns | the same run, record of a scratch copy that also saved TRIG, N1 and N2 |
| clamp_leakage | 1.70 uA | leakage, ff_cold, 1.32 V, 85 C, schematic |

N2 held within 0.06 V of the old rail until 0.3 ns after the step, but MP3 had only about 0.5 V of overdrive then. Not kept.
