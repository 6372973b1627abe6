# Steering series resistance

## 1 Estimate

Each steering unit carries two plain resistors on its rail side, so that its drain stays on PAD. The junction resistor (RPS from the n-well to VDD, RNS from the p-well to VSS) carries the drain junction's current. The channel resistor (RPC from the source of MPS to VDD, RNC from the source of MNL to VSS) carries the channel current. Both are repeated per unit with m, since the units are identical and their resistors are in parallel.

The kit's MOS models give a junction no series resistance of its diffusion or well. The kit's high-current ESD diodes carry one, and they are its only high-current junction data. Their I-V from 0.1 to 1.5 A was simulated at 27 C with the kit's models (`python3 model/kit_diode.py`, which writes doc/kit_diode_iv.csv, model). Each diode is built of stripes of 1.26 um by 27.78 um, one for the 2 kV cell and two for the 4 kV cell, each 0.99 to 1.02 um from the inner edge of its tap ring, as the kit's Magic layout cells draw them. The slope is the least-squares dV/dI from 0.5 to 1.5 A, above the knee.

| Diode | Perimeter (um) | V at 1.33 A | Slope (ohm) | Slope times perimeter (ohm um) |
|---|---|---|---|---|
| diodevdd_2kv, p+ in n-well | 58.08 | 12.10 | 8.32 | 483 |
| diodevdd_4kv, p+ in n-well | 116.2 | 6.56 | 4.18 | 486 |
| diodevss_2kv, n+ in p-well | 58.08 | 8.76 | 5.77 | 335 |
| diodevss_4kv, n+ in p-well | 116.2 | 4.93 | 2.91 | 339 |

The slope falls with the perimeter within 0.7 % between the 2 kV and 4 kV cells, so the resistance scales as the inverse of the perimeter at a fixed stripe width and anode-to-tap spacing. The larger figure of each pair is used: 486 ohm um for the PMOS drains and 339 ohm um for the NMOS drains. It holds only for a drain stripe 1.26 um wide with 1.0 um to its tap, which the drawn units of section 3 keep.

The contacts, vias and metal are estimated from the maximum values of the SG13G2 Process Specification (sections Contact & Via Resistances, and Resistances, Line Width Deltas, Temperature Coefficients) for the units of section 3.

| Term | PMOS unit, count and value | Ohm | NMOS unit, count and value | Ohm |
|---|---|---|---|---|
| Junction, diffusion and well | 486 ohm um over 27.0 um | 18.00 | 339 ohm um over 59.32 um | 5.71 |
| Drain contacts | 32 in parallel, 22 ohm each | 0.69 | 64 in parallel, 22 ohm each | 0.34 |
| Drain Via1 | 32 in parallel, 20 ohm each | 0.63 | 64 in parallel, 20 ohm each | 0.31 |
| Tap contacts | 64 in parallel, 22 ohm each | 0.34 | 128 in parallel, 22 ohm each | 0.17 |
| Tap Via1 | 64 in parallel, 20 ohm each | 0.31 | 128 in parallel, 20 ohm each | 0.16 |
| Metal1 straps | 2 x 0.5 sq at 0.135 ohm/sq | 0.14 | 2 x 0.5 sq at 0.135 ohm/sq | 0.14 |
| Metal2 fingers | 2 x 2 sq at 0.103 ohm/sq | 0.41 | 2 x 2 sq at 0.103 ohm/sq | 0.41 |
| Junction resistor (RPS, RNS) | | 20.5 | | 7.25 |

The channel resistor holds the same drain contacts and Via1, two source contacts and two Via1 (11 and 10 ohm) and the same metal, 23 ohm for the PMOS unit (RPC) and 22.2 ohm for the NMOS unit (RNC). The drain contacts are counted in both resistors, which overstates the junction path by about 0.1 % at most, because the channels carry about 0.1 % of the current at most (design note "Steering gate window"). These figures were planned before the cell was drawn. The count from the drawn cell, 22.7 and 7.98 ohm for the junction resistors and 439 and 238 ohm for the channel resistors, is in design note "Steering cell layout", and design/ain_esd.spice carries it. The figures of sections 2, 4 and 5 were taken with the planned values.

## 2 Largest tolerable resistance

