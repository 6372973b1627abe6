# Secondary NMOS drain above BVDSS at +2 kV

## Seen
The stress table (`make stress`, doc/stress.csv, schematic) put the secondary NMOS of pad_secondary (2.4 um by 0.13 um, drain on CORE) at 2.091 V drain to source in hbm_pad at +2 kV, rise 2 ns, ss_hot, and at 2.016 and 2.022 V at ss_cold. With the extracted core, which signoff simulates, gate_peak was 2.135 V at ss_hot and 2.065 V at ss_cold, 10 ns edge (`signoff sim signoff/ain_esd.toml hbm_pad --corner CORNER`). The SG13G2 Process Specification (section Process Control Parameters, NMOS) gives a BVDSS of at least 2.0 V at VGS = 0. The models show no breakdown, so every row passed, and gate_peak holds to the 2.8 V oxide limit alone.

## Cause
CORE peaks in the first 1.3 ns, before GATE is up. At ss_cold with the 10 ns edge the peak falls at 1.28 ns, with the pad at 2.41 V and GATE at 0.81 V. The secondary barely conducts then, so CORE follows the pad behind the rppd resistor and the capacitance on CORE, mostly the front-end gate. A device that conducts under gate bias also snaps back below its off-state BVDSS, so the margin matters more than the row's.

## Fix
rppd is 2 um by 16 um (about 2.1 kOhm at tt) in place of 2 um by 8 um (1.07 kOhm). A wider secondary does not reach the same figure inside the 30 nA pad row, because its leakage grows faster than its width. The candidates below were run with the extracted core and the schematic pad cells (hbm_pad, both edges, +2 kV), pad leakage at ff_hot and pad capacitance at tt with schematic cells.

| Candidate | Worst CORE (V) | Where | pad_leakage ff_hot (nA) | Pad capacitance tt (pF) |
|---|---|---|---|---|
| 2.4 um, rppd 1.07 kOhm (before) | 2.135 | ss_hot, 2 ns | 26.05 | 0.128 |
| 3.6 um, ng 1 | 1.993 | ss_cold, 10 ns | 28.34 | 0.129 |
| 4.8 um, ng 1 | 1.939 | ss_cold, 10 ns | 30.97 | 0.130 |
| 4.8 um, ng 4 | 1.980 | ss_cold, 10 ns | 28.48 | 0.129 |
| 6 um, ng 8 | 1.961 | ss_cold, 10 ns | 29.49 | 0.130 |
| rppd 1.6 kOhm (l = 12 um), 2.4 um | 1.930 | ss_cold, 10 ns | 26.05 | 0.129 |
| rppd 2.1 kOhm (l = 16 um), 2.4 um | 1.810 | ss_cold, 10 ns | 26.05 | 0.130 |

The steering rows moved by less than 2 mV in every candidate. The cost of the larger resistor is its thermal noise, 72 nV rms from 0.5 to 150 Hz at 27 C in place of 51.5 nV. That is well below the thermal noise of a 1 MOhm electrode, and the datasheet gives it at every corner from the model bench.
