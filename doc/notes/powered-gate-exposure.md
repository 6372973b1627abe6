# Protected gate exposed in a powered pad zap

## Seen
With the domain at the corner supply behind a 1 ohm header, a +2 kV zap from PAD to VSS took CORE to 3.137 V at ff_cold with the 10 ns edge (hbm_pad_powered, zap 2000, rise 10, header 1, extracted core, schematic pad), against the specification's 2.8 V and the 2.0 V of powered_secondary_vds. CORE came back to 2.03 V at 1.17 us, after the driver's timed hold had let GATE fall.

## Cause
The secondary's gate was the clamp's GATE net alone. In a powered zap the header and the 100 pF decoupling hold the rail at first, the pad needs only a junction drop above it, and CORE passes 2.0 V about 0.7 ns after the step while VDD leads TRIG by 0.13 V. GATE comes too late for CORE. In the tail the HBM current keeps the pad near VDD plus a junction drop until about 1.2 us, after the hold. A detector referred to VDD fires too late too, because the late clamp lets the rail itself reach 2.0 to 2.8 V.

## Fix
The secondary is now also turned on by the pad condition, referred to TRIG. Before the zap the trigger capacitor holds TRIG at the supply for about its time constant, and in operation TRIG equals the rail, so CORE never exceeds it by a threshold except in a zap.

The cell pad_secondary gained a TRIG port, which rail_clamp brings out. Its devices are listed below.

| Device | Size | Between | Purpose |
|---|---|---|---|
| RISO | rppd 2 um by 16 um, 2.1 kOhm | PAD, CORE | isolation, unchanged |
| MSEC | sg13_lv_nmos 2.4 um by 0.13 um | CORE, VSS, gate SG | the secondary, unchanged |
| MDET | sg13_lv_pmos 4 um by 0.2 um, well on CORE | CORE to SG, gate TRIG | detector, on once CORE passes TRIG by a threshold |
| RSG | rhigh 0.5 um by 18 um, about 50 kOhm | GATE to SG | GATE's path to SG, and SG's pull-down in operation |

