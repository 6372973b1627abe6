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
Each drawn unit's drain junction is netlisted as 16 slices of equal area and perimeter. One slice stays on the unit's own device. The other 15 sit on minimum-width kit instances (MPJ, MNJ) whose drain, gate and source are all on PAD, so their channels carry no current. Doubling to 32 slices moves pad_peak by 0.5 mV, and tests/test_slices.py checks the 20 mV bound on the drawn cell (3.2628 V at 16 and 32 slices, ss_hot, schematic) and that 2 slices read high. Only after that is each unit's series resistance placed (note "Steering series resistance").
