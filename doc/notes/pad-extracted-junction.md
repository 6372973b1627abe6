# Extracted steering junction

## Seen
Magic extracts the drawn steering cell as one device per unit: 60 MPP and 24 MNU lines, each with its whole drain (15.42 um2 and 27.38 um, 35.78 um2 and 59.76 um). The schematic nets each unit's drain as 16 slices, because the kit's junction model turns linear above 1.5 mA per instance (design note "Steering figures set by the instance count"). Simulated as extracted, the 2 kV junction current would run through 84 instances in place of 1344, and the pad figures would follow the instance count (review W4).

## Cause
The slices are a property of the model, not of the drawing, so no layout can give them. LVS drops the schematic's slices as shorted dummies, and the extraction has nothing to put in their place.

## Fix
layout/slice_junctions.py runs after the extraction (`make extracted`, build/sliced/pad_steer.spice). It merges the identical units into one instance each with m, as the BigFET merge does, and moves each host's pad-side area and perimeter onto 16 instances: the host keeps a sixteenth, and 15 gate-off instances with drain, gate and source on PAD take the rest. The hosts (the device on PAD that shares its drain area with a slice instance), the slice count and the slice instances' sizes are read from the schematic netlist, so both views carry the same slices. signoff/ain_esd.toml and signoff/pad_cells.toml simulate that netlist, and signoff's LVS matches it to the schematic.

`make pad-views` (doc/pad_views.csv) runs hbm_pad and hbm_pad_powered (1 ohm, pad idling at VDD, 2 ns, at the corner supply and at 1.32 V) at tt and ss_hot, +2 and -2 kV, with the pad cells from their schematics and from their layouts, the core extracted in both. pad_peak agrees within 1.6 mV in all 16 cases, so the sliced extraction reproduces the schematic's junction. The steering stress figures differ by up to 0.30 V. They come from the wiring capacitance of the drawn stack and gate nets, not from the junction.
- steer_nmos_vds in hbm_pad at +2 kV reads 37 mV higher at ss_hot (1.828 against 1.790 V), because the nmos_upper strap holds MNU's source back on the edge (design note "Steering cell layout").
- In the powered -2 kV zaps, the largest NMOS drain-source voltage is MFN's, follow less PAD, which reads 0.24 to 0.30 V higher (1.571 to 1.778 V against 1.329 to 1.482 V). follow carries 84 fF of wiring, so it lags the falling pad through MFN.
- In the powered +2 kV zaps, steer_oxide reads up to 0.24 V higher (1.65 against 1.41 V at ss_hot, 1.32 V) on the same node.
- gate_peak rises by up to 64 mV (tt, +2 kV, powered at 1.32 V, 1.746 against 1.683 V).
Every figure stays within its row.

## Run time
Each zap of doc/pad_views.csv was one `signoff sim` call on one thread, netlisting and extraction of every drawn cell included, with the machine running two more such calls and three crossing runs beside it. The schematic pad took 21.5 to 25.6 s a case and the extracted pad 24.4 to 29.4 s, 2.1 to 4.4 s more. The merged, sliced steering cell has 21 device lines (6 of them the segments of RF) against the schematic's 20, and the secondary 20 (14 rhigh segments) against 8, so the units being strapped and merged keep the instance count near the schematic's (review W6).
