# ain_esd

ain_esd is the ESD protection of one analog input pad and its 1.2 V supply domain on IHP SG13G2, built from sg13_lv transistors and the kit's passives. It serves a wearable biopotential front end whose analog domain is power-gated many times a second, so the rail clamp must stay off through every wake-up no steeper than the 5 us ramp of datasheet section 5, and the pad must leak little.

The rail clamp is an RC-triggered BigFET. A rhigh resistor and a cap_cmim capacitor detect a fast rise of VDD, a three-stage driver drives the gate: its first stage holds for at least 1 us on a capacitor released by a weak long NMOS, its second stage lets go slowly through a 250 kOhm rhigh, and a 9.6 pF boost capacitor from VDD to GATE both speeds the turn-on from a charged rail and slows the rail's recovery at release, so a powered firing ends, and a two-high stack of multi-finger NMOS carries the discharge. At the pad, two-high PMOS units to VDD and three-high NMOS units to VSS steer the current into the rails through their drain junctions and channels together, so that no device sees the whole pad voltage from either state of the domain. Each unit's drain is a stripe of the kit ESD diode's width, 1.26 um with 1.0 um to its tap, long enough (27.0 um of perimeter per PMOS unit, 59.3 um per NMOS unit) that the junction resistance taken from the kit's high-current diodes, 486 and 339 ohm um, keeps every steering device within its oxide and breakdown limits. The pad-side PMOS gate is held in a window below the pad through a positive zap, by two diode-connected PMOS from the pad and a pull-down on VDD, so that its channel conducts beside its junction, and the middle NMOS gate is a copy of VDD slowed by an rhigh and a cap_cmim. Behind the pad, a 2.1 kOhm rppd resistor feeds a secondary NMOS at the protected gate (CORE), so it conducts through its channel during a zap and is off in operation. Its gate is turned on by three paths: the clamp's GATE net through a 300 kOhm rhigh, a 4 um by 4 um cap_cmim from the pad on the zap's edge, and a small PMOS from CORE whose gate is a 40 ns copy of the trigger node TRIG, which conducts once CORE rises a threshold above the level the rail had before the zap. The last two protect CORE in a powered zap, where the header holds the rail and GATE comes too late, and an n+ diffusion holds the secondary's gate a diode below VSS when the pad falls.

All five leaf cells are drawn in Magic and pass DRC and LVS, and every figure below is simulated on their extracted netlists (capacitance only). The steering units' drains carry amperes, so their extracted junctions are cut into the schematic's slices after extraction, and the units' series resistance (the kit diodes' junction term with the wiring of the drawn cell) is carried by resistors in ain_esd.spice, on the rail-side ports of the steering cell. The bus resistance of the core is carried by rail_clamp.spice.

```
 VDD ──┬──────────────┬───────────────┬────────────────────────┐
       │              │ rhigh         │                        │
   pad_steer P        ├── TRIG ──► clamp_driver ──► GATE ──► clamp_bigfet
       │              │ cap_cmim      (3 stages)     │        (stack of 2)
 PAD ──┤              │                              │           │
       │   rppd       │                              │           │
       ├───/\/\/──── CORE ──► front-end gate         │           │
       │              │                              │           │
   pad_steer N    pad_secondary NMOS ◄─ GATE, TRIG ──┘           │
       │              │                                          │
 VSS ──┴──────────────┴──────────────────────────────────────────┘
```

## 1 Results

doc/datasheet.rst gives every figure with its view and the run that made it. The table below follows it. Each figure is the worst over the five corners, both edges (2 and 10 ns), both signs and the three headers (open, 10 ohm, 1 ohm) where the row has them, and the 8 mismatch samples of the ramp. The row figures come from the CI run of `.ci/run` on a clean clone (`make check`, then `signoff run` on signoff/ain_esd.toml, signoff/clamp_core.toml and signoff/pad_cells.toml) of the design described above. Every cell is extracted (capacitance only), with the bus resistance of rail_clamp.spice and the steering units' series resistance of ain_esd.spice. The second configuration holds the core alone and the third the pad cells with the core in their bench.

