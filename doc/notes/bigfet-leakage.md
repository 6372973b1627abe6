# BigFET leakage at ff and 85 C

## Seen
The first-cut clamp with a single 2000 um BigFET leaked 4.6 uA at ff_hot, 1.32 V (`signoff sim signoff/ain_esd.toml leakage --corner ff_hot`, schematic). The row allows 2 uA for the whole clamp network.

## Cause
The length sweep (`make sweep`, doc/length_sweep.csv) shows that sg13_lv_nmos leaks least at minimum length, 2.2 nA/um for 2 um fingers at ff and 85 C, because the halo implant lowers the threshold of longer devices. A single device that carries 1.33 A at 1.9 V (ss, 85 C) needs 1616 um and leaks 3.5 uA (doc/bigfet_options.csv). No length meets both figures.

## Fix
The BigFET is a two-high stack of 2600 um devices at minimum length. The stack leaks 0.45 nA per um of stack width and carries 539 uA/um at 1.9 V, so it needs 2468 um for 1.33 A and leaks 1.1 uA (doc/bigfet_options.csv). The clamp network then leaked 1.43 uA at ff_hot, and the rail peaked at 2.08 V at ss_hot and rise 2 ns (leakage and hbm_vdd benches, schematic).
