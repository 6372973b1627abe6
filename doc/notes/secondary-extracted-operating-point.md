# Operating point of the extracted secondary cell

## Seen
With pad_secondary extracted (a scratch copy of signoff/ain_esd.toml that gives it its layout, extracted core, pad_steer schematic), six of the 36 top-of-supply runs of hbm_pad_powered started from a wrong state: ss_cold at vdd = 1.32 V, +2 kV, the pad idling at VDD, every header and both edges (`signoff sim CONFIG hbm_pad_powered --corner tt,ss_cold,ss_hot --at vdd=1.32 --at zap=2000 --at rise=2,10 --at header=0,10,1 --at idle=1,-1`). pad_idle read 0.106 to 0.138 V instead of the 1.318 V of the schematic runs, and gate_peak 1.224 to 1.762 V instead of 1.747 to 1.912 V. With the header open the zap then ran as an unpowered one (vdd_peak 1.946 V). No row failed, because each figure came out lower. The same 36 runs with the schematic cell all started from the right state. Of 106 runs of the locked powered rows with the extracted cell (tt, ss_cold and ss_hot in full, ff_hot and ff_cold in part, pad idling at VDD, both signs), only the 12 at ss_cold and 1.32 V fell back in the same way.

## Cause
In each of the six logs, the transient's operating point reports a singular matrix at the joints of the series rhigh segments, dynamic gmin, true gmin and source stepping fail, and ngspice falls back to a transient operating point. That ramp ends before the pad has charged through the 1 MOhm of the electrode, so the run starts with the pad near VSS. A plain `op` of the same deck converges, and so does the transient's operating point when the deck is edited to drop the wiring capacitance, or the floating body nodes that Magic gives each resistor body, or to merge the segments two by two into 36 um resistors (ss_cold, pad idling at VDD, run with the header open, 10 ohm and 1 ohm). The failure therefore depends on small changes of the netlist, and the drawn cell with 12 joint nodes and 15 body nodes happens to hit it at ss_cold.

## Fix
With pad_steer extracted as well, the same six runs (hbm_pad_powered, ss_cold, vdd = 1.32, +2 kV, idle at VDD, every header and both edges, every cell extracted) found their operating point through gmin stepping and started with the pad at 1.318 V, but each log still reported a singular matrix at a joint of RSG. The simulator options of every configuration now hold `rshunt=1e12`, 1 Tohm from every node to ground. With it the two runs with the header open (both edges) report no singular matrix, and powered_secondary_vds_high reads 1.9711 V with the 10 ns edge, against 1.9709 V without the option. The drawn resistors keep their 18 um segments.

A run that still falls back to a transient operating point no longer passes silently. bench/start_check.spice, included by hbm_pad_powered and hbm_vdd_powered, stops the run when the rail at 99 ns lies more than 0.1 V from vdd, or a held pad more than 0.2 V from its electrode's level, so signoff voids it (tests/test_start_check.py).

The option also puts a shunt on every node of the model bench's pad leakage deck, whose check sums the sensed device currents against the pad current. The first CI run with it voided the model bench at all five corners: the pad devices carried 0.01452 nA less than the pad at tt and 27 C, about 0.66 pA through each of the shunts on the pad and its sense nodes. That deck now sets `.options rshunt=1e30` after the configuration's header, which takes the shunts out of its operating point, and the model bench runs again (`signoff sim signoff/ain_esd.toml model` at tt and ff_hot).
