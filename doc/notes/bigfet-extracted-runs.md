# Run time of the extracted BigFET

## Seen
Magic extracts every gate finger as its own sg13_lv_nmos, so the drawn BigFET extracts as 2600 instances. One hbm_vdd run at tt and rise 2 ns with that netlist took 786 s of CPU, against 4.2 s on the schematic (`signoff sim CONFIG hbm_vdd --corner tt --at rise=2`, where CONFIG is signoff/ain_esd.toml with a [[cell]] entry that gives clamp_bigfet its layout, extracted).

A first merge summed the fingers into one instance per device with ng = 1300. It was fast, but on a test array (layout/clamp_bigfet.tcl with `BIGFET_CELL=bigfet_small BIGFET_ROWS=2 BIGFET_PERIODS=10`, 40 fingers, extracted with `signoff extract` and simulated with `signoff sim` on a configuration that lists only that cell) the gate capacitance at 1 MHz fell from 120.5 fF to 90.2 fF, and at full size the GATE delay of hbm_vdd fell from 0.3666 ns to 0.3528 ns (tt, rise 2 ns, extracted).

## Cause
Run cost grows with the number of device instances, not with their width. The kit's lv MOS parameters set the outer fringe capacitance as cfrw = 2e-16 / ng, so one instance carries one finger's fringe whatever its ng, and an ng merge loses the fringe of all other fingers.

## Fix
layout/merge_fingers.py replaces fingers that are the same device in parallel (model, gate, bulk, source and drain nets with their own junction area and perimeter, width, length and the other parameters, with source and drain allowed to swap) by one instance with m set to their count. PSP multiplies every current and charge by m, and the kit's mismatch sigma scales with 1/sqrt(m w l), as for one device of the summed width. Every capacitor is kept. The full BigFET merges into 3 instances (1300 MB2 fingers, 1254 MB1 fingers, 46 MB1 fingers at row ends with the larger end junction), which pass LVS as the cell's extracted netlist with all 2413 fF of wiring capacitance.

The following table compares the netlists of the test array (gate tied to VDD, 31 V HBM into VDD, 2 us) at tt, with the off current at 1.32 V and ff_hot.

| Netlist | Instances | CPU time | vdd_peak | Gate capacitance | Off current |
|---|---|---|---|---|---|
| Schematic | 2 | 1.8 s | 1.591 V | 114.4 fF | 17.82 nA |
| Magic, extracted | 40 | 9.5 s | 1.591225 V | 120.5 fF | 17.695 nA |
| Merged with m, extracted | 3 | 2.2 s | 1.591224 V | 120.5 fF | 17.695 nA |

The next table gives hbm_vdd at tt and rise 2 ns on the full array, with the configuration above.

| BigFET netlist | Instances | CPU time | vdd_peak | gate_delay_ns |
|---|---|---|---|---|
| Schematic | 2 | 4.2 s | 1.882524 V | 0.3612 |
| Magic, extracted | 2600 | 786 s | 1.882530 V | 0.3666 |
| Merged with m, extracted | 3 | 5.6 s | 1.882531 V | 0.3666 |

CPU times include the signoff command itself.
