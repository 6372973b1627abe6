# Run time of the extracted BigFET

## Seen
Magic extracts every gate finger as its own sg13_lv_nmos, so the drawn BigFET extracts as 2600 instances. On a test array of the same layout script (2 rows of 5 periods, 40 fingers, gate tied to VDD, 31 V HBM into VDD, 2 us at tt) the run on the Magic netlist took 9.8 s of CPU, against 1.8 s for the two-instance schematic (test array drawn with `BIGFET_CELL=bigfet_small BIGFET_ROWS=2 BIGFET_PERIODS=10`, extracted with `signoff extract`, and simulated with `signoff sim` on a configuration that lists only that cell, extracted and schematic). The tool notes give 19 minutes for hbm_vdd with 2600 single fingers.

## Cause
Run cost grows with the number of device instances, not with their width.

## Fix
layout/merge_fingers.py merges fingers that share model, all four nets, length and finger width into one instance with ng fingers and summed width, junction areas and perimeters. The kit's sg13_lv_nmos wrapper passes as, ad, ps and pd to PSP unchanged when they are given, with nf = ng, so the summed values are the totals that PSP expects. Every capacitor is kept.

The following table compares the three netlists of the test array, all at tt.

| Netlist | Instances | CPU time | vdd_peak | Off current at 1.32 V, ff_hot |
|---|---|---|---|---|
| Schematic | 2 | 1.8 s | 1.5912 V | 17.82 nA |
| Magic, extracted | 40 | 9.8 s | 1.591225 V | 17.695 nA |
| Merged, extracted | 2 | 2.1 s | 1.591225 V | 17.695 nA |

The merged netlist of the full array (2 instances, 2413 fF of wiring capacitance) passes LVS as the cell's extracted netlist. One hbm_vdd run at tt and rise 2 ns with it took 5.9 s of CPU, against 4.2 s on the schematic, with the same vdd_peak of 1.8825 V (`signoff sim CONFIG hbm_vdd --corner tt --at rise=2`, where CONFIG is signoff/ain_esd.toml with a [[cell]] entry that gives clamp_bigfet its layout and the merged netlist as extracted).

JUNCAP2 limits forward junction current per instance (imax, 1.5 mA), so a merged junction that is forward-biased by amperes reads differently from its fingers. The BigFET junctions stay reverse-biased in a positive zap into VDD.
