# Operating point of the extracted secondary cell

## Seen
With pad_secondary extracted (a scratch copy of signoff/ain_esd.toml that gives it its layout, extracted core, pad_steer schematic), six of the 36 top-of-supply runs of hbm_pad_powered started from a wrong state: ss_cold at vdd = 1.32 V, +2 kV, the pad idling at VDD, every header and both edges (`signoff sim CONFIG hbm_pad_powered --corner tt,ss_cold,ss_hot --at vdd=1.32 --at zap=2000 --at rise=2,10 --at header=0,10,1 --at idle=1,-1`). pad_idle read 0.106 to 0.138 V instead of the 1.318 V of the schematic runs, and gate_peak 1.224 to 1.762 V instead of 1.747 to 1.912 V. With the header open the zap then ran as an unpowered one (vdd_peak 1.946 V). No row failed, because each figure came out lower. The same 36 runs with the schematic cell all started from the right state.

## Cause
In each of the six logs, the transient's operating point reports a singular matrix at the joints of the series rhigh segments, dynamic gmin, true gmin and source stepping fail, and ngspice falls back to a transient operating point. That ramp ends before the pad has charged through the 1 MOhm of the electrode, so the run starts with the pad near VSS. A plain `op` of the same deck converges, and so does the transient's operating point when the deck is edited to drop the wiring capacitance, or the floating body nodes that Magic gives each resistor body, or to merge the segments two by two into 36 um resistors (ss_cold, pad idling at VDD, run with the header open, 10 ohm and 1 ohm). The failure therefore depends on small changes of the netlist, and the drawn cell with 12 joint nodes and 15 body nodes happens to hit it at ss_cold.

## Fix
None in the layout yet. The same deck with `rshunt=1e12` added to its options found the operating point without any stepping and started the pad at 1.318 V at all three headers. That setting was tried on this deck only, and no row was run with it. Drawing the resistors as 36 um segments (6 joints in place of 12) is the layout's option, checked so far only by the netlist edit above. Until one of these is in place, a run that falls back to a transient operating point gives figures that must not be trusted, and the pad's idle level (pad_idle) shows it.
