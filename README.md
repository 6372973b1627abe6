# ain_esd

ain_esd is the ESD protection of one analog input pad and its 1.2 V supply domain on IHP SG13G2, built from sg13_lv transistors and the kit's passives. It serves a wearable biopotential front end whose analog domain is power-gated many times a second, so the rail clamp must stay off through every wake-up and the pad must leak little.

The rail clamp is an RC-triggered BigFET. A rhigh resistor and a cap_cmim capacitor detect a fast rise of VDD, a three-stage driver drives the gate: its first stage holds for at least 1 us on a capacitor released by a weak long NMOS, its second stage lets go slowly through a 250 kOhm rhigh, and a 9.6 pF boost capacitor from VDD to GATE both speeds the turn-on from a charged rail and slows the rail's recovery at release, so a powered firing ends once, and a two-high stack of multi-finger NMOS carries the discharge. At the pad, two-high PMOS units to VDD and three-high NMOS units to VSS steer the current into the rails through their drain junctions and channels, so that no device sees the whole pad voltage from either state of the domain. The pad-side PMOS gate follows the pad through an rppd resistor and is held about 0.9 V below VSS by a junction, and the middle NMOS gate is a copy of VDD slowed by an rhigh and a cap_cmim. Behind the pad, a 2.1 kOhm rppd resistor feeds a secondary NMOS at the protected gate (CORE), so it conducts through its channel during a zap and is off in operation. Its gate is turned on by two paths: the clamp's GATE net through a 50 kOhm rhigh, and a small PMOS from CORE whose gate is the trigger node TRIG, which conducts once CORE rises a threshold above the level the rail had before the zap. The second path protects CORE in a powered zap, where the header holds the rail and GATE comes too late.

The trigger, driver and BigFET are drawn in Magic and pass DRC and LVS. Every rail clamp figure below is simulated on their extracted netlists, while the pad cells are simulated from their schematics with estimated series resistance.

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

doc/datasheet.rst gives every figure with its view and the run that made it. The table below follows it. Each figure is the worst over the five corners, both edges (2 and 10 ns) and both signs where the row has them, and the 8 mismatch samples of the ramp. The row figures come from the CI run of `make check` (`signoff run` on signoff/ain_esd.toml and signoff/clamp_core.toml). In the first configuration the trigger, driver and BigFET are extracted (capacitance only, with the estimated bus resistance of rail_clamp.spice) and the pad cells are schematic, so signoff reports its rows as met on the schematic. The second holds the extracted core alone.

| Figure | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| rail_peak, 2 kV into VDD | at most 2.4 V | 2.084 V | ss_hot, 2 ns edge | extracted core, schematic pad |
| core_rail_peak, 2 kV into the clamp alone | at most 2.4 V | 2.084 V | ss_hot, 2 ns edge | extracted |
| gate_peak, 2 kV pad to VSS, either sign | at most 2.8 V | 1.810 V | ss_cold, +2 kV, 10 ns edge | extracted core, schematic pad |
| function_typ, +2 kV pad to VSS | at most 2.8 V | 1.715 V | tt, 10 ns edge | extracted core, schematic pad |
| function, +2 kV pad to VSS | at most 2.8 V | 1.810 V | ss_cold, 10 ns edge | extracted core, schematic pad |
| hold, GATE above half the rail | at least 400 ns | 2000 ns (whole window) | every corner | extracted core, schematic pad |
| ramp_current, 5 us ramp to 1.32 V | at most 1 mA | 0.035 mA | ff_hot, sample 3 | extracted core, schematic pad |
| clamp_leakage, 1.32 V, 85 C | at most 2 uA | 1.423 uA | ff_cold at 85 C | extracted core |
| pad_leakage, pad at 0.66 V, 85 C | at most 30 nA | 26.05 nA | ff_hot | schematic |
| total_leakage, 1.2 V, 27 C | at most 0.5 uA | 0.030 uA | tt | extracted core, schematic pad |
| model_agreement, rail at 2 kV | at most 10 % | 0.44 % | ss_cold, 2 ns edge | model against extracted core |
| rail_peak_4kv (stretch) | at most 3.0 V | 3.280 V, missed | ss_hot | model |
| steer_oxide, steering gate to drain | at most 2.8 V | 1.764 V | ss_hot, +2 kV, 2 ns edge | schematic |
| steer_nmos_vds, steering NMOS | at most 2.0 V | 1.764 V | ss_hot, +2 kV, 2 ns edge | schematic |
| steer_pmos_vds, steering PMOS | at most 2.2 V | 1.688 V | ff_cold, -2 kV, 2 ns edge | schematic |
| secondary_vds, secondary NMOS | at most 2.0 V | 1.810 V | ss_cold, +2 kV, 10 ns edge | extracted core, schematic pad |
| Electrode error, 1 MOhm | none | 3.08 mV | ff corners | model from a schematic pad run |
| Isolation noise, 0.5 to 150 Hz | none | 75.4 nV rms | ff_hot | model from a schematic .noise run |
| Added pad capacitance, pad at 0.66 V | none | 0.136 pF (0.264 pF unpowered) | ss_hot | schematic |

The steering and secondary rows are the project's own. They hold every device on PAD and CORE to the 2.8 V thin-oxide limit and to the lowest drain breakdown of the SG13G2 Process Specification, which the kit's models do not show. `make stress` reads every device facing PAD, CORE or the rail against the same limits (doc/stress.csv), and none passes them at the locked corners. The pad still peaks at 3.26 V at +2 kV (ss_hot), shared by the stacked devices. The steering series resistance is an estimate of 9.3 ohm per unit from contacts, vias and metal (design note "Steering series resistance"), and every row holds up to 17 ohm per unit.

