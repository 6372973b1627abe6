# Steering figures set by the instance count

## Seen
With the steering devices netlisted as one kit instance per drawn unit, the pad and gate peaks followed the number of instances rather than the drawn junction. The first cut (20 PMOS units) gave pad_peak = 4.14 V and gate_peak = 2.40 V at +2 kV, ss_hot, rise 2 ns (`signoff sim signoff/ain_esd.toml hbm_pad --corner ss_hot`, schematic). With 40 PMOS units, a two-high NMOS and 8.7 ohm per unit, cutting each drain into k slices gave the pad peaks below (same bench, ss_hot, +2 kV, rise 2 ns, schematic).

| k | pad_peak (V) | gate_peak (V) | steer_nmos_vds (V) |
|---|---|---|---|
| 1 | 3.829 | 2.278 | 2.213 |
| 2 | 3.553 | 2.181 | 1.944 |
| 4 | 3.426 | 2.144 | 1.823 |
| 8 | 3.373 | 2.134 | 1.773 |
| 16 | 3.357 | 2.134 | 1.759 |
| 32 | 3.356 | 2.134 | 1.758 |
| 64 | 3.356 | 2.134 | 1.758 |

## Cause
The kit's junction model (JUNCAP2 in PSP) turns linear above imax = 1.5 mA per instance. At 1.33 A each instance of a few tens carries tens of milliamperes on that linear slope, so about 0.5 V of the pad figure was the model's guard and not the diode.

## Fix
Each drawn unit's drain junction is netlisted as 16 slices of equal area and perimeter. One slice stays on the unit's own device. The other 15 sit on minimum-width kit instances (MPJ, MNJ) whose drain, gate and source are all on PAD, so their channels carry no current. Doubling to 32 slices moved pad_peak by 0.5 mV on that cell (3.2628 V at 16 and 32 slices, ss_hot, schematic). tests/test_slices.py checks the 20 mV bound on the committed cell and that 2 slices read high (section below). Only after that is each unit's series resistance placed (note "Steering series resistance").

## Both signs and both states
With the junction resistance of the kit's diodes in the units (note "Steering series resistance"), the NMOS slices of 16 per unit carried about 3.4 mA each in a -2 kV zap, over imax. The slice test now zaps +2 and -2 kV, unpowered and powered (1 ohm header, domain at 1.08 V, zap stepped at 10 ns), with the committed cell at ss_hot (the decks of tests/test_slices.py, 40 or 50 ns, schematic of every cell). pad_peak in V by slices per unit is given below.

| Case | 4 | 8 | 16 | 32 | 64 | 128 |
|---|---|---|---|---|---|---|
| +2 kV, unpowered | 3.4569 | 3.4283 | 3.4240 | 3.4240 | 3.4240 | 3.4240 |
| -2 kV, unpowered | 1.3912 | 1.3117 | 1.2826 | 1.2782 | 1.2790 | 1.2805 |
| +2 kV, powered | 3.3565 | 3.3360 | 3.3343 | 3.3340 | 3.3343 | 3.3343 |
| -2 kV, powered | 1.3909 | 1.3114 | 1.2823 | 1.2779 | 1.2787 | 1.2802 |

Sixteen slices hold the 20 mV bound in every case (4.4 mV from 16 to 32 in the negative zaps), while 8 do not in the negative zaps (29 mV), so the cell keeps 16. Each NMOS slice then carries about 3.4 mA at 1.33 A, over imax, but its linear slope is in series with the 7.25 ohm junction resistor of the unit and no longer moves the pad. A trial with 64 slices (0.84 mA per NMOS slice) gave the same pad and steering figures within 9 mV at every corner on hbm_pad, but 2.76 nA more pad leakage at ff_hot (26.54 against 23.79 nA for the same cell at 16 slices, before the window floor became a stack, leakage, 1.32 V, 85 C, `signoff sim`, extracted core, schematic pad) and 0.07 pF more pad capacitance at tt. Both come from the gate edges and gates of the added slice instances, which the drawn unit does not have, so more slices than the bound needs make the leakage and capacitance figures worse than the layout.
