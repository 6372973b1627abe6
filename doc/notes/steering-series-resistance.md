# Steering series resistance

## 1 Estimate

Each steering unit carries one plain resistor for its contacts, vias and metal, on the rail side so that its drain stays on PAD. The estimate uses the maximum values of the SG13G2 Process Specification (sections Contact & Via Resistances, and Resistances, Line Width Deltas, Temperature Coefficients) and the drawn units of section 3. The NMOS unit has twice the drain width of the PMOS unit and twice its contacts, because it carries the whole negative zap (design note "Steering PMOS in a powered negative zap").

| Term | PMOS unit, count and value | Ohm | NMOS unit, count and value | Ohm |
|---|---|---|---|---|
| Drain contacts | 8 in parallel, 22 ohm each | 2.75 | 16 in parallel, 22 ohm each | 1.38 |
| Drain Via1 | 8 in parallel, 20 ohm each | 2.50 | 16 in parallel, 20 ohm each | 1.25 |
| Tap contacts | 12 in parallel, 22 ohm each | 1.83 | 24 in parallel, 22 ohm each | 0.92 |
| Tap Via1 | 12 in parallel, 20 ohm each | 1.67 | 24 in parallel, 20 ohm each | 0.83 |
| Metal1 straps | 2 x 0.5 sq at 0.135 ohm/sq | 0.14 | 2 x 0.5 sq at 0.135 ohm/sq | 0.14 |
| Metal2 fingers | 2 x 2 sq at 0.103 ohm/sq | 0.41 | 2 x 2 sq at 0.103 ohm/sq | 0.41 |
| Total | | 9.30 | | 4.92 |

The process specification gives no sheet resistance for silicided Activ or for the wells, so those terms are not in the estimate. They must fit in the margin of section 2, which the drawn pad must confirm.

## 2 Largest tolerable resistance

The sweep below was run on the previous cell (single PMOS on VDD, two-high NMOS, 9.3 ohm on both units) and has not been rerun for the stacked cell of section 3. The stacked cell's NMOS units bind sooner, since the powered negative zap holds VDD to PAD under 2.8 V only while the pad stays above -1.48 V (design note "Steering PMOS in a powered negative zap").

The resistance of every unit was swept once, with 16 slices, and hbm_pad was run at both polarities and edges (`signoff sim signoff/ain_esd.toml hbm_pad --corner CORNER` on an edited build/netlist/pad_steer.spice, schematic). The binding figure at each setting is given below.

| PMOS units (ohm) | NMOS units (ohm) | Corners | Binding figure |
|---|---|---|---|
| 9.3 | 9.3 | all five | steer_nmos_vds 1.764 V, ss_hot |
| 16 | 16 | ss_hot, ss_cold | steer_pmos_vds 2.121 V, ss_cold, -2 kV |
| 17 | 17 | all five | steer_pmos_vds 2.186 V, ss_cold, -2 kV |
| 18 | 18 | ss_hot, ss_cold | steer_pmos_vds 2.251 V, ss_cold, -2 kV, missed |
| 23 | 9.3 | all five | steer_nmos_vds 1.997 V, ss_cold, +2 kV |
| 30 | 9.3 | ss_hot, ss_cold | steer_nmos_vds 2.145 V, ss_cold, +2 kV, missed |

Every row holds up to 17 ohm per unit on both device types, which leaves 7.7 ohm per unit for the terms that the estimate leaves out. The NMOS units bind first, because the -2 kV discharge flows through their 20 units, while the +2 kV discharge shares 60 PMOS units. The PMOS units alone hold up to 23 ohm. gate_peak stayed at or below 2.27 V throughout.

## 3 Drawn unit

The pad layout must follow these units, since the netlist carries their count and junctions.

| Device | Units | Channel (W by L) | Drain per unit | Contacts per unit |
|---|---|---|---|---|
| PMOS on PAD (MPP), gate on follow | 60 | 0.3 um by 0.4 um | 0.72 um by 1.53 um (1.1 um2, 4.5 um) | 2 x 4 contacts and Via1, n+ tap ring of 12 contacts and 12 Via1 |
| PMOS on VDD (MPS), gate on VDD | 60 | 0.3 um by 1.0 um | shared middle diffusion, not contacted | source contacted to VDD |
| NMOS upper (MNU), gate on VDD | 24 | 0.15 um by 0.5 um | 1.44 um by 1.53 um (2.2 um2, 5.94 um) | 4 x 4 contacts and Via1, p+ tap ring of 24 contacts and 24 Via1 |
| NMOS middle (MNM), gate on vdd_slow | 24 | 0.15 um by 0.15 um | shared middle diffusions, not contacted | |
| NMOS lower (MNL), gate on VSS | 24 | 0.15 um by 0.15 um | shared middle diffusion, not contacted | source contacted to VSS |

## 4 Pad capacitance

The figures of this section are of the previous cell. The stacked cell of section 3 adds 0.188 pF with the domain at 1.32 V (design note "Steering PMOS in a powered negative zap").

The added pad capacitance was taken from a 1 MHz .ac run with the pad at 0.66 V and VDD at 1.32 V, at tt and 27 C, as the imaginary part of the pad source current. The cells were pad_steer and pad_secondary from build/netlist, with GATE on VSS.

| Load on PAD | Capacitance (pF) |
|---|---|
| pad_steer | 0.124 |
| pad_steer and pad_secondary, CORE open | 0.128 |
| The same, CORE loaded by the front-end gate of the benches | 0.250 |

At ff and 85 C the pad cell reads 0.125 pF, and at ss and -20 C 0.131 pF. With 2 slices in place of 16 the pad cell reads 0.110 pF, so about 0.02 pF of the figure is the gate and gate-edge capacitance of the slice instances and the drawn value is lower.