| Figure | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| rail_peak, 2 kV into VDD | at most 2.4 V | 2.084 V | ss_hot, 2 ns | extracted |
| core_rail_peak, 2 kV into the clamp alone | at most 2.4 V | 2.084 V | ss_hot, 2 ns | extracted |
| gate_peak, 2 kV pad to VSS, either sign | at most 2.8 V | 1.388 V | ss_hot, +2 kV, 2 ns | extracted |
| pad_gate_peak, drawn pad cells, 2 kV pad to VSS | at most 2.8 V | 1.388 V | ss_hot, +2 kV, 2 ns | extracted |
| function_typ, +2 kV pad to VSS | at most 2.8 V | 1.198 V | tt, 2 ns | extracted |
| function, +2 kV pad to VSS | at most 2.8 V | 1.388 V | ss_hot, 2 ns | extracted |
| hold and hold_tail, GATE above half the rail | at least 400 / 1000 ns | 2000 ns (whole window) | every corner | extracted |
| ramp_current, 5 us ramp to 1.32 V | at most 1 mA | 0.027 mA | ff_hot, sample 5 | extracted |
| clamp_leakage, 1.32 V, 85 C | at most 2 uA | 1.754 uA (BigFET 1.152, driver 0.504, trigger 0.097) | ff_cold at 85 C | extracted |
| pad_leakage, pad at 0.66 V, 85 C | at most 30 nA | 24.15 nA | ff_cold, ff_hot | extracted |
| total_leakage, 1.2 V, 27 C | at most 0.5 uA | 0.037 uA | tt | extracted |
| model_agreement, rail at 2 kV | at most 10 % | 0.45 % | ss_cold, 2 ns | model against extracted transistors |
| rail_peak_4kv (stretch) | at most 3.0 V | 3.280 V, missed | ss_hot | model |
| steer_oxide, steering gate to drain | at most 2.8 V | 1.570 V | ss_hot, +2 kV, 10 ns | extracted |
| steer_nmos_vds, steering NMOS | at most 2.0 V | 1.948 V | ss_cold, +2 kV, 2 ns | extracted |
| steer_pmos_vds, steering PMOS | at most 2.2 V | 1.218 V | ff_cold, +2 kV, 2 ns | extracted |
| secondary_vds, secondary NMOS | at most 2.0 V | 1.388 V | ss_hot, +2 kV, 2 ns | extracted |
| powered_rail_peak, zap into the charged rail | at most 2.4 V | 2.803 V, missed, out of reach | ff_hot, open, 2 ns | extracted |
| powered_gate_peak, powered pad zap from VDD | at most 2.8 V | 1.841 V | ff_cold, open, +2 kV, 10 ns | extracted |
| powered_secondary_vds, from VDD and from VSS | at most 2.0 V | 1.841 V | ff_cold, open, +2 kV from VDD, 10 ns | extracted |
| powered_secondary_vds_high, at 1.32 V, from VDD and from VSS | at most 2.0 V | 1.971 V | ss_cold, open, from VDD, 10 ns | extracted |
| powered_secondary_oxide, detector and secondary gates | at most 2.8 V | 2.128 V | ff_cold, open, -2 kV from VDD, 2 ns | extracted |
| powered_steer_oxide | at most 2.8 V | 2.775 V | ff_cold, 1 ohm, -2 kV from VDD, 2 ns | extracted |
| powered_steer_nmos_vds and its _vss twin | at most 2.0 V | 1.934 V | ss_cold, open, +2 kV from VSS, 2 ns | extracted |
| powered_steer_pmos_vds | at most 2.2 V | 2.153 V | ff_cold, 1 ohm, -2 kV from VDD, 2 ns | extracted |
| release_current, 1 ohm, supply step or pad zap | at most 2 uA | 1.696 uA | ff_hot, supply step | extracted |
| release_falls | at most 1 | 1 at every corner | | extracted |
| Electrode error, 1 MOhm | none | 11.3 mV | ff corners | model from an extracted pad run |
| Isolation noise, 0.5 to 150 Hz | none | 75.4 nV rms | ff_hot | model from an extracted .noise run |
| Shot noise of the pad currents, 0.5 to 150 Hz | none | 1.06 uV rms at 85 C, 0.27 uV rms at 27 C | ff corners | model from extracted pad operating points |

The steering and secondary rows and the powered rows are the project's own. The steering and secondary rows hold every device on PAD and CORE to the 2.8 V thin-oxide limit and to the lowest drain breakdown of the SG13G2 Process Specification, which the kit's models do not show. The steering units carry the junction resistance of the kit's own high-current ESD diodes (486 ohm um for p+ in n-well, 339 ohm um for n+ in p-well, `make kit-diode`) with the wiring of the drawn cell, 23.72 ohm per PMOS unit and 8.42 ohm per NMOS unit, where the rc extraction's pad-side figure is carried because it reads above the count (`make pad-rc`). Both steering channels conduct beside their junctions, with 0.46 to 1.54 mA at the pad's peak against about 1 to 1.3 A in the junctions (CI run, datasheet sections 4.2 and 4.4). The powered rows apply every zap also to a domain held at the corner's supply through a header of 1 or 10 ohm, or with the header open and the rail still charged, with the pad idling at VDD and, for the positive zap, at VSS through a 1 MOhm electrode. A powered run whose operating point starts the rail or a held pad away from its level is stopped and voided (bench/start_check.spice). The delay from the zap's step to GATE at the starting rail is 0.58 to 0.74 ns, where the extracted BigFET with an ideal gate allows 0.3 ns (`make bound`, doc/bound.csv), so powered_rail_peak is marked out of reach with the bound and its three best driver attempts (doc/attempts/) and stays printed as unmet.

