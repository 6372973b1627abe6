# Steering gate window

## Seen
With the pad-side PMOS gate (follow) fed from PAD through RF alone, MPP was off through every positive zap, and the positive discharge was carried by the drain junctions only. A first window with a single diode-connected PMOS from PAD to follow and a 1 um by 0.5 um pull-down from follow to VDD left MPP at 0.43 V of source-gate voltage at the pad peak and 0.18 mA of channel current (hbm_pad, tt, +2 kV, 2 ns, scratch netlist with 16 slices, `signoff sim -D netlists=...`, extracted core, schematic pad), because RF (10 kOhm) held follow up against the weak pull-down. With two diode-connected PMOS in the clamp and the pull-down 1 um by 0.3 um, the powered -2 kV zap at ff_cold, 1 ohm, 2 ns put 2.209 V on the pull-down from follow to VDD against the 2.2 V of powered_steer_pmos_vds (same bench setup on hbm_pad_powered), and the pad fell to -1.47 V, so MNU's oxide reached 2.793 V against 2.8 V. A single diode-connected NMOS (0.6 um by 0.13 um, gate and drain on VSS) then held follow about 0.7 V below VSS, but the stress table put 2.758 V from drain to source on it in a +2 kV zap against 2.0 V (`make stress`, bench/stress.py over hbm_pad and hbm_vdd at the five corners, schematic of every cell), since follow rises to about PAD less two thresholds.

## Cause
The pull-down has VDD on one side and follow on the other. In a powered negative zap follow was held about 0.9 V below VSS by the MFC junction, so the pull-down held the whole 1.32 V of rail plus that 0.9 V. A junction cannot hold follow much higher at 0.1 mA, since its forward drop at that current is 0.8 to 0.9 V at -20 C. The oxide figure came from the junction resistance of the NMOS units at 8 times their previous perimeter (design note "Steering series resistance"). A floor device from follow to VSS faces the whole positive follow, as the steering NMOS faces the pad.

## Fix
The window holds follow between PAD - 2.8 V and PAD - |Vtp| through a positive zap, and near PAD in operation:

| Device | Size | Nets | Role |
|---|---|---|---|
| RF, rppd | 1 um by 114 um, about 30 kOhm | PAD to follow | holds follow at PAD in operation, so MPP is off with no current |
| MFP, MFQ, diode-connected PMOS in series | 0.3 um by 0.4 um each | PAD to follow | fixed-drop clamp, follow no lower than PAD less two thresholds |
| MFD, PMOS with its gate on VDD | 2 um by 0.3 um | follow to VDD | pulls follow down once it passes VDD by a threshold, so MPP conducts |
| MFN, diode-connected NMOS | 0.3 um by 0.13 um | follow to PAD | fast downward path, follow no higher than PAD plus a threshold |
| MFU, MFM, MFL, NMOS stack with gates on VDD, vdd_slow and VSS | 0.6 um by 0.5, 0.15 and 0.15 um | follow to VSS | holds follow about 0.8 V below VSS in a negative zap, in place of MFC, and shares a positive follow over three devices as the NMOS unit shares the pad |

In operation follow equals PAD, which lies between VSS and VDD, so MFP, MFQ and MFN have no voltage across them, MFD has its gate at or below its source, MFL is off as MNL is, and MPP is off. RF is three times longer than before, since MFN now carries the downward edge.

The NMOS units were then grown to 10 times their previous perimeter. The figures of the committed cell are in design note "Steering series resistance", and the stress table (doc/stress.csv) holds every window device.

## Channel and junction currents
The benches print the channel and junction currents of both polarities where the pad first reaches 0.999 of its peak. ngspice reads no terminal current inside a subcircuit, so the currents are the saved currents of the four series resistors (@r[i] of RPS, RPC, RNS and RNC). The junction current leaves the units through RPS or RNS, and the channel current through RPC or RNC, since the stack's rail-side source is on its own resistor.

The currents below are the range over the committed cell's runs of section 5 of design note "Steering series resistance" (hbm_pad at five corners and both edges, hbm_pad_powered also at three headers, extracted core, schematic pad). mpp_vsg_peak is MPP's source-gate voltage at the same time.

| Case | PMOS channel (mA) | PMOS junction (mA) | NMOS channel (mA) | NMOS junction (mA) | mpp_vsg_peak (V) |
|---|---|---|---|---|---|
| +2 kV, unpowered | 0.36 to 1.08 | 1201 to 1293 | under 0.001 | under 0.01 | 0.64 to 0.83 |
| -2 kV, unpowered | under 0.001 | under 0.01 | 0.52 to 1.19 | 1201 to 1293 | -0.42 to -0.53 |
| +2 kV, powered | 0.13 to 0.89 | 249 to 1099 | under 0.001 | under 0.3 | 0.44 to 0.75 |
| -2 kV, powered | under 0.001 | under 0.01 | 0.74 to 1.46 | 1201 to 1292 | -0.50 to -0.60 |

Both channels conduct at the peak of their own polarity, and each carries at most about 0.1 % of the junction's current, as the 18 um (PMOS) and 3.6 um (NMOS) of channel set by pad_leakage allow. The channel current grows with MPP's source-gate voltage, which is lowest at ss_hot behind 10 ohm with the 10 ns edge (0.44 V, 0.13 mA). In a powered positive zap the pad peaks 1.4 to 4.1 ns after the step, while the charged rail overshoots and before the zap's current has peaked, so the junction current read there is lower.
