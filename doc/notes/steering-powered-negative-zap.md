# Steering PMOS in a powered negative zap

## Seen
With the domain at the corner supply behind a 1 ohm header, a -2 kV pad zap at ff_cold, rise 2 ns, put 3.009 V from drain to source and across the gate oxide of the steering PMOS, against 2.2 V (powered_steer_pmos_vds) and 2.8 V (powered_steer_oxide) (hbm_pad_powered, `signoff sim`, extracted core, schematic pad). The pad went to -1.69 V while VDD stayed at 1.32 V. The upper steering NMOS, gate on VDD and drain on PAD, had the same 3.009 V across its oxide. Unpowered, the same zap gives 1.69 V, because VDD then starts at 0 V.

## Cause
The PMOS had its gate and source on VDD and its drain on PAD, so it held the whole rail-to-pad voltage. Of the 1.69 V below VSS, 0.60 V was the drop on the NMOS units' series resistance (20 units of 9.3 ohm), and the rest their drain junctions. Any pad-facing gate on VDD sees VDD less the pad, which stays under 2.8 V only while the pad stays above -1.48 V.

## Fix
Three changes, each needed for its own figure:

1. The PMOS is a two-high stack in each of its 60 units. MPS, on VDD, keeps its gate on VDD. MPP, on PAD, has its gate on follow, which RF (rppd, about 10 kOhm) feeds from PAD and the MFC junction holds to about -0.9 V (design note "Pad follower held too low"). In a negative zap MPP is on and takes pmos_mid to about -0.5 V, so MPS holds VDD to pmos_mid and MPP holds pmos_mid to PAD. In a positive zap follow rises with PAD and MPP is off, while its drain junction still carries the current into the well. A gate on VSS would instead see the whole positive pad (3.26 V unpowered, 3.88 V powered).
2. The NMOS units have twice the drain contacts and Via1 and twice the tap contacts (4.92 ohm per unit in place of 9.3), and there are 24 of them in place of 20, which keeps the powered negative pad at -1.33 V.
3. MPS is 1.0 um long in place of 0.4 um. The stack alone did not lower the PMOS leakage, since follow sits at the pad and MPS still has VDD less the pad across it, and the added NMOS units cost 2.1 nA.

The NMOS stack became three-high in the same change, for the charged-rail overshoot (design note "Steering NMOS under a charged-rail overshoot").

## Figures
Every figure below is the worst of hbm_pad_powered at the named corner, over the header open, 10 ohm and 1 ohm, rise 2 and 10 ns, and +2 and -2 kV (`signoff sim signoff/ain_esd.toml hbm_pad_powered --corner CORNER -j 1`, extracted core, schematic pad).

| Corner | steer_oxide (V) | steer_nmos_vds (V) | steer_pmos_vds (V) |
|---|---|---|---|
| tt | 2.496 | 1.622 | 1.674 |
| ss_cold | 2.407 | 1.758 | 1.524 |
| ss_hot | 2.324 | 1.607 | 1.563 |
| ff_hot | 2.564 | 1.574 | 1.780 |
| ff_cold | 2.647 | 1.595 | 1.837 |
| Limit | 2.8 | 2.0 | 2.2 |

The oxide and PMOS figures come from the -2 kV zap and the NMOS figure from the +2 kV zap with the header open. The case that failed first (ff_cold, 1 ohm, -2 kV, 2 ns) now reads 2.647 V of oxide, which is MNU's gate on VDD against the pad at -1.33 V, and 1.837 V on MPS. The unpowered rows on hbm_pad, at the five corners, both signs and both edges (`signoff sim signoff/ain_esd.toml hbm_pad --corner CORNER -j 1`, extracted core, schematic pad), are given below.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| steer_oxide | 1.578 V | ss_hot, +2 kV, 2 ns | 2.8 V |
| steer_nmos_vds | 1.685 V | ss_cold, +2 kV, 2 ns | 2.0 V |
| steer_pmos_vds | 1.020 V | ff_cold, +2 kV, 2 ns | 2.2 V |
| gate_peak, function, secondary_vds | 1.617 V | ss_cold, +2 kV, 10 ns | 2.8, 2.8, 2.0 V |
| pad_peak | 3.263 V | ss_hot, +2 kV, 2 ns | none |

The pad leaks 22.22 nA at ff_hot and ff_cold (leakage, 1.32 V, 85 C, `signoff sim`, schematic), against 26.06 nA before, and its net current rises from 3.09 to 11.19 nA because the NMOS share grew while the PMOS share fell. Of the 22.22 nA, 6.1 nA is the PMOS units, 12.8 nA the NMOS units and 3.3 nA the secondary. The added pad capacitance is 0.188 pF with the domain at 1.32 V and 0.272 pF unpowered (pad_cap, tt, `signoff sim signoff/ain_esd.toml pad_cap --corner tt --at vdd=1.32`, schematic), against 0.130 and 0.243 pF before. The drain perimeters on PAD are 142.6 um (NMOS) and 270 um (PMOS) (junction bench).

## Open points
The series resistance margin sweep of design note "Steering series resistance" was run on the previous cell and not repeated. The oxide row now binds at the NMOS resistance, with 0.15 V left at ff_cold, so the NMOS unit tolerates much less added resistance than the 17 ohm found there. The secondary's own powered figures (powered_gate_peak, powered_secondary_vds) are not changed by this cell.