The model agrees with the extracted transistors within 0.45 % at 2 kV, within 3.4 % at 0.5 kV and within 0.65 % at 4 kV at every corner (CI run). The drawn cells take 1553 um2 (trigger), 10,415 um2 (driver), 6243 um2 (BigFET), 12,719 um2 (steering cell) and 574 um2 (secondary cell), 31,504 um2 in all, as signoff reports them. The thinnest margins are those of the drawn steering cell: steer_nmos_vds 1.948 V against 2.0 V and powered_steer_oxide 2.775 V against 2.8 V, where the schematic pad read 1.857 and 2.712 V (design notes "Steering cell layout" and "Extracted steering junction"). The recorded targets below were run on the same design unless the datasheet says otherwise. `make pad-views` (doc/pad_views.csv) runs the pad zaps with the pad cells from their schematics and from their layouts, and the sliced extraction gives the schematic's pad_peak within 1.6 mV. `make crossings` (doc/crossings.csv) runs the shortest bench of each block and the powered pad zap at eight crossings outside the locked corners on the drawn cells, and none of its 5504 figures misses a row. CORE peaks at 1.990 V in the powered +2 kV zap at ss, -20 C, res and cap bcs and 1.32 V. `make pad-cap` gives the added pad capacitance, 2.61 to 2.89 pF powered with the drawn PAD plate (datasheet section 10). `make stress` (doc/stress.csv) holds every device facing PAD, CORE or the rail to its limits in the unpowered zaps. It reads the schematic netlists and was last run, as was `make tlp` (doc/tlp.csv), on the repaired pad cells before they were drawn, with the planned 20.5 and 7.25 ohm per unit. `make header-sweep` and `make supply-step` were last run before that repair, so their records (doc/header_sweep.csv, doc/supply_step.csv) are of the earlier design.

## 2 Use

The main job is the whole-IP zap, 2 kV from the pad to VSS at the typical corner:

    make zap

The tests and the whole sign-off, as CI runs them:

    make check

`make check` builds the five leaf netlists from the xschem schematics, draws the five leaf cells with Magic, extracts the BigFET and merges its parallel fingers, extracts the steering cell and cuts its drain junctions into slices, runs the short tests under tests/, and then runs `signoff run` on signoff/ain_esd.toml, signoff/clamp_core.toml and signoff/pad_cells.toml.

The following targets record results outside CI.

| Target | Records |
|---|---|
| `make kit-diode` | high-current I-V of the kit's ESD diodes and their resistance per perimeter, which sets the steering junction resistance (doc/kit_diode_iv.csv) |
| `make sweep` | length sweeps that sized the BigFET and the pad devices (doc/length_sweep.csv, doc/bigfet_options.csv, doc/plots/length_sweep.png) |
| `make crossings` | the shortest bench of each block, and the powered pad zap at every header, at eight corner crossings outside the locked set (doc/crossings.csv) |
| `make header-sweep` | the release bench at headers from 0.05 ohm to open, at the corners and crossings (doc/header_sweep.csv) |
| `make supply-step` | the smallest supply step that fires the clamp at 1, 10 and 100 ns edges behind 1 ohm, at every corner (doc/supply_step.csv) |
| `make bound` | an analysis, no part of the IP: the charged-rail rail peak with GATE of the extracted BigFET driven to the rail by an ideal source 0, 0.3 and 0.4 ns after the step (doc/bound.csv) |
| `make bus-check` | supply wiring resistance of the drawn BigFET from an rc extraction, against the estimate in rail_clamp.spice |
| `make pad-rc` | wiring resistance of each steering unit from an rc extraction of the drawn cell, against the count in ain_esd.spice (doc/pad_rc.csv) |
| `make pad-views` | the pad zaps at tt and ss_hot with the pad cells from their schematics and from their layouts, and each run's time (doc/pad_views.csv) |
| `make plots` | PNG views of the drawn cells (doc/plots/*_layout.png) |
| `make stress` | peak voltage across every device facing PAD, CORE or the rail, against the process limits (doc/stress.csv) |
| `make curves` | peak rail voltage of the model from 0.5 to 4 kV with transistor points (doc/rail_peak_curve.csv, doc/plots/rail_peak_curve.png) |
| `make tlp` | TLP I-V of the rail clamp and of the pad (doc/tlp.csv, doc/plots/tlp.png) |
| `make pad-cap` | added pad capacitance at each corner, for the datasheet |

## 3 Tools

The project needs these tools on the path:

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | simulation, with the kit's OSDI models |
| xschem | netlists of the leaf cells |
| Magic | layout of the five leaf cells, with the kit's device generators |
| Netgen and KLayout | LVS and DRC, run by signoff |
| python3 with numpy, scipy, matplotlib, pytest and klayout | model, measurements, sweeps, layout steps and tests (requirements.txt) |

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands on signoff/pending, which lists every row, cell and planted fault not yet built or met, with its reason.

## 4 Source tree

The tree follows the flow from schematic to sign-off.

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells and the SPICE levels rail_clamp.spice and ain_esd.spice |
| bench/ | ngspice benches, the HBM fixture, the measurement scripts, the crossings and the stress table |
| layout/ | one Magic Tcl script per drawn cell, the finger merge and the layout steps |
| model/ | the rail model and its bench, the TLP bench, length sweeps and kit helpers |
| signoff/ | configurations, the copies of the locked limits, pending |
| tests/ | short tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes, recorded tables and plots |
