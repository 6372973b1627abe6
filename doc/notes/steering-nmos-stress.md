# Steering NMOS beyond breakdown at +2 kV

## Seen
The first-cut pad cell took the pad to 4.14 V at +2 kV, ss_hot, rise 2 ns (`signoff sim signoff/ain_esd.toml hbm_pad --corner ss_hot`, schematic). The single steering NMOS, off with its gate on VSS and a 0.15 um channel, had those 4.14 V across its thin oxide and from drain to source, against the process specification's BVDSS of 2.0 to 2.7 V at minimum length. The models show no breakdown, so every row passed.

A first repair with 40 PMOS units (20 of 0.8 um, 20 of 0.3 um), a two-high NMOS at 0.15 um and 16 junction slices met the new rows at 8.7 ohm per unit (steer_nmos_vds = 1.908 V at ss_cold), but missed at 12 ohm (2.011 V at ss_cold, rise 2 ns, same bench, schematic). That left under 3 ohm per unit for the well and silicide terms that the process specification does not list.

## Cause
The off NMOS faced the whole pad. In the two-high stack, the upper device's drain-source voltage is the pad-to-VDD drop plus its own threshold with body effect, so it follows the PMOS drop and its series resistance.

## Fix
The steering NMOS is a two-high stack in each of its 20 units, upper gate on VDD and lower gate on VSS. The upper device is 0.5 um long, which lowers its threshold and the drop across it. The PMOS is 60 units of 0.3 um by 0.4 um, which lowers the pad-to-VDD drop and leaks about as much as the 40 mixed units. With 16 slices and 9.3 ohm per unit, the worst figure of each row at each corner is given below (hbm_pad, both polarities and edges, `signoff sim signoff/ain_esd.toml hbm_pad --corner CORNER`, schematic).

| Corner | gate_peak (V) | pad_peak (V) | steer_oxide (V) | steer_nmos_vds (V) | steer_pmos_vds (V) |
|---|---|---|---|---|---|
| tt | 1.950 | 3.116 | 1.660 | 1.601 | 1.660 |
| ss_cold | 2.022 | 3.209 | 1.688 | 1.711 | 1.688 |
| ss_hot | 2.091 | 3.263 | 1.764 | 1.764 | 1.609 |
| ff_hot | 1.853 | 3.044 | 1.712 | 1.712 | 1.609 |
| ff_cold | 1.857 | 3.027 | 1.688 | 1.536 | 1.688 |
| Limit | 2.8 | none | 2.8 | 2.0 | 2.2 |

The NMOS figures come from the +2 kV zap and the PMOS figures from the -2 kV zap. The NMOS figure is the larger of the two stacked devices. A run of make stress (doc/stress.csv, schematic) shows that it is the lower device at ss_hot (1.764 V) and the upper device only at ss_cold (1.711 V). The pad leaked 26.05 nA at ff_hot (`signoff sim signoff/ain_esd.toml leakage --corner ff_hot`, schematic), of which an operating point of the cells alone at ff and 85 C gives 12.0 nA to the PMOS, 10.7 nA to the NMOS units and 3.3 nA to the secondary. The NMOS share did not change when the stack was added, so it is the drain junctions and not the channels. The pad still sits at 3.0 to 3.3 V at +2 kV, so every device on it holds less than the pad voltage only because of the stack.
