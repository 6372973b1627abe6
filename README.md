# ain_esd

ain_esd is the ESD protection of one analog input pad and its 1.2 V supply domain on IHP SG13G2, built from sg13_lv transistors and the kit's passives. It serves a wearable biopotential front end whose analog domain is power-gated many times a second, so the rail clamp must stay off through every wake-up and the pad must leak little.

The rail clamp is an RC-triggered BigFET. A rhigh resistor and a cap_cmim capacitor detect a fast rise of VDD, a three-stage inverter chain with a slow-release hold node drives the gate, and a two-high stack of multi-finger NMOS carries the discharge. At the pad, gate-tied PMOS and NMOS steer the current into the rails through their drain junctions and channels. Behind the pad, a 1 kOhm rppd resistor feeds a secondary NMOS at the protected gate (CORE), whose gate is the clamp's GATE net, so it conducts through its channel during a zap and is off in operation.

```
 VDD ──┬──────────────┬───────────────┬────────────────────────┐
       │              │ rhigh         │                        │
   pad_steer P        ├── TRIG ──► clamp_driver ──► GATE ──► clamp_bigfet
       │              │ cap_cmim      (3 stages)     │        (stack of 2)
 PAD ──┤              │                              │           │
       │   rppd       │                              │           │
       ├───/\/\/──── CORE ──► front-end gate         │           │
       │              │                              │           │
   pad_steer N    pad_secondary NMOS ◄── GATE ───────┘           │
       │              │                                          │
 VSS ──┴──────────────┴──────────────────────────────────────────┘
```

## 1 Results

Each figure below is the worst over the five corners (and the 8 mismatch samples of the ramp) from `signoff run signoff/ain_esd.toml`, as `make check` runs it, on the schematic netlists. No layout is drawn yet, so no figure is extracted, and rail_peak stands on the pending list until it is.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| rail_peak, 2 kV into VDD | at most 2.4 V | 2.084 V | ss_hot, 2 ns edge | schematic |
| gate_peak, 2 kV pad to VSS, either sign | at most 2.8 V | 2.403 V | ss_hot, +2 kV, 2 ns edge | schematic |
| function_typ, +2 kV pad to VSS | at most 2.8 V | 2.149 V | tt, 2 ns edge | schematic |
| function, +2 kV pad to VSS | at most 2.8 V | 2.403 V | ss_hot, 2 ns edge | schematic |
| hold, GATE above half the rail | at least 400 ns | 1434 ns | ff_hot, 2 ns edge | schematic |
| ramp_current, 5 us ramp to 1.32 V | at most 1 mA | 0.032 mA | ff_hot, 8 samples | schematic |
| clamp_leakage, 1.32 V, 85 C | at most 2 uA | 1.432 uA | ff_cold at 85 C | schematic |
| pad_leakage, pad at 0.66 V, 85 C | at most 30 nA | 20.53 nA | ff_hot | schematic |
| total_leakage, 1.2 V, 27 C | at most 0.5 uA | 0.032 uA | tt | schematic |
| model_agreement | at most 10 % | not built | | model |

The worst pad peak at +2 kV is 4.14 V (ss_hot, hbm_pad, schematic), which is above the drain breakdown of the steering NMOS that faces it. The kit's models show no breakdown, and that finding, the stress table and the series resistance of the steering junctions stand on the pending list.

## 2 Use

The main job is the whole-IP zap, 2 kV from the pad to VSS at the typical corner:

    make zap

The tests and the whole sign-off, as CI runs them:

    make check

`make check` builds the five leaf netlists from the xschem schematics, runs the short tests under tests/, and then runs `signoff run signoff/ain_esd.toml`. `make sweep` records the length sweeps that sized the BigFET and the pad devices (doc/length_sweep.csv, doc/bigfet_options.csv and doc/plots/length_sweep.png).

## 3 Tools

The project needs these tools on the path:

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | simulation, with the kit's OSDI models |
| xschem | netlists of the leaf cells |
| python3 with numpy, matplotlib and pytest | measurements, sweeps and tests (requirements.txt) |

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on signoff/pending, which lists every row, cell and planted fault not yet built or met, with its reason.

## 4 Source tree

The tree follows the flow from schematic to sign-off.

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and the SPICE levels rail_clamp.spice and ain_esd.spice |
| bench/ | ngspice benches, the HBM fixture and the measurement scripts |
| model/ | length sweeps and kit helpers |
| signoff/ | configuration, the copy of the locked limits, pending |
| tests/ | short tests, with their inputs in tests/cases |
| doc/ | design review table, design notes, sweep tables and plots |
