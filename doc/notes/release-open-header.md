# Second firing on a floating rail

## Seen
The header sweep (make header-sweep, doc/header_sweep.csv, extracted core, schematic pad) gives two falls of GATE after a powered +2 kV pad zap with the header open at the ss_cold_bcs crossing (ss, -20 C, 1.08 V, res and cap bcs, 2 ns edge), against the one fall of the release rows. Every other header and corner of the sweep gives one fall or none. A rerun of that case with the rail, pad, TRIG, N1 and N2 saved (`signoff sim bench/crossings.toml`, a scratch copy of the release deck) shows the sequence below, times from the start of the run and the zap at 100 ns.

| Time | Rail | GATE | Pad | Event |
|---|---|---|---|---|
| 1.00 us | 0.55 V | 0.55 V | 1.48 V | clamp releasing |
| 1.16 us | 0.90 V | 0.46 V | 1.76 V | first fall |
| 1.23 us | 1.27 V | 0.24 V | 1.97 V | rail peak of the second firing |
| 1.25 us | 0.97 V | 0.54 V | 1.63 V | GATE lifted again |
| 1.56 us | 0.72 V | 0.36 V | 1.27 V | second fall |
| 20 us | 0.89 V | 0 V | | rail left floating, no current |

## Cause
With the header open nothing holds the rail. About 0.9 us after the step the HBM capacitor, decaying with its 150 ns constant toward the pad, still holds about 6 V and drives about 3 mA through the steering PMOS into the rail (estimated from the fixture's network, not probed), so once the releasing BigFET carries less than that the rail charges, by 0.7 V in 0.2 us. The trigger sees that rise as an edge and N1 rises from 0.17 to 0.47 V, so the driver lifts GATE for a second, shorter firing that pulls the rail back and ends by 1.66 us. The loop is not self-sustaining, because the tail current falls by a factor of e every 150 ns, so the second firing is the last one. The rail never passes 1.27 V after the first firing.

## Fix
None in the circuit. The sequence above was run with the previous steering cell. With the stacked steering cell and the detector in place, the header sweep gives no fall at all in this case and one fall or none everywhere else (make header-sweep, 286 figures, none beyond a row's limit), so the case no longer stands in signoff/pending. The second firing is the clamp answering a real rise of its own floating rail, it draws no supply current, and it ends within the 2 us window of the zap. A refractory trigger would remove it but is a change to the first stage that every turn-on row would have to be run against again.
