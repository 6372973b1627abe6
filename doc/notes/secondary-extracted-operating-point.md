# Operating point of the extracted secondary cell

## Seen
With pad_secondary extracted (a scratch copy of signoff/ain_esd.toml that gives it its layout, extracted core, pad_steer schematic), six of the 36 top-of-supply runs of hbm_pad_powered started from a wrong state: ss_cold at vdd = 1.32 V, +2 kV, the pad idling at VDD, every header and both edges (`signoff sim CONFIG hbm_pad_powered --corner tt,ss_cold,ss_hot --at vdd=1.32 --at zap=2000 --at rise=2,10 --at header=0,10,1 --at idle=1,-1`). pad_idle read 0.106 to 0.138 V instead of the 1.318 V of the schematic runs, and gate_peak 1.224 to 1.762 V instead of 1.747 to 1.912 V. With the header open the zap then ran as an unpowered one (vdd_peak 1.946 V). No row failed, because each figure came out lower. The same 36 runs with the schematic cell all started from the right state. Of 106 runs of the locked powered rows with the extracted cell (tt, ss_cold and ss_hot in full, ff_hot and ff_cold in part, pad idling at VDD, both signs), only the 12 at ss_cold and 1.32 V fell back in the same way.

## Cause
In each of the six logs, the transient's operating point reports a singular matrix at the joints of the series rhigh segments, dynamic gmin, true gmin and source stepping fail, and ngspice falls back to a transient operating point. That ramp ends before the pad has charged through the 1 MOhm of the electrode, so the run starts with the pad near VSS. A plain `op` of the same deck converges, and so does the transient's operating point when the deck is edited to drop the wiring capacitance, or the floating body nodes that Magic gives each resistor body, or to merge the segments two by two into 36 um resistors (ss_cold, pad idling at VDD, run with the header open, 10 ohm and 1 ohm). The failure therefore depends on small changes of the netlist, and the drawn cell with 12 joint nodes and 15 body nodes happens to hit it at ss_cold.

## Fix
None is in the project yet. Two were tried.

- `rshunt=1e12` added to the simulator options (a scratch copy of the configuration) found the operating point of all six cases without stepping and started the pad at 1.318 V. It moved the schematic cell's gate_peak by 0.5 mV (1.9124 V against 1.9119 V, open header, 10 ns). No other row was run with it.
- The resistors drawn as fewer, longer segments (RTS 4 of 36 um, RSG 4 of 27 um, 6 joints in place of 12, a cell of 18.8 um by 42.2 um) passed DRC once a TopMetal1 joint was widened (TM1.a) and LVS, and all six cases started at 1.318 V. One singular-matrix warning remained in each log, so this is a margin and not a cure. It is not in the project.

With a valid start the six cases read higher than the fallback runs and than the schematic cell, which the runs below show (`rshunt=1e12`, extracted core, pad_steer schematic, ss_cold, vdd 1.32 V, +2 kV, pad idling at VDD).

| Header | Edge | Schematic cell | Drawn cell | Drawn cell, longer segments |
|---|---|---|---|---|
| open | 2 ns | 1.8831 V | 1.7605 V | 1.7431 V |
| open | 10 ns | 1.9124 V | 1.9699 V | 1.9615 V |
| 10 ohm | 2 ns | 1.8091 V | 1.6883 V | 1.6926 V |
| 10 ohm | 10 ns | 1.9004 V | 1.9656 V | 1.9565 V |
| 1 ohm | 2 ns | 1.7474 V | 1.7662 V | 1.7540 V |
| 1 ohm | 10 ns | 1.9029 V | 1.9521 V | 1.9428 V |

The schematic figures at 2 ns and at 1 ohm with 10 ns are from runs without `rshunt`, and the longer segments were run without it. The drawn cell's 1.9699 V leaves 30 mV under the 2.0 V of powered_secondary_vds_high, which is the margin that the repair of the top of the supply asked for. Deleting single wiring capacitors from the drawn cell's netlist moved that case by -14 mV (SG to VSS, 3.46 fF), -6 mV (PAD to TSLOW) and +7 mV (CORE to SG), so no one capacitor accounts for the 57 mV.

Until the operating point is fixed, a run that falls back to a transient operating point gives figures that must not be trusted, and its pad_idle shows it.