RSG lets both paths drive the one secondary. In a powered zap GATE is held low by the driver's last-stage NMOS, and the detector lifts SG against the 50 kOhm, which puts at most about 40 uA into GATE. In an unpowered zap GATE lifts SG through RSG, while the detector, with TRIG still near 0 V, already follows CORE. SG is MDET's drain, a p+ junction in the well on CORE, so GATE can lift SG to at most a diode drop above CORE (GATE 1.95 V, SG 1.35 V and CORE 1.33 V at ss_hot, +2 kV, 2 ns, from the independent review's scratch copy of hbm_pad). The BigFET gate sees only MSEC's few femtofarads behind 50 kOhm. MDET's well is on CORE so that no junction faces TRIG. In a negative zap its drain junction to the well conducts from SG through RSG, which leaves SG a few tenths of a volt below VSS and MSEC off.

The attempts are listed below (hbm_pad_powered, +2 kV, extracted core, schematic pad). The initial spike at the 2 ns edge sets the worst case, where CORE peaks 0.45 ns after the step, before GATE is up. Larger RSG slowed SG, and a wider MSEC or a larger rppd bought little.

| Detector | RSG | Other | ff_cold, 1 ohm, 10 ns (V) | ss_hot, open, 2 ns (V) | ff_cold, open, 2 ns (V) |
|---|---|---|---|---|---|
| none (before) | | | 3.137 | | |
| 2 um by 0.5 um | 50 kOhm | | 2.014 | 2.089 | |
| 2 um by 0.5 um | 200 kOhm | | 2.033 | 2.202 | |
| 8 um by 0.5 um | 50 kOhm | | 1.930 | 1.969 | |
| 8 um by 0.5 um | 25 kOhm | | 1.948 | 1.958 | |
| 16 um by 0.5 um | 50 kOhm | | 1.906 | 1.943 | |
| 6 um by 0.3 um | 50 kOhm | | 1.891 | 1.873 | 1.992 |
| 6 um by 0.3 um | 50 kOhm | rppd 3.15 kOhm | | | 1.967 |
| 6 um by 0.3 um | 50 kOhm | MSEC 3.6 um | | | 1.975 |
| 10 um by 0.3 um | 50 kOhm | | | | 1.969 |
| 4 um by 0.2 um (built) | 50 kOhm | | 1.873 | 1.844 | 1.966 |

The sizes of the built cell were run at every corner, header 0 (open), 10 and 1 ohm, rise 2 and 10 ns, zap +2000 and -2000 V (`signoff sim signoff/ain_esd.toml hbm_pad_powered`, 60 runs, extracted core, schematic pad). No run missed powered_gate_peak or powered_secondary_vds. The worst figure of each corner is given below, with the shortest powered hold of the positive zaps.

| Corner | Worst CORE, +2 kV (V) | Where | Worst CORE, -2 kV (V) | Shortest hold (ns) |
|---|---|---|---|---|
| tt | 1.913 | open, 2 ns | 0.874 | 1147 (open, 10 ns) |
| ss_cold | 1.860 | open, 2 ns | 0.934 | 1314 (open, 10 ns) |
| ss_hot | 1.844 | open, 2 ns | 0.924 | 1260 (1 ohm, 10 ns) |
| ff_hot | 1.949 | open, 2 ns | 0.787 | 716 (open, 10 ns) |
| ff_cold | 1.966 | open, 2 ns | 0.912 | 484 (open, 10 ns) |

The case that failed first now reads 1.873 V, and its hold is 1124 ns (ff_cold, 1 ohm, 10 ns). With an open header the rail discharges into the clamp and TRIG follows it down, so the hold is shorter, while CORE stays below 2.0 V over the whole 2 us window. The steering figures of the same runs are those of the steering cell as before (3.009 V across the steering PMOS at -2 kV, ff_cold, 1 ohm, 2 ns, and 2.451 V on the steering NMOS stack at +2 kV, ff_hot, open, 2 ns), so powered_steer_oxide, powered_steer_pmos_vds and powered_steer_nmos_vds still missed in these runs. The revised steering cell (design note "Steering PMOS in a powered negative zap") meets them, and with both cells in place CORE still peaks at 1.966 V at ff_cold, open, 2 ns (signoff sim of hbm_pad_powered at ff_cold, ff_hot and ss_cold, every header, edge and sign, extracted core, schematic pad).

The other rows were run with the built cell, extracted core and schematic pad, as listed below.

| Row | Run | Figure |
|---|---|---|
| gate_peak, function, secondary_vds | hbm_pad, five corners, +2 and -2 kV, 2 and 10 ns | 1.330 V at ss_hot, +2 kV, 2 ns (1.810 V before) |
| pad_leakage | leakage, ff_hot and ff_cold | 26.08 nA at ff_cold (26.06 nA before) |
| Pad leakage with the pad at VDD | leakage, ff_hot and ff_cold, pad_level 1.32 V, 1.32 V, 85 C | 23.65 nA at ff_cold, 9.48 nA of it in pad_secondary |
| total_leakage | leakage, tt, ff_hot and ff_cold, 1.2 V, 27 C | 0.180 uA at ff_cold (0.037 uA at tt) |
| clamp_leakage | leakage, same runs | 1.753 uA at ff_cold |
| ramp_current | ramp, five corners, 8 samples | 0.027 mA at ff_hot, sample 5 |
| release_current, release_falls | release, event 2, header 1, rise 2, ff_hot and ff_cold | 1.68 uA and one fall at ff_hot |

The detector adds about 0.02 nA to the pad leakage at mid-supply, where its gate is 0.66 V above its source. With the pad at VDD its gate-source voltage is zero and it leaks 3.2 nA into GATE at ff and 85 C in that cell alone, and about 5.7 nA in the leakage bench at ff_hot with pad_level at 1.32 V (the secondary's share rises from 3.36 to 9.07 nA, independent review, extracted core, schematic pad) (5.0 nA if TRIG sits 20 mV below the rail), from an operating point of pad_secondary alone with the front-end gate removed. On the 5 us ramp TRIG lags the rail by tens of millivolts and CORE is at most the rail, so the detector stays off and puts no load on TRIG beyond its gate capacitance.

The peak voltages of the new devices were read from reruns of the worst decks of these sweeps. MDET saw at most 1.53 V drain to source (limit 2.2 V) and 2.22 V gate to source (ff_cold, -2 kV, 1 ohm, 2 ns, with TRIG at the rail and CORE at -0.91 V, against the 2.8 V oxide limit). MSEC saw at most 1.97 V drain to source, its figure in powered_secondary_vds, and 1.35 V gate to source. The planted fault secondary_gate_on_vss, regenerated for the new cell, still fails gate_peak: CORE reaches 3.070 V at tt, +2 kV, 2 ns (hbm_pad on a patched copy, extracted core, schematic pad).

The margin is smallest at the fast corners with the open header and the 2 ns edge (34 mV at ff_cold). A larger margin would need a detector that fires below TRIG plus one PMOS threshold, or more capacitance on CORE, which adds to the pad capacitance.

## Idle level of the pad

The runs above start with the pad where the leakages leave it, about 0.57 V. An input that idles at VDD or at VSS through its electrode is a normal state, so hbm_pad_powered now holds the pad at VDD (idle = 1) or at VSS (idle = -1) through 1 MOhm, or leaves it at its own level (idle = 0), and prints the oxide figures of the detector and the secondary. From VDD the cell above reached 2.003 V on CORE at ss_cold_high behind 1 ohm with the 10 ns edge, and a trial with a capacitor from CORE to SG reached 2.17 V at ss_cold_high_bcs with the header open and the 2 ns edge. The cell was reworked for it, as described in the design note "Secondary at the top of the supply and from every idle level", which also gives the oxide figures from each idle level.