The model agrees with the extracted transistors within 0.44 % at 2 kV, within 3.7 % at 0.5 kV and within 0.65 % at 4 kV at every corner. The TLP bench gives 1.65 V at 1 A and 2.42 V at 2 A across the rail clamp at tt (extracted core), and 2.83 and 3.77 V from the pad. The drawn cells take 1553 um2 (trigger), 3547 um2 (driver) and 6243 um2 (BigFET), as signoff reports them.

The shortest bench of each block was also run once outside CI at four corner crossings that the locked corners leave out (`make crossings`, doc/crossings.csv, extracted core and schematic pad): slow and cold with the shortest trigger constant, fast and hot at 1.08 V with the longest, and each process against the opposite passives. Two figures missed a row there: at +2 kV with the 2 ns edge, CORE reached 2.302 V (ff, -20 C, res and cap bcs) and 2.088 V (ss, -20 C, bcs) against the 2.0 V of secondary_vds, after the hold released with the HBM tail still flowing. Both stand in signoff/pending. The lowest hold was 623 ns (ff, -20 C, bcs), and the highest ramp current 0.199 mA (ff, 85 C, 1.08 V, wcs).

### 1.1 Powered domain

The driver was reworked so that the clamp fires from a powered domain and lets go of it again (design notes "Clamp fired late from a charged rail" and "Powered firing that never ends"). The figures of the table above come from the previous CI run and predate this driver, except where this section gives new ones. The new figures below are from `signoff sim` runs of single benches at the five corners (extracted trigger and BigFET, schematic pad cells, driver as named), and from the recorded targets.

| Figure | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| release_current, supply step and powered pad zap, 1 ohm | at most 2 uA | 1.70 uA | ff_hot | CI run, extracted core |
| release_falls | at most 1 | 1 at every corner | | CI run, extracted core |
| Header sweep, 0.05 ohm to open, corners and crossings | release rows | 1.70 uA, one miss (two falls, open header, ss_cold_bcs) | | make header-sweep, extracted driver |
| hold and hold_tail | at least 400 / 1000 ns | 2000 ns (whole window) | every corner and crossing | hbm_vdd schematic driver, make crossings extracted |
| ramp_current | at most 1 mA | 0.066 mA | ff_hot_low_wcs crossing | make crossings, extracted driver |
| clamp_leakage | at most 2 uA | 1.75 uA | ff_cold at 85 C | CI run, extracted core |
| powered_rail_peak, charged rail, header open | at most 2.4 V | 2.80 V, missed | ff_hot, 2 ns | CI run, extracted core |
| gate_step_delay_ns, step to GATE at the starting rail, header open | target 0.3 ns | 0.68 ns (ff_hot), 0.73 ns (ff_cold), missed | 2 ns | signoff sim hbm_vdd_powered, extracted core |
| Clamp leakage split, BigFET / driver / trigger | none | 1.15 / 0.50 / 0.10 uA | ff_cold at 85 C | signoff sim leakage, extracted core |
| powered_gate_peak, +2 kV, 1 ohm | at most 2.8 V | 3.14 V, missed | ff_cold, 10 ns | CI run, extracted core |
| powered_steer_oxide, every header, both signs and edges | at most 2.8 V | 2.647 V | ff_cold, -2 kV, 2 ns, 10 and 1 ohm | signoff sim hbm_pad_powered, extracted core, schematic pad |
| powered_steer_nmos_vds | at most 2.0 V | 1.758 V | ss_cold, +2 kV, 2 ns, header open | signoff sim hbm_pad_powered, extracted core, schematic pad |
| powered_steer_pmos_vds | at most 2.2 V | 1.837 V | ff_cold, -2 kV, 2 ns, 10 ohm | signoff sim hbm_pad_powered, extracted core, schematic pad |

The missed rows stand in signoff/pending with their reasons. The charged-rail turn-on is analysed with an ideal gate on the extracted BigFET (`make bound`, design note "Clamp fired late from a charged rail"): GATE at the rail 0.4 ns after the step would hold the rail at 2.29 V or less at every corner. The steering rows come from the revised steering cell (design note "Steering PMOS in a powered negative zap"), which also gives pad_leakage 22.22 nA (ff_hot and ff_cold) and an added pad capacitance of 0.188 pF at tt (0.272 pF unpowered), both schematic, from `signoff sim` runs that predate the next CI run. The datasheet was not rewritten for this driver. Its sections 4 to 6 and 10 still give the figures of the previous driver and must be regenerated from the next CI run.

## 2 Use

The main job is the whole-IP zap, 2 kV from the pad to VSS at the typical corner:

    make zap

The tests and the whole sign-off, as CI runs them:

    make check

`make check` builds the five leaf netlists from the xschem schematics, draws the three core cells with Magic, extracts the BigFET and merges its parallel fingers, runs the short tests under tests/, and then runs `signoff run` on signoff/ain_esd.toml and signoff/clamp_core.toml.

The following targets record results outside CI.

| Target | Records |
|---|---|
| `make sweep` | length sweeps that sized the BigFET and the pad devices (doc/length_sweep.csv, doc/bigfet_options.csv, doc/plots/length_sweep.png) |
| `make crossings` | the shortest bench of each block at four corner crossings outside the locked set (doc/crossings.csv) |
| `make header-sweep` | the release bench at headers from 0.05 ohm to open, at the corners and crossings (doc/header_sweep.csv) |
| `make bound` | an analysis, no part of the IP: the charged-rail rail peak with GATE of the extracted BigFET driven to the rail by an ideal source 0, 0.3 and 0.4 ns after the step (doc/bound.csv) |
| `make bus-check` | supply wiring resistance of the drawn BigFET from an rc extraction, against the estimate in rail_clamp.spice |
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
| Magic | layout of the core cells, with the kit's device generators |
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