The junction term of both unit types was scaled together by 1.25, 1.5 and 2 on the cell of section 3, and the binding cases were run: hbm_pad at ss_cold and ss_hot, +2 and -2 kV, 2 ns, and hbm_pad_powered at ff_cold (-2 kV) and ss_cold (+2 kV), 1 ohm header, 2 ns (`signoff sim signoff/ain_esd.toml BENCH -D netlists=...` on scratch netlists with 64 slices per unit and a single NMOS as the window's floor, extracted core, schematic pad). The row for 1.0 is the committed cell at every corner (section 5), whose three-high floor lowers follow and adds about 60 mV to powered_steer_pmos_vds.

| Junction term | RPS (ohm) | RNS (ohm) | steer_nmos_vds (V) | powered_steer_oxide (V) | powered_steer_pmos_vds (V) | powered_steer_nmos_vds (V) |
|---|---|---|---|---|---|---|
| 1.0 | 20.5 | 7.25 | 1.857 | 2.712 | 2.116 | 1.877 |
| 1.25 | 25.0 | 8.68 | 1.952 | 2.780 | 2.085 | 1.962 |
| 1.5 | 29.5 | 10.1 | 2.045, missed | 2.857, missed | 2.120 | 2.045, missed |
| 2.0 | 38.5 | 13.0 | 2.231, missed | 3.011, missed | 2.190 | 2.211, missed |
| Limit | | | 2.0 | 2.8 | 2.2 | 2.0 |

Every row holds up to 1.25 times the junction term (25.0 ohm per PMOS unit, 8.68 ohm per NMOS unit) and misses at 1.5 times. Two rows bind together. steer_nmos_vds and powered_steer_nmos_vds come from the +2 kV zap at ss_cold, where the PMOS units' resistance sets the pad (3.40 V) and MNU holds the pad against its source. powered_steer_oxide comes from the -2 kV zap at ff_cold, where the NMOS units' resistance sets the pad (-1.39 V) and MNU's gate on VDD faces it. gate_peak on hbm_pad stayed at or below 1.46 V throughout.

## 3 Drawn unit

The pad layout must follow these units, since the netlist carries their count, junctions and resistance. Every drain is a stripe of the kit diode's width, 1.26 um, with the channel at one end and the tap ring 1.0 um from the stripe on every side. The middle diffusions of each stack are contacted and strapped on Metal1 across the units, so that the extracted units merge into the schematic's m instances.

| Device | Units | Channel (W by L) | Drain per unit | Contacts per unit |
|---|---|---|---|---|
| PMOS on PAD (MPP), gate on follow | 60 | 0.3 um by 0.4 um | stripe 1.26 um by 12.24 um (15.42 um2, 27.0 um) | 32 contacts and 32 Via1 in one row along the stripe, n+ tap ring with 32 contacts and 32 Via1 on each long side |
| PMOS on VDD (MPS), gate on VDD | 60 | 0.3 um by 1.0 um | middle diffusion shared with MPP, strapped | source 2 contacts and 2 Via1 to VDD |
| NMOS upper (MNU), gate on VDD | 24 | 0.15 um by 0.5 um | stripe 1.26 um by 28.4 um (35.78 um2, 59.32 um) | 64 contacts and 64 Via1 in one row, p+ tap ring with 64 contacts and 64 Via1 on each long side |
| NMOS middle (MNM), gate on vdd_slow | 24 | 0.15 um by 0.15 um | middle diffusions shared, strapped | |
| NMOS lower (MNL), gate on VSS | 24 | 0.15 um by 0.15 um | middle diffusion shared, strapped | source 2 contacts and 2 Via1 to VSS |

The NMOS stripe is 0.6 um longer than the stripe of diodevss_2kv, and the PMOS stripe is 0.44 times as long as the stripe of diodevdd_2kv. The total drain perimeter on PAD is 1620 um for the PMOS (6.0 times the previous 270 um) and 1423.7 um for the NMOS (10.0 times the previous 142.6 um). The gate window devices of design note "Steering gate window" (MFP, MFQ, MFD, MFN, MFU, MFM, MFL) are single devices drawn beside the arrays.

## 4 Pad capacitance

The added pad capacitance is taken by the pad_cap bench (`make pad-cap`, that is `signoff sim signoff/ain_esd.toml pad_cap --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vdd=1.32`, 1 MHz .ac with the pad at 0.66 V, CORE open, extracted core, schematic pad), with the domain at 1.32 V and at 0 V.

| Corner | Before, powered (pF) | Before, unpowered (pF) | Committed cell, powered (pF) | Committed cell, unpowered (pF) |
|---|---|---|---|---|
| tt | 0.193 | 0.249 | 1.521 | 2.402 |
| ss_cold | 0.197 | 0.274 | 1.603 | 2.500 |
| ss_hot | 0.202 | 0.264 | 1.670 | 2.715 |
| ff_hot | 0.193 | 0.219 | 1.446 | 2.183 |
| ff_cold | 0.186 | 0.216 | 1.387 | 2.053 |

The junction areas grow with the kit diode's stripe width as well as with the perimeter (925 um2 of PMOS and 859 um2 of NMOS drain, against 66 and 53 um2 before), so the capacitance grows about 8 times, more than the 0.90 pF of the review's trial, whose units were narrower. At 150 Hz 1.7 pF is about 620 MOhm, still far above a 1 MOhm electrode. The committed-cell columns were taken with the secondary as it was before its rework. With the reworked secondary, whose 25 fF capacitor sits on the pad, make pad-cap reads 1.414 to 1.692 pF powered and 2.072 to 2.741 pF unpowered (datasheet section 10).

## 5 Steering rows of the committed cell

The steering rows were run on the committed cell at the five locked corners, both signs and both edges (hbm_pad, 20 runs) and at the three headers as well (hbm_pad_powered, 60 runs) (`signoff sim signoff/ain_esd.toml hbm_pad --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2`, the same for hbm_pad_powered, extracted core, schematic pad).

| Row | Worst | Where | Limit |
|---|---|---|---|
| steer_oxide | 1.588 V | ss_hot, +2 kV, 2 ns | 2.8 V |
| steer_nmos_vds | 1.857 V | ss_cold, +2 kV, 2 ns | 2.0 V |
| steer_pmos_vds | 1.156 V | ff_cold, +2 kV, 2 ns | 2.2 V |
| powered_steer_oxide | 2.712 V | ff_cold, 1 ohm, -2 kV, 2 ns | 2.8 V |
| powered_steer_nmos_vds | 1.877 V | ss_cold, 1 ohm, +2 kV, 2 ns | 2.0 V |
| powered_steer_pmos_vds | 2.116 V | ff_cold, 1 ohm, -2 kV, 2 ns | 2.2 V |
| gate_peak, function, secondary_vds | 1.368 V | ss_hot, +2 kV, 2 ns | 2.8, 2.8, 2.0 V |
| powered_gate_peak, powered_secondary_vds | 1.970 V | ff_cold, open, +2 kV, 2 ns | 2.8, 2.0 V |

The pad reaches +3.42 V (ss_hot, 2 ns) and -1.39 V (ff_cold and ss_cold, 2 ns) unpowered, and +4.03 V (ff_cold, open, 2 ns) and -1.39 V powered. powered_steer_oxide is MNU's gate on VDD against the negative pad, and powered_steer_pmos_vds is MFD from follow to VDD. powered_secondary_vds was 1.966 V before, so the higher positive pad costs it 4 mV. On hbm_pad a scratch run with 64 slices per unit differs by at most 9 mV (design note "Steering figures set by the instance count").

The pad leaks 24.15 nA at ff_hot and ff_cold (pad_leakage, `signoff sim signoff/ain_esd.toml leakage --corner ff_hot,ff_cold --at vdd=1.32 --at temp=85`, extracted core, schematic pad), against 22.24 nA before. The steering cell's share, the magnitudes of the currents at its VDD and VSS ports averaged as the bench averages i_pad, is 20.78 nA (6.99 nA at VDD, 13.80 nA at VSS) at both corners, against 18.88 nA before. A run of the ramp bench with two mismatch samples gave 0.024 mA at ff_hot (ramp_current), as before.

The powered zaps were also started from a pad held through 1 MOhm at VDD and at VSS, on a scratch copy of the hbm_pad_powered run deck at ff_cold, 2 ns (ngspice, extracted core, schematic pad). The worst case for the PMOS side, -2 kV from a pad idling at VDD, reads the same as the bench's own idle level.

| Idle level, zap, header | pad_peak (V) | steer_oxide (V) | steer_pmos_vds (V) | steer_nmos_vds (V) | MPP gate to drain (V) | MPP drain to source (V) |
|---|---|---|---|---|---|---|
| VDD, -2 kV, open | 1.392 | 2.698 | 2.102 | 1.481 | 1.481 | 1.893 |
| VDD, -2 kV, 10 ohm | 1.392 | 2.711 | 2.115 | 1.481 | 1.481 | 1.893 |
| VDD, -2 kV, 1 ohm | 1.392 | 2.712 | 2.116 | 1.483 | 1.483 | 1.896 |
| VSS, -2 kV, 1 ohm | 1.392 | 2.712 | 2.116 | 0.879 | 0.716 | 1.065 |
| VDD, +2 kV, 1 ohm | 3.601 | 1.452 | 1.156 | 1.696 | 0.832 | 0.741 |
| VSS, +2 kV, 1 ohm | 3.602 | 1.451 | 1.313 | 1.705 | 0.832 | 0.929 |

From a pad at VDD the negative zap puts 1.48 V on MPP's oxide and on MFN, which drags follow down with the pad, and the steering rows read as from the bench's own idle level. steer_oxide is MNU in every negative case and steer_pmos_vds is MFD.
